"""One interactive ngspice process (`ngspice -p`, commands on stdin) and a raw-file reader.

The characteriser drives one process per cell: it `source`s a circuit per corner (the
FET-only model wrapper is loaded once per corner), then sends `alter`/`op`/`tran`/`write`
commands and reads the results between them (the truth table decides which arcs are
simulated, a run whose outputs did not settle is repeated with a longer window).
Every command and its output is kept in <workdir>/ngspice.log.
"""
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from .. import env, proc
from ..sim import spice


class NgspiceError(RuntimeError):
    pass


_FATAL = re.compile(r"^\s*(Error|ERROR|Fatal|fatal)\b|doAnalyses: TRAN:  Timestep too small|"
                    r"Transient solution failed|singular matrix|no such vector", re.M)


class Session:
    def __init__(self, workdir, threads=1):
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        spice.write_spiceinit(self.workdir)
        self.log = open(self.workdir / "ngspice.log", "w")
        # ngspice's OpenMP device evaluation spins one thread per CPU it sees: with processes run in
        # parallel on few cores that thrashes (25 x slower measured on 2 cores), so one thread each.
        penv = dict(os.environ, OMP_NUM_THREADS=str(threads))
        # the guard is per command (one exchange), not per session: a session lasts up to an hour
        self.tool = proc.Process([env.tool("ngspice"), "-p"], guard="ngspice_session", cwd=self.workdir,
                                 stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                 text=True, bufsize=1, env=penv)
        self.proc = self.tool.popen
        self.n = 0
        # ngspice's own OpenMP thread count (spinit default 2) overrides OMP_NUM_THREADS: set it before
        # any circuit is sourced (measured: 2 threads per process, both busy, without this line)
        self.cmd(f"set num_threads={int(threads)}")

    def cmd(self, text: str, check=True) -> str:
        """Send one or more command lines; return ngspice's output up to a sentinel echo."""
        self.n += 1
        sentinel = f"@@done{self.n}@@"
        self.log.write(f"### {text}\n")
        try:
            self.proc.stdin.write(text.rstrip("\n") + f"\necho {sentinel}\n")
            self.proc.stdin.flush()
        except BrokenPipeError as e:
            raise NgspiceError(f"ngspice exited; see {self.workdir / 'ngspice.log'}") from e
        out = []
        with self.tool.step():
            for line in self.proc.stdout:
                if line.strip() == sentinel:
                    break
                out.append(line)
            else:
                self.log.write("".join(out))
                self.log.flush()
                raise NgspiceError(f"ngspice exited during '{text.splitlines()[0]}'; see {self.workdir / 'ngspice.log'}")
        res = "".join(out)
        self.log.write(res)
        self.log.flush()
        if check and _FATAL.search(res):
            raise NgspiceError(f"ngspice reported a failure on '{text.splitlines()[0]}':\n{res[-2000:]}")
        return res

    def values(self, exprs) -> dict:
        """{expr: float} from `print` of each expression (scalars, e.g. after `op`)."""
        out = {}
        for e in exprs:
            res = self.cmd(f"print {e}")
            m = re.search(r"^\S+\s*=\s*([-+0-9.eE]+)\s*$", res, re.M)
            if not m:
                raise NgspiceError(f"cannot read '{e}' from ngspice output:\n{res}")
            out[e] = float(m.group(1))
        return out

    def op(self) -> bool:
        """Run `op`; True when ngspice found a DC solution (Newton, gmin or source stepping), False
        when it fell back to its last resort, the "Transient op" (a pseudo-transient with the supplies
        ramped up): that end point is not a DC solution (measured on cd_g4_1 at ff_n40C_1v95, a pack
        of 24 states: nodes still moving, supply currents of 0.2-4 uA that are the capacitances'
        charging currents, not leakage, a floating nx left at 0.59 V), so a caller must not read
        leakage from it."""
        return "Transient op" not in self.cmd("op")

    def close(self):
        broken = False
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
            except BrokenPipeError:
                broken = True
        self.tool.close(kill=broken)   # waits the quit guard, then kills
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def read_raw(path) -> dict:
    """{vector name (lower case): numpy array} of a binary (or ascii) ngspice raw file (one real plot)."""
    data = Path(path).read_bytes()
    names, npoints, nvars = [], None, None
    pos = 0
    while True:
        end = data.index(b"\n", pos)
        line = data[pos:end].decode("latin-1")
        pos = end + 1
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npoints = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise NgspiceError(f"{path}: complex raw data is not supported")
        elif line.startswith("Variables:"):
            for _ in range(nvars):
                end = data.index(b"\n", pos)
                parts = data[pos:end].decode("latin-1").split()
                pos = end + 1
                names.append(parts[1].lower())
        elif line.startswith("Binary:"):
            arr = np.frombuffer(data, dtype="<f8", count=npoints * nvars, offset=pos)
            arr = arr.reshape(npoints, nvars)
            return {n: arr[:, i].copy() for i, n in enumerate(names)}
        elif line.startswith("Values:"):
            toks = data[pos:].decode("latin-1").split()
            vals = []
            i = 0
            for _ in range(npoints):
                i += 1  # point index
                vals.append([float(t) for t in toks[i:i + nvars]])
                i += nvars
            arr = np.array(vals)
            return {n: arr[:, k].copy() for k, n in enumerate(names)}
