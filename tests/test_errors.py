"""Bad input ends in one line that names the fix, before anything is written."""
import os
import sys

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
