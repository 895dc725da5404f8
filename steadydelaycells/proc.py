"""Every external tool of the package and of the tests runs through here.

    p = proc.run([env.tool("ngspice"), "-b", "deck.spice"], guard="ngspice_sim", cwd=workdir,
                 capture_output=True, text=True)              # a subprocess.CompletedProcess
    with proc.Process(cmd, guard="ngspice_session", cwd=wd, stdin=PIPE, stdout=PIPE) as g:
        with g.step(): ...                                    # one guarded exchange (or a whole run)

A guard only catches a hung tool; it is never a speed check. Each sits at least 10x above the wall time
the call takes on 2 cores (GUARDS, one table, each entry with where it was measured), so a slow or busy
machine does not trip it. When one fires, the tool and every process it started are killed and Hung is
raised: "hung: <tool> ran past its <N> s guard (<key>) in <folder>".
Each call appends "<tool> <key> <seconds> <folder>" to build/tool_times.log: a log to check the table
against, never a report.
"""
from __future__ import annotations

import os
import signal
import subprocess
import threading
import time
from contextlib import contextmanager
from pathlib import Path

from . import BUILD
from .files import rel   # a folder as the messages show it

# Guard per kind of call, in seconds: at least 10 x the longest wall time measured for it (the first figure
# of each comment). "here": build/tool_times.log of this repo under taskset -c 0,1 (flow build cd_buf_1,
# dr_buf_1, cd_g4_2 --jobs 1; cd_g4_2 characterised at ff; the tests that call the tools). "CI": the CI run
# of the unchanged repo (make test, 8 cores, cells and benches 8 side by side, make block --jobs 2), from
# its build/ (step seconds in results.json, runtime_s in compare.json/drive.json, ORFS's elapsed table, file
# times). ngspice is single-threaded here, so a CI figure is one core's.
GUARDS = {
    # ---- one cell (flow steps, the checks' own tests)
    "magic_cell": 600,          # 2.7 s here: hs buf_1 extraction (compare); a cell's export 0.4 s, DRC of its arrays 1.3 s
    "klayout_cell": 600,        # 4.9 s here: cd_tbs_1 abutment array, 1 thread (CI drc step <= 12 s for 2 magic + 2 klayout)
    "netgen_cell": 300,         # 0.6 s CI: lvs step of cd_ao21_2 (with its extraction); here 0.04 s
    "openroad_place": 300,      # 5.5 s CI: place step of cd_and3_2; here 3.0 s (cd_g4_2)
    "ngspice_sim": 1200,        # 45 s CI: sim step of cd_g4_2 (tt and ss); here 39 s (cd_g4_2), 2.6 s (dr_buf_1 with hold)
    "ngspice_cdbench": 3600,    # 290 s here: cd_g4_2 (CI 223 s); cd_buf_1 2.3 s
    "ngspice_predischarge": 600,  # 16.4 s here: cd_g4_2's reference transient at ss (1025 cycles); cd_buf_1 0.1 s
    "iverilog_model": 120,      # 0.02 s here
    "vvp_model": 120,           # 0.01 s here
    # ---- the library (every cell), comparisons, re-simulation and characterisation
    "magic_library": 600,       # 2.5 s CI: the array of all 22 cells (file times); here 0.9 s (one cell)
    "klayout_library": 600,     # 3.7 s CI: the array of all 22 cells, 4 threads (file times); here 3.9 s (one cell)
    "ngspice_compare": 1800,    # 98.5 s CI: cd_g4_2 against its hs neighbours; here 3.9 s (cd_buf_1)
    "ngspice_drive": 1200,      # 41.5 s CI: cd_g4_1 and cd_g4_2
    "ngspice_balance": 600,     # 9.1 s here: cd_tbb_1 at ss, 4 instances, the kit's full model library (checks/tb_balance.py)
    "ngspice_arc": 600,         # 1.9 s CI: dr_ao21_1 (file times); here 0.35 s (dr_buf_1)
    "ngspice_session": 1800,    # 49.6 s here: longest command of cd_g4_2's ff characterisation (the longest cell
                                # and corner; 16822 commands, one core); cd_buf_1 at tt 9.4 s (test_liberty_cd)
    "sta_liberty": 300,         # 2.2 s here: OpenSTA on the merged Liberty of every cell (test_liberty_cd)
    # ---- the block (make block)
    "orfs_flow": 7200,          # 105 s CI: the CD block, synthesis to 6_final (static 103 s), NUM_CORES=2; also >= 10 x
                                # the 5-10 minutes per variant on 2 cores that issue 11 gives
    "iverilog_block": 300,      # 0.03 s here (test_block)
    "vvp_block": 300,           # 0.2 s here (test_block)
    "openroad_block": 600,      # 3.0 s CI: STA of the static block (path dump 2.6 s, area and netlist 0.2 s)
    "ngspice_path_delay": 900,  # 21 s here: the CD block's critical path with its clock cells at ss (file times)
    "ngspice_path_energy": 1800,  # 161 s here: CD block, 10 % activity beside the others, 2 cores (file times)
    "magic_block": 1800,        # 57 s CI: extraction of the CD block (file times); its DRC 4.7 s, merge 6.5 s
    "klayout_block": 900,       # 9.1 s CI: the CD block's merged GDS, 2 threads
    "netgen_block": 600,        # 0.4 s CI: the CD block (file times)
    "klayout_png": 600,         # 3.0 s CI: block.png (file times)
    "tclsh_sdc": 60,            # 0.02 s here: the block's SDC with recorded commands (test_block_spec)
    "make_flow_vars": 120,      # 0.6 s here: ORFS print-VAR of block/config.mk (test_block_spec)
    # ---- tests only
    "iverilog_library": 120,    # 0.01 s here: every cell's Verilog (test_verilog)
    "ngspice_pulse_resim": 300,   # 24 s here (cold file cache; 5 s warm): test_predischarge_resim, three instances
    "ngspice_op": 120,          # 1.1 s here: test_compare's DC run; 0.03 s test_guard's
    "flow_cli": 120,            # 0.07 s here: the flow refusing bad input (test_errors)
    "git_status": 120,          # 0.02 s here: the session's check of the committed tree (conftest)
    "pytest_collect": 600,      # 2.4 s here: collection of the whole suite for its marks (test_unmet)
    "make_release_check": 60,   # 0.01 s here: make release-check on a copy of UNMET.md (test_unmet)
    # not a hung guard: how long a tool told to quit may take before it is killed
    "quit": 30,                 # 0.004 s here: ngspice -p after quit
}

