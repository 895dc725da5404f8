"""The pieces of sim/predischarge.py that decide its figure, each at its boundaries (no simulation): the
pass predicate on both sides of every limit, the de Bruijn order (every ordered pair once), the search
(the bisection's answer for every threshold), the stimulus timing. The stated figure itself is
re-simulated by tests/test_predischarge_resim.py, which does not import this module."""
import itertools

import pytest

from steadydelaycells.sim import predischarge as pd

VDD = 1.8
OK = dict(cq=100.0, cq_ref=100.0, x_fall=0.95 * VDD, x_min=0.95 * VDD, clkd_fall=0.95 * VDD)

# (next vector's f, the one reading changed from OK, pass?)
CASES = [
    (0, {"cq": 104.9}, True), (0, {"cq": 105.1}, False), (0, {"cq": 105.0}, True),
    (0, {"cq": None}, False), (0, {"cq_ref": None}, False),
    (1, {"cq": None}, True),                                   # f = 1: no C-Q is asked for
    (1, {"x_min": 0.81 * VDD}, True), (1, {"x_min": 0.79 * VDD}, False),
    (0, {"x_min": 0.10 * VDD}, True),                          # f = 0: X falls in the evaluation
    (0, {"x_fall": 0.81 * VDD}, True), (0, {"x_fall": 0.79 * VDD}, False),
    (1, {"x_fall": 0.81 * VDD}, True), (1, {"x_fall": 0.79 * VDD}, False),
    (0, {"clkd_fall": 0.91 * VDD}, True), (0, {"clkd_fall": 0.89 * VDD}, False),
    (1, {"clkd_fall": 0.91 * VDD}, True), (1, {"clkd_fall": 0.89 * VDD}, False),
]


@pytest.mark.parametrize("f,change,want", CASES)
def test_pass_predicate_both_sides(f, change, want):
    r = {**OK, **change}
    args = (f, VDD, r["cq"], r["cq_ref"], r["x_fall"], r["x_min"], r["clkd_fall"])
    assert pd.passes(*args) is want
    s, crit = pd.slack(*args)
    assert (s >= 0) is want, (s, crit)
    if not want:   # the slack names the criterion that failed
        key = next(iter(change))
        assert crit == {"cq": "C-Q", "cq_ref": "C-Q", "x_min": "X during evaluation", "x_fall": "X at CLK fall",
                        "clkd_fall": "clkd at CLK fall"}[key]


@pytest.mark.parametrize("n", [1, 2, 3, 4, 8, 16, 32])
def test_de_bruijn_every_ordered_pair_once(n):
    seq = pd.de_bruijn(n)
    assert len(seq) == n * n + 1
    pairs = list(zip(seq, seq[1:]))
    assert sorted(pairs) == sorted(itertools.product(range(n), repeat=2))


K = 2 ** pd.N_STEPS


@pytest.mark.parametrize("threshold", [1, 2, 3, 17, 44, 45, 64, 100, K - 1, K])
@pytest.mark.parametrize("k0", [0, 1, 20, 43, 44, 45, 46, 90, K])
def test_search_finds_the_bisection_answer(threshold, k0):
    calls = []

    def ok(k):
        calls.append(k)
        return k >= threshold
    k, tried = pd.search(ok, k0)
    assert k == threshold
    assert tried[k] and not tried[k - 1]          # just inside passes, one step below fails: both simulated
    assert len(calls) == len(set(calls)) <= 2 * pd.N_STEPS + 1


def test_search_edges():
    assert pd.search(lambda k: False, 40)[0] is None       # fails up to the top of the range
    assert pd.search(lambda k: True, 40)[0] == 0           # passes at the bottom: no failing w below
    _, tried = pd.search(lambda k: k >= 44, 44)
    assert list(tried) == [44, 43]                          # a right prediction costs two transients


def test_resolution_and_range():
    assert pd.RESOLUTION_PS == (pd.W_HI - pd.W_LO) / 2 ** pd.N_STEPS == 5.0


@pytest.mark.parametrize("w", [0.0, 50.0, pd.RAMP_PS, 220.0, 2000.0])
def test_clock_pulse_is_w_wide_at_half_vdd(w):
    """Every CLK high is w wide at 50 %, a time point on each 50 % crossing; narrower than the ramp it
    is a triangle of the same slopes."""
    sched = pd.schedule(3, w, 1500.0)
    pts = pd.clock_pwl(sched, w, VDD)
    assert all(b[0] > a[0] for a, b in zip(pts, pts[1:]))   # strictly increasing times
    for t50 in [t for edge in sched for t in edge]:
        assert any(abs(t - t50) < 1e-9 and abs(v - VDD / 2) < 1e-12 for t, v in pts), t50
    for (_, tr), (tf, _) in zip(sched, sched[1:]):
        assert abs(tf - tr - w) < 1e-9
        if w > 0:
            peak = max(v for t, v in pts if tr <= t <= tf)
            assert abs(peak - min(VDD, VDD * (w + pd.RAMP_PS) / (2 * pd.RAMP_PS))) < 1e-9


def test_inputs_switch_at_clock_rise():
    sched = pd.schedule(3, 300.0, 1500.0)
    pts = pd.input_pwl([0, 1, 1], sched, VDD)
    assert pts[0] == (0.0, 0.0)
    assert (sched[0][1], VDD / 2) in pts and len(pts) == 4    # one edge, its 50 % on the first CLK rise
