"""Shared fixtures: the library built once per test session (in parallel, into build/), and the
per-stage time table that CI prints at the end (issue 7).

Session guards (issue 11): the kit and every tool are checked before any test runs (one line naming the
fix); a test that ends neither passed, failed nor as a strict expected failure of UNMET.md fails the
session; and the session must leave the committed tree as it found it (everything goes to build/)."""
import hashlib
import json
import time
from collections import defaultdict
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
_T = {"build": None, "steps": defaultdict(float), "files": defaultdict(float)}
_S = {"tree": None, "not_run": []}


def pytest_addoption(parser):
    parser.addoption("--sdc-xfail-list", default=None,
                     help="write every collected test's marks (name, reason, strict) as JSON to this file")


def _tree() -> dict:
    """The working tree's state as git sees it: every changed or untracked file with its content digest."""
    from steadydelaycells import proc
    out = proc.run(["git", "status", "--porcelain", "--untracked-files=all"], guard="git_status", cwd=REPO,
                   capture_output=True, text=True)
    if out.returncode != 0:     # not a git checkout (an unpacked copy): nothing to compare
        return {}
    state = {}
    for line in out.stdout.splitlines():
        p = REPO / line[3:].split(" -> ")[-1]
        state[line] = hashlib.sha256(p.read_bytes()).hexdigest() if p.is_file() else "-"
    return state


def pytest_sessionstart(session):
    from steadydelaycells import flow
    try:
        flow.preflight()
    except SystemExit as e:       # env.SetupError: one line naming the fix
        pytest.exit(str(e.code), returncode=3)
    _S["tree"] = _tree()


def pytest_collection_modifyitems(session, config, items):
    path = config.getoption("--sdc-xfail-list")
    if path:
        marks = [{"nodeid": it.nodeid, "marks": [
            {"name": m.name, "reason": m.kwargs.get("reason", ""), "strict": m.kwargs.get("strict"),
             "raises": getattr(m.kwargs.get("raises"), "__name__", None)} for m in it.iter_markers()]}
            for it in items]
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(json.dumps(marks, indent=1))


@pytest.fixture(scope="session")
def built():
    """Results of the full build of every cell: {cell: {step: {...}}}."""
    from steadydelaycells import env, flow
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
    """Every CD/TB/dr cell beside its hs neighbour(s), into build/compare/ (where `make` puts it and the
    datasheets read it); the report goes to build/views/reports/compare.md, compared with the committed one."""
    from steadydelaycells.sim import compare
    return compare.run((), quiet=True)


@pytest.fixture(scope="session")
def drive_measured(built):
    """Every _2 against its _1 at 4x the _1 input load, into build/drive/ (read by the datasheets)."""
    from steadydelaycells.sim import drive
    return drive.run((), jobs=3, quiet=True)


def pytest_runtest_logreport(report):
    # setup time counts for the file whose test first asked for a fixture (the build lands there)
    _T["files"][report.nodeid.split("::")[0]] += report.duration
    # an outcome that is neither pass, fail nor a strict expected failure (tests/unmet.py) is not allowed
    if report.outcome not in ("passed", "failed") and not hasattr(report, "wasxfail"):
        _S["not_run"].append(report.nodeid)


def pytest_sessionfinish(session, exitstatus):
    if _S["not_run"]:
        session.exitstatus = 1
    if _S["tree"] is not None:
        now = _tree()
        _S["changed"] = sorted(set(now.items()) ^ set(_S["tree"].items()))
        if _S["changed"]:
            session.exitstatus = 1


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
    if _S["not_run"]:
        w("")
        w(f"FAIL: {len(_S['not_run'])} tests neither passed, failed nor failed as expected: {' '.join(_S['not_run'])}")
    if _S.get("changed"):
        w("")
        w("FAIL: the session changed the committed tree (tests write only into build/): "
          + " ".join(sorted({line[3:] for line, _ in _S["changed"]})))
