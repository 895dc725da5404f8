"""Shared fixtures: the library built once per test session (in parallel, into build/), and the
per-stage time table that CI prints at the end (issue 7)."""
import time
from collections import defaultdict

import pytest

_T = {"build": None, "steps": defaultdict(float), "files": defaultdict(float)}


@pytest.fixture(scope="session")
def built():
    """Results of the full build of every cell: {cell: {step: {...}}}."""
    from steadydelaycells import env, flow
    flow.preflight()
    t = time.monotonic()
    res = flow.run([], flow.BUILD_STEPS, jobs=env.cpus(), quiet=True)
    _T["build"] = time.monotonic() - t
    for steps in res.values():
        for name, r in steps.items():
            _T["steps"][name] += r.get("seconds", 0.0)
    return res


@pytest.fixture(scope="session")
def library_drc(built):
    """DRC of the array of every cell beside every other (and hs cells, taps, both orientations)."""
    from steadydelaycells import flow
    return flow.library_drc([])


@pytest.fixture(scope="session")
def comparison(built):
    """Every CD/TB cell beside its hs neighbour(s), into build/compare/ (where `make` puts it and the
    datasheets read it); the report goes to build/tests/, the committed one is compared with it."""
    from steadydelaycells import BUILD
    from steadydelaycells.sim import compare
    return compare.run((), out=BUILD / "tests" / "compare" / "compare.md", quiet=True)


@pytest.fixture(scope="session")
def drive_measured(built):
    """Every _2 against its _1 at 4x the _1 input load, into build/drive/ (read by the datasheets)."""
    from steadydelaycells.sim import drive
    return drive.run((), jobs=3, quiet=True)


def pytest_runtest_logreport(report):
    # setup time counts for the file whose test first asked for a fixture (the build lands there)
    _T["files"][report.nodeid.split("::")[0]] += report.duration


def pytest_terminal_summary(terminalreporter):
    w = terminalreporter.write_line
    w("")
    w("stage times (wall clock, s):")
    if _T["build"] is not None:
        w(f"  {'library build (all cells, parallel)':44s} {_T['build']:8.1f}")
        for name, s in _T["steps"].items():
            w(f"    {'step ' + name + ' (summed over cells)':42s} {s:8.1f}")
    for f, s in sorted(_T["files"].items(), key=lambda kv: -kv[1]):
        w(f"  {f:44s} {s:8.1f}")
