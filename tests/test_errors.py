"""Bad input ends in one line that names the fix, before anything is written."""
import fcntl
import json
import os
import shutil
import sys

import pytest

from steadydelaycells import REPO, proc


def _flow(*args, env=None):
    e = dict(os.environ, **(env or {}))
    p = proc.run([sys.executable, "-m", "steadydelaycells.flow", "build", *args], guard="flow_cli", cwd=REPO,
                 capture_output=True, text=True, env=e)
    return p.returncode, (p.stdout + p.stderr).strip().splitlines()


def test_unknown_cell():
    rc, out = _flow("cd_nope_1")
    assert rc != 0 and out == ["error: unknown cell 'cd_nope_1'; choose one of: " + " ".join(
        sorted(__import__("steadydelaycells.catalog", fromlist=["x"]).all_cells()))]


def test_missing_pdk_root():
    rc, out = _flow(env={"PDK_ROOT": ""})
    assert rc != 0 and len(out) == 1 and "PDK_ROOT" in out[0]


def test_missing_flow_home():
    rc, out = _flow(env={"FLOW_HOME": "/nonexistent"})
    assert rc != 0 and len(out) == 1 and "FLOW_HOME" in out[0]


def test_missing_tool():
    rc, out = _flow(env={"PATH": os.path.dirname(sys.executable)})
    assert rc != 0 and len(out) == 1 and "not on PATH" in out[0]


# ---- broken input in a damaged copy (issue 11 item 6): one line naming file and line, nothing written
ERRORS = REPO / "build" / "tests" / "errors"


def _copy(name):
    """The package and the cells copied to build/tests/errors/<name>: run there, REPO is the copy and its
    build/ the copy's own, so that damage and "nothing written" stay inside it."""
    d = ERRORS / name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    ign = shutil.ignore_patterns("__pycache__", "*.egg-info", "*.lib")  # Liberty: not read before a build
    shutil.copytree(REPO / "steadydelaycells", d / "steadydelaycells", ignore=ign)
    shutil.copytree(REPO / "cells", d / "cells", ignore=ign)
    shutil.copy(REPO / "pyproject.toml", d / "pyproject.toml")
    return d


def _in(copy, module, *args, env=None):
    e = dict(os.environ, PYTHONPATH=str(copy), **(env or {}))
    p = proc.run([sys.executable, "-m", module, *args], guard="flow_cli", cwd=copy, capture_output=True, text=True, env=e)
    return p.returncode, (p.stdout + p.stderr).strip().splitlines()


def _damage(path, old, new):
    """Replace `old` (once, where it must occur) and return the 1-based line of the damage."""
    text = path.read_text()
    assert old in text, (path, old)
    at = text.index(old)
    path.write_text(text.replace(old, new, 1))
    return text.count("\n", 0, at) + 1


CDL = "cells/cd_buf/cd_buf_1.cdl"
PY = "cells/cd_buf/cd_buf_1.py"
MODELS = "use sky130_fd_pr__nfet_01v8_lvt or sky130_fd_pr__pfet_01v8"
DAMAGE = {  # name: (file, old, new, the message after "error: <file>:<line>: ", the line named if not the damaged one)
    "no_ends": (CDL, ".ends cd_buf_1\n", "", ".subckt cd_buf_1 has no .ends", ".subckt"),
    "unknown_model": (CDL, "XT1N tb1 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt", "XT1N tb1 CLK VGND VNB nokit_fet",
                      f"unknown device model 'nokit_fet'; {MODELS}", None),
    "subckt_name": (CDL, ".subckt cd_buf_1 ", ".subckt cd_buf_9 ",
                    "subckt 'cd_buf_9' is not the cell's name 'cd_buf_1'", None),
    "no_w": (CDL, "XMD nx CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15",
             "XMD nx CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt l=0.15", "XMD has no w=; give w= and l= in um", None),
    "no_l": (CDL, "XMD nx CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15",
             "XMD nx CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42", "XMD has no l=; give w= and l= in um", None),
    "plan_token": (PY, 'plan_n="clkd tb1 VGND CLK tb1 ', 'plan_n="clkd tb1 VGND CLK XYZ ',
                   "plan_n token 'XYZ' (slot 4) is not a net of cd_buf_1.cdl", None),
    "plan_gate": (PY, 'plan_p="clkd tb1 VPWR', 'plan_p="clkd CLK VPWR',
                  "plan p-row slot 1 (clkd |CLK| VPWR) is not a transistor of cd_buf_1.cdl", None),
    # a count is no token: named at plan_n, the plan the other is held against
    "plan_length": (PY, 'plan_p="clkd tb1 VPWR CLK tb1 ', 'plan_p="clkd tb1 VPWR CLK tb1 . . ',
                    "n and p plans need the same odd number of tokens (plan_n 23, plan_p 25)", "    plan_n="),
}


@pytest.mark.parametrize("name", DAMAGE)
def test_broken_input_stops_before_anything_is_written(name):
    f, old, new, msg, at = DAMAGE[name]
    copy = _copy(name)
    line = _damage(copy / f, old, new)
    if at:
        line = next(i for i, l in enumerate((copy / f).read_text().splitlines(), 1) if l.startswith(at))
    rc, out = _in(copy, "steadydelaycells.flow", "build", "cd_buf_1")
    assert rc != 0 and out == [f"error: {f}:{line}: {msg}"]
    assert not (copy / "build").exists()


def test_library_cdls_and_plans_pass():
    """The committed cells pass the same check (it does not refuse good input)."""
    from steadydelaycells import catalog, cdl
    cdl.check_cells(catalog.select([]))
    assert all(len(cdl.read(c.cdl, c.name).fets) > 0 for c in catalog.all_cells().values())