LOG = BUILD / "tool_times.log"


class Hung(RuntimeError):
    """A tool ran past its guard (it was killed, with every process it started)."""


def _log(tool: str, key: str, seconds: float, folder, note: str = ""):
    LOG.parent.mkdir(parents=True, exist_ok=True)
    line = f"{tool}\t{key}\t{seconds:.2f}\t{rel(folder)}" + (f"\t{note}" if note else "") + "\n"
    with open(LOG, "a") as f:   # one short write in append mode: lines of parallel workers do not mix
        f.write(line)


def _kill(p: subprocess.Popen):
    """Kill the tool and what it started (it leads its own process group: start_new_session)."""
    try:
        os.killpg(p.pid, signal.SIGKILL)
    except (ProcessLookupError, PermissionError):
        pass


def _hung(tool, key, folder) -> Hung:
    return Hung(f"hung: {tool} ran past its {GUARDS[key]:g} s guard ({key}) in {rel(folder)}")


def run(cmd, *, guard: str, cwd=None, input=None, capture_output=False, **kw) -> subprocess.CompletedProcess:
    """subprocess.run with the guard GUARDS[guard]; raises Hung when it fires."""
    limit = GUARDS[guard]
    tool, folder = Path(cmd[0]).name, Path(cwd or os.getcwd())
    if capture_output:
        kw["stdout"] = kw["stderr"] = subprocess.PIPE
    if input is not None:
        kw["stdin"] = subprocess.PIPE
    kw.setdefault("stdin", subprocess.DEVNULL)   # batch tools: none may sit waiting for a terminal
    t0 = time.monotonic()
    # own process group, so that a hung tool's children (make -> openroad) go with it
    p = subprocess.Popen(cmd, cwd=cwd, start_new_session=True, **kw)
    try:
        out, err = p.communicate(input, timeout=limit)
    except subprocess.TimeoutExpired:
        _kill(p)
        p.communicate()
        _log(tool, guard, time.monotonic() - t0, folder, "hung")
        raise _hung(tool, guard, folder) from None
    except BaseException:
        _kill(p)
        p.wait()
        raise
    _log(tool, guard, time.monotonic() - t0, folder)
    return subprocess.CompletedProcess(cmd, p.returncode, out, err)


class Process:
    """A long-lived tool (ngspice -p fed on stdin, the ORFS make read line by line). Each step() has the
    guard; close() logs the longest step. Use as a context manager."""

    def __init__(self, cmd, *, guard: str, cwd=None, **kw):
        GUARDS[guard]   # an unknown key fails before anything starts
        self.key, self.tool, self.folder = guard, Path(cmd[0]).name, Path(cwd or os.getcwd())
        self.longest, self.steps = 0.0, 0
        self._lock, self._deadline, self._fired, self._closed = threading.Lock(), None, False, threading.Event()
        self.popen = subprocess.Popen(cmd, cwd=cwd, start_new_session=True, **kw)
        # one watchdog per process, not a timer per step: a characterisation sends ~10^4 commands
        threading.Thread(target=self._watch, daemon=True).start()

    def _watch(self):
        while not self._closed.wait(min(1.0, GUARDS[self.key] / 4)):
            with self._lock:
                if self._deadline is not None and time.monotonic() > self._deadline:
                    self._fired = True
                    _kill(self.popen)
                    return

    @contextmanager
    def step(self):
        """One exchange (or the whole run): kills the tool and raises Hung if it outlasts the guard."""
        t0 = time.monotonic()
        with self._lock:
            self._deadline = t0 + GUARDS[self.key]
        try:
            yield self.popen
        finally:
            with self._lock:
                self._deadline = None
                fired = self._fired
            dt = time.monotonic() - t0
            self.longest, self.steps = max(self.longest, dt), self.steps + 1
            if fired:
                _log(self.tool, self.key, dt, self.folder, "hung")
                raise _hung(self.tool, self.key, self.folder)

    def close(self, kill=False):
        """Wait for the tool to end (it was told to quit, or its output ended); kill it when `kill`
        or when it is still running after the quit guard."""
        self._closed.set()
        if self.popen.poll() is None:
            if kill:
                _kill(self.popen)
            try:
                self.popen.wait(timeout=GUARDS["quit"])
            except subprocess.TimeoutExpired:
                _kill(self.popen)
                self.popen.wait()
        if self.steps and not self._fired:   # a hung step is logged already
            _log(self.tool, self.key, self.longest, self.folder, f"longest of {self.steps} steps")

    def __enter__(self):
        return self

    def __exit__(self, exc_type, *exc):
        self.close(kill=exc_type is not None)
