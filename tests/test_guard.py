"""Issue 11, item 5: every tool runs through one guarded helper (steadydelaycells/proc.py), guards are
counts above measured times (never speed checks), every random source has a fixed seed, and runs side
by side get a folder each. The scans read the files as text."""
import re
import subprocess
import threading

import pytest

from steadydelaycells import BUILD, REPO, proc

WORK = BUILD / "tests" / "guard"
PKG = REPO / "steadydelaycells"
HELPER = PKG / "proc.py"


def _sources():
    return sorted(p for d in (PKG, REPO / "tests") for p in d.rglob("*.py") if p != HELPER)


# ---------------------------------------------------------------------------- the helper
def test_guard_fires_on_a_hung_tool(monkeypatch):
    """A tool that outlasts its guard is killed (with what it started) and named in a "hung:" error."""
    WORK.mkdir(parents=True, exist_ok=True)
    monkeypatch.setitem(proc.GUARDS, "test_hang", 0.2)
    with pytest.raises(proc.Hung) as e:
        # the shell's child keeps the pipes open: the whole process group must go
        proc.run(["sh", "-c", "sleep 5 & sleep 5"], guard="test_hang", cwd=WORK, capture_output=True, text=True)
    msg = str(e.value)
    assert msg == "hung: sh ran past its 0.2 s guard (test_hang) in build/tests/guard", msg
    last = proc.LOG.read_text().splitlines()[-1].split("\t")
    assert last[:2] == ["sh", "test_hang"] and last[3:] == ["build/tests/guard", "hung"], last


def test_guard_fires_on_a_hung_step(monkeypatch):
    """The long-lived form (ngspice -p, the ORFS make): a step that does not end raises "hung:"."""
    WORK.mkdir(parents=True, exist_ok=True)
    monkeypatch.setitem(proc.GUARDS, "test_hang", 0.2)
    with proc.Process(["sleep", "5"], guard="test_hang", cwd=WORK, stdout=subprocess.PIPE, text=True) as g:
        with pytest.raises(proc.Hung, match=r"^hung: sleep ran past its 0\.2 s guard \(test_hang\) in build/tests/guard$"):
            with g.step() as p:
                p.stdout.read()     # returns only when the guard has killed sleep
    assert g.popen.returncode is not None


def test_finished_call_is_returned_and_logged():
    WORK.mkdir(parents=True, exist_ok=True)
    r = proc.run(["sh", "-c", "echo out; echo err >&2; exit 3"], guard="flow_cli", cwd=WORK,
                 capture_output=True, text=True)
    assert (r.returncode, r.stdout, r.stderr) == (3, "out\n", "err\n")
    tool, key, seconds, folder = proc.LOG.read_text().splitlines()[-1].split("\t")
    assert (tool, key, folder) == ("sh", "flow_cli", "build/tests/guard") and float(seconds) >= 0


def test_unknown_guard_is_refused():
    with pytest.raises(KeyError):
        proc.run(["true"], guard="no_such_guard", cwd=WORK)


def test_no_tool_call_outside_the_helper():
    """No subprocess call, Popen or os.system outside steadydelaycells/proc.py (package and tests)."""
    pattern = re.compile(r"\bsubprocess\.(run|Popen|call|check_call|check_output|getoutput|getstatusoutput)\("
                         r"|\b(Popen|check_output|check_call)\(|\bos\.(system|popen|spawn\w*|exec\w*)\("
                         r"|create_subprocess_\w+\(")
    found = [f"{p.relative_to(REPO)}:{i}: {line.strip()}" for p in _sources()
             for i, line in enumerate(p.read_text().splitlines(), 1) if pattern.search(line)]
    assert not found, "\n".join(found)