def test_wrong_kit():
    """A PDK_ROOT that holds another kit (here only a folder `nokit`) is refused in one line."""
    copy = _copy("nokit")
    (ERRORS / "nokit_root" / "nokit").mkdir(parents=True, exist_ok=True)
    rc, out = _in(copy, "steadydelaycells.flow", "build", "cd_buf_1", env={"PDK_ROOT": "../nokit_root"})
    assert rc != 0 and out == ["error: PDK_ROOT=../nokit_root has no sky130A; point PDK_ROOT at the folder holding sky130A"]
    assert not (copy / "build").exists()


def test_failed_build_leaves_no_old_result():
    """A rebuild clears the cell's outputs first: after a failed (or stopped) build no earlier results.json,
    GDS, comparison or drive result of the cell remains for the block, the datasheet or a later step."""
    copy = _copy("stale")
    b = copy / "build"
    old = [b / "cells/cd_buf_1/results.json", b / "cells/cd_buf_1/layout/cd_buf_1.gds",
           b / "compare/cd_buf_1/compare.json", b / "drive/cd_buf/drive.json"]
    for f in old:
        f.parent.mkdir(parents=True, exist_ok=True)
        f.write_text('{"layout": {"ok": true}}')
    code = ("from steadydelaycells import flow\n"
            "def stop(cell, ctx):\n    raise RuntimeError('stopped')\n"
            "flow.run_cell('cd_buf_1', [('layout', stop)], quiet=True)\n")
    p = proc.run([sys.executable, "-c", code], guard="flow_cli", cwd=copy, capture_output=True, text=True,
                       env=dict(os.environ, PYTHONPATH=str(copy)))
    assert p.returncode == 0, p.stderr
    res = json.loads(old[0].read_text())
    assert list(res) == ["layout"] and not res["layout"]["ok"] and res["layout"]["summary"] == "RuntimeError: stopped"
    assert not any(f.exists() for f in old[1:])


# ---- one build at a time (build/.lock)
def _hold(path):
    """The lock as another build holds it: flock on the file, its pid inside."""
    path.parent.mkdir(parents=True, exist_ok=True)
    fd = os.open(path, os.O_RDWR | os.O_CREAT, 0o644)
    fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
    os.ftruncate(fd, 0)
    os.write(fd, f"{os.getpid()}\n".encode())
    return fd


def _free(path) -> bool:
    fd = os.open(path, os.O_RDWR)
    try:
        fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
        return True
    except BlockingIOError:
        return False
    finally:
        os.close(fd)


def test_second_build_refused():
    copy = _copy("locked")
    fd = _hold(copy / "build" / ".lock")
    try:
        rc, out = _in(copy, "steadydelaycells.flow", "build", "cd_buf_1")
    finally:
        os.close(fd)
    assert rc != 0 and out == [f"error: another build holds build/.lock (pid {os.getpid()}); wait for it to end"]
    assert sorted(p.name for p in (copy / "build").iterdir()) == [".lock"]


def test_lock_reentrant_and_released(monkeypatch):
    """Nested holds in one process (flow.main -> flow.run; pytest's session) do not deadlock; the lock
    is free again when the outer one ends, also after an exception; a second holder is refused."""
    from steadydelaycells import lock
    path = ERRORS / "lock" / ".lock"
    monkeypatch.setattr(lock, "PATH", path)
    with lock.held():
        with lock.held():
            assert not _free(path)
        assert not _free(path)
    assert _free(path)
    with pytest.raises(RuntimeError):
        with lock.held():
            raise RuntimeError("a failing build")
    assert _free(path)
    fd = _hold(path)
    try:
        with pytest.raises(SystemExit) as e:
            with lock.held():
                pass
    finally:
        os.close(fd)
    assert str(e.value) == f"error: another build holds build/.lock (pid {os.getpid()}); wait for it to end"


# ---- the block checks its tools and the library before it deletes or writes anything
def test_block_missing_tool_stops_before_writing():
    from steadydelaycells import flow
    bin_ = ERRORS / "bin_no_make"
    if bin_.exists():
        shutil.rmtree(bin_)
    bin_.mkdir(parents=True)
    for t in set(flow.TOOLS) - {"make"}:
        (bin_ / t).symlink_to(shutil.which(t))
    marker = REPO / "build" / "block" / "marker_test_errors"
    marker.parent.mkdir(parents=True, exist_ok=True)
    marker.write_text("kept\n")
    try:
        p = proc.run([sys.executable, "-m", "steadydelaycells.block"], guard="flow_cli", cwd=REPO, capture_output=True,
                           text=True, env=dict(os.environ, PATH=str(bin_)))
        out = (p.stdout + p.stderr).strip().splitlines()
        assert p.returncode != 0 and out == ["error: 'make' is not on PATH; install it or add its folder to PATH"]
        assert marker.read_text() == "kept\n"
    finally:
        marker.unlink()


def test_block_needs_a_built_library():
    """Not built, then a failed step: each stops in one line naming the fix; the block writes nothing."""
    from steadydelaycells import catalog
    first = next(iter(catalog.all_cells()))
    copy = _copy("block_library")
    rc, out = _in(copy, "steadydelaycells.block")
    assert rc != 0 and out == [f"error: build/cells/{first}/results.json missing: run make first"]
    assert not (copy / "build").exists()
    rj = copy / "build" / "cells" / first / "results.json"
    rj.parent.mkdir(parents=True)
    rj.write_text(json.dumps({"layout": {"ok": True}, "drc": {"ok": False}}))
    rc, out = _in(copy, "steadydelaycells.block")
    assert rc != 0 and out == [f"error: build/cells/{first}/results.json: failed steps drc: "
                               f"fix them and run make CELL={first}"]
    assert sorted(p.name for p in (copy / "build").iterdir()) == ["cells"]
