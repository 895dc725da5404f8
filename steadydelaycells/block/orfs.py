"""Run OpenROAD-flow-scripts on block/config.mk, with WORK_HOME inside build/block/<variant>.

    r = run("cd", env_extra)   -> Run(ok, seconds, results, logs, reports, log)

The constraints (period, high time, I/O) are block/spec.mk's, read by block/constraint.sdc.
"""
from __future__ import annotations

import os
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from .. import REPO, env, proc
from .design import OUT

CONFIG = REPO / "block" / "config.mk"


@dataclass
class Run:
    variant: str
    ok: bool
    seconds: float
    work: Path
    log: Path

    @property
    def results(self) -> Path:
        return self.work / "results" / "sky130hs" / f"sdc_block_{self.variant}" / "base"

    @property
    def logs(self) -> Path:
        return self.work / "logs" / "sky130hs" / f"sdc_block_{self.variant}" / "base"

    @property
    def reports(self) -> Path:
        return self.work / "reports" / "sky130hs" / f"sdc_block_{self.variant}" / "base"

    @property
    def top(self) -> str:
        return "sdc_block" if self.variant == "cd" else "sdc_block_static"


def work_dir(variant: str) -> Path:
    return OUT / variant


def run(variant: str, env_extra: dict, jobs: int | None = None, fresh=True, target: str = "") -> Run:
    """The whole flow (synthesis to 6_final.gds); one line per ORFS stage on stdout."""
    work = work_dir(variant)
    if fresh and work.exists():
        import shutil
        shutil.rmtree(work)
    work.mkdir(parents=True, exist_ok=True)
    flow = env.flow_home()
    e = dict(os.environ, **env_extra, SDC_VARIANT=variant, TMPDIR="/tmp")
    e.pop("SDC_PERIOD", None)   # the SDC takes the variant's period from the spec
    jobs = jobs or min(env.cpus(), 3)
    cmd = ["make", "-f", str(flow / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
           f"NUM_CORES={jobs}", f"FLOW_HOME={flow}"] + ([target] if target else [])
    log = work / "flow.log"
    t = time.monotonic()
    with open(log, "w") as f, proc.Process(cmd, guard="orfs_flow", cwd=work, env=e, stdout=subprocess.PIPE,
                                           stderr=subprocess.STDOUT, text=True) as g, g.step() as p:
        for line in p.stdout:
            f.write(line)
            s = line.strip()
            if s.startswith("Running ") or s.startswith("[ERROR") or "Error" in s[:20]:
                print(f"block {variant:6s} {s[:110]}", flush=True)
        p.wait()
    dt = time.monotonic() - t
    r = Run(variant, p.returncode == 0, dt, work, log)
    return r


STAGES = ("1_synth", "2_floorplan", "3_place", "4_cts", "5_1_grt", "5_route", "6_final")


def last_stage(r: Run) -> str:
    """The last flow stage whose result exists."""
    done = [s for s in STAGES if (r.results / f"{s}.odb").exists()]
    return done[-1] if done else "none"


def first_error(r: Run) -> str:
    """The flow's first [ERROR ...] line (and how many there were)."""
    if not r.log or not Path(r.log).exists():
        return "no log"
    errs = [l.strip() for l in Path(r.log).read_text(errors="replace").splitlines() if l.startswith("[ERROR")]
    if not errs:
        return "no [ERROR] line; see " + str(r.log)
    return errs[0] + (f" (+{len(errs) - 1} more)" if len(errs) > 1 else "")