def test_every_guard_is_in_the_table_with_its_measurement():
    """Each guard key used is in the one table; each entry says what it was measured at and sits at least
    10 x above it."""
    rows = re.findall(r'^\s*"(\w+)":\s*([\d.]+),\s*#\s*(.*)$', HELPER.read_text(), re.M)
    table = {k: (float(g), c) for k, g, c in rows}
    assert table and set(table) == set(proc.GUARDS), set(proc.GUARDS) ^ set(table)
    for key, (guard, comment) in table.items():
        m = re.search(r"([\d.]+) s\b", comment)
        assert m, f"{key}: no measured time in its comment: {comment!r}"
        assert guard >= 10 * float(m.group(1)), f"{key}: guard {guard:g} s < 10 x {m.group(1)} s"
    used = {k for p in _sources() + [HELPER]
            for k in re.findall(r'\bguard(?:\s*:\s*str)?\s*=\s*"(\w+)"', p.read_text())}
    assert used and used <= set(table) | {"test_hang", "no_such_guard"}, used - set(table)


# ---------------------------------------------------------------------------- seeds
def test_every_random_source_has_a_fixed_seed():
    tb = (REPO / "tests" / "cases" / "block_tb.v").read_text()
    assert re.search(r"^\s*integer\s+seed\s*=\s*\d+\s*;", tb, re.M), "block_tb.v: no fixed integer seed"
    assert "$random" in tb
    for p in [*REPO.glob("block/*.v"), *REPO.glob("tests/cases/*.v")]:
        bad = re.findall(r"\$u?random\b(?!\(seed\))", p.read_text())
        assert not bad, f"{p.relative_to(REPO)}: $random without the fixed seed"
    assert re.search(r"^export OR_SEED\s*=\s*\d+\s*$", (REPO / "block" / "config.mk").read_text(), re.M), \
        "block/config.mk: OR_SEED (the detailed router's seed) is not fixed"
    for rel in ("steadydelaycells/layout/router.py", "steadydelaycells/block/pathsim.py"):
        text = (REPO / rel).read_text()
        assert re.search(r"^SEED = \d+\b", text, re.M), f"{rel}: no named fixed SEED"
        assert re.search(r"\bseed(: int)?\s*=\s*SEED\)", text), f"{rel}: SEED is not the seed's default"
        assert "random.Random(seed)" in text, rel
    # nowhere an unseeded generator: Python's module-level functions, a Random without a seed, numpy's global one
    unseeded = re.compile(r"\brandom\.(random|randint|randrange|choice|choices|shuffle|sample|uniform|gauss)\("
                          r"|\bRandom\(\)|np\.random\.(rand|randn|randint|random|choice|shuffle|default_rng\(\))")
    found = [f"{p.relative_to(REPO)}:{i}" for p in _sources()
             for i, line in enumerate(p.read_text().splitlines(), 1) if unseeded.search(line)]
    assert not found, found


# ---------------------------------------------------------------------------- one folder per run
def test_path_simulations_side_by_side_get_a_folder_each():
    """pathsim runs its two energy benches at once: each ngspice has its own folder (.spiceinit, deck, log)."""
    import shutil
    from steadydelaycells.block import pathsim
    work = WORK / "pathsim"
    shutil.rmtree(work, ignore_errors=True)
    deck = "* rc\nv1 a 0 1\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 1n 10n\nmeas tran vb find v(b) at=10n\n" \
           "echo SDC_VB $&vb\nquit\n.endc\n.end\n"
    logs = {}
    ts = [threading.Thread(target=lambda n=n: logs.__setitem__(n, pathsim.ngspice(deck, work, n, guard="ngspice_op")))
          for n in ("energy_100", "energy_10")]
    for t in ts:
        t.start()
    for t in ts:
        t.join()
    for n in ("energy_100", "energy_10"):
        assert re.search(r"SDC_VB \S+", logs[n]), logs[n]
        assert {p.name for p in (work / n).iterdir()} >= {".spiceinit", f"{n}.spice", f"{n}.log"}
    assert not (work / ".spiceinit").exists()
