"""The _2 cells really drive more (issue 4): at 4x the _1's input load, the _2's worst C-Q and worst D-Q
beat the _1's at tt and ss, on the extracted netlists, every evaluation correct (sim/drive.py, one
ngspice process per pair). Cells not yet built are built first."""

import pytest

from steadydelaycells.sim import drive


PAIRS = [b for b, _, _ in drive.pairs()]
# Pairs whose _2 is measured slower than the _1 at 4x load, kept as strict expected failures so that CI
# shows them and flags the day they pass. None now: cd_and3_2 left the set when its whole logic block was
# doubled (tt C-Q 201 -> 170 ps, D-Q 158 -> 130 ps), cd_g4_2 when M2/P1, MD and its G10-P2-P3 path were
# doubled beside the output inverter (tt D-Q 195.8 -> 138.0 ps against cd_g4_1 at 4x load).
KNOWN_SLOWER = set()


def _marked(bases):
    return [pytest.param(b, marks=pytest.mark.xfail(strict=True, reason=f"{b}_2 slower than {b}_1 at 4x load "
                                                    "(issue 4: the _2 nx pull-up is not scaled)"))
            if b in KNOWN_SLOWER else b for b in bases]


@pytest.fixture(scope="module")
def measured(drive_measured):
    return drive_measured


def test_pairs_known():
    assert {"cd_buf", "cd_and2", "cd_and3", "cd_or2", "cd_or3", "cd_aoi22", "cd_ao21", "cd_g4"} <= set(PAIRS)


def test_every_pair_measured(measured):
    results, missing = measured
    assert missing == {} and sorted(results) == sorted(PAIRS)


@pytest.mark.parametrize("corner", drive.CORNERS)
@pytest.mark.parametrize("base", PAIRS)
def test_load_is_four_inputs(measured, base, corner):
    r = measured[0][base]["corners"][corner]
    assert 0.3 < r["cin_fF"] < 20            # a few gate capacitances, not a failed integral
    assert r["load_fF"] == pytest.approx(drive.LOAD_FACTOR * r["cin_fF"], rel=1e-3)
    assert r["cin_fF"] == max(r["cin_by_pin_fF"].values())


@pytest.mark.parametrize("corner", drive.CORNERS)
@pytest.mark.parametrize("base", _marked(PAIRS))
def test_drive_2_beats_1(measured, base, corner):
    res = measured[0][base]
    c1, c2 = res["cells"]
    r = res["corners"][corner]
    for c in (c1, c2):
        assert r[c]["evaluations_ok"], (c, r[c]["wrong"])
        for k in ("cq", "dq"):
            assert 10 < r[c][f"{k}_ps"] < 2000, (c, k, r[c][f"{k}_ps"])
    assert r[c2]["cq_ps"] < r[c1]["cq_ps"], f"{c2} C-Q {r[c2]['cq_ps']} ps vs {c1} {r[c1]['cq_ps']} ps"
    assert r[c2]["dq_ps"] < r[c1]["dq_ps"], f"{c2} D-Q {r[c2]['dq_ps']} ps vs {c1} {r[c1]['dq_ps']} ps"


@pytest.mark.parametrize("base", PAIRS)
def test_ss_slower(measured, base):
    """Physical sanity across corners: both cells are slower at ss (100 C, 1.60 V)."""
    cs = measured[0][base]["corners"]
    for c in measured[0][base]["cells"]:
        assert cs["ss"][c]["cq_ps"] > cs["tt"][c]["cq_ps"] and cs["ss"][c]["dq_ps"] > cs["tt"][c]["dq_ps"]
