"""Corner data and FET-only model wrappers for ngspice, written at build time.

A wrapper `.include`s, from $PDK_ROOT/sky130A/libs.tech/combined/continuous/, the FET
parameters of one corner, nominal resistor and capacitor parameters, the global models
and the FET models: the same files as the kit's `.lib tt|ss|ff` sections without the
BJT/diode/R/C and legacy discrete models, so it loads in ~0.2 s instead of ~4 s.
No kit file is copied: the wrapper only names them.
"""
import time
from dataclasses import dataclass
from pathlib import Path

from .. import env, proc


@dataclass(frozen=True)
class Corner:
    name: str      # process corner of the FET parameters (tt, ss, ff)
    temp: float    # degrees C
    vdd: float     # volts

    @property
    def label(self) -> str:
        """Liberty-style label, e.g. tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95."""
        t = int(round(self.temp))
        ts = f"n{-t:02d}" if t < 0 else f"{t:03d}"
        v = f"{self.vdd:.2f}".replace(".", "v")
        return f"{self.name}_{ts}C_{v}"


CORNERS = {
    "tt": Corner("tt", 25.0, 1.80),
    "ss": Corner("ss", 100.0, 1.60),
    "ff": Corner("ff", -40.0, 1.95),
}

# Same switches as the kit's .lib sections (no mismatch, no process Monte Carlo).
PARAMS = ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
# In the order of the kit's sky130.lib.spice; {corner} is filled in.
INCLUDES = (
    "parameters_fet_{corner}.spice",
    "parameters_res_nom.spice",
    "parameters_cap_nom.spice",
    "models_global.spice",
    "models_fet.spice",
)

# ngspice start-up settings of the kit (libs.tech/ngspice/spinit); read from the run folder.
# num_threads=1: ngspice's OpenMP device loop spins on its barriers; two processes sharing two
# cores ran >10x slower (measured), so every ngspice here is single-threaded and we run cells side by side.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def corner(name: str) -> Corner:
    if name not in CORNERS:
        raise SystemExit(f"error: unknown corner '{name}'; choose one of: {' '.join(CORNERS)}")
    return CORNERS[name]


def continuous_dir() -> Path:
    d = env.sky130a() / "libs.tech" / "combined" / "continuous"
    if not d.is_dir():
        raise env.SetupError(f"{d} is missing; the sky130A kit under PDK_ROOT has no combined ngspice models")
    return d


def wrapper_text(name: str) -> str:
    corner(name)
    d = continuous_dir()
    lines = [f"* FET-only sky130 models, corner {name} (written by steadydelaycells.sim.spice)", PARAMS]
    for inc in INCLUDES:
        p = d / inc.format(corner=name)
        if not p.is_file():
            raise env.SetupError(f"{p} is missing from the kit; check PDK_ROOT")
        lines.append(f'.include "{p}"')
    return "\n".join(lines) + "\n"


def write_wrapper(name: str, folder: Path) -> Path:
    """Write models_<corner>.spice into folder (a build folder) and return its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"models_{name}.spice"
    text = wrapper_text(name)
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path


def write_spiceinit(folder: Path) -> Path:
    path = Path(folder) / ".spiceinit"
    path.write_text(SPICEINIT)
    return path


def run_batch(deck: str, workdir: Path, corners, error=RuntimeError, *, guard: str) -> tuple:
    """`ngspice -b deck` in workdir (its output kept in <deck stem>.log there); returns
    ({corner: {key: value}}, seconds) from the deck's `echo "@M <corner> <key> <value>"` lines
    (a value ngspice could not measure is None). No line for some corner, or a non-zero exit,
    raises `error` with the end of ngspice's output. `guard`: the key of proc.GUARDS."""
    workdir = Path(workdir)
    t0 = time.monotonic()
    p = proc.run([env.tool("ngspice"), "-b", deck], guard=guard, capture_output=True, text=True, cwd=workdir)
    runtime = time.monotonic() - t0
    (workdir / f"{Path(deck).stem}.log").write_text(p.stdout + p.stderr)
    got = {cn: {} for cn in corners}
    for line in p.stdout.splitlines():
        parts = line.split()
        if len(parts) >= 4 and parts[0] == "@M" and parts[1] in got:
            try:
                got[parts[1]][parts[2]] = float(parts[3])
            except ValueError:
                got[parts[1]][parts[2]] = None
    if p.returncode or not all(got.values()):
        tail = "\n".join((p.stdout + p.stderr).splitlines()[-30:])
        raise error(f"ngspice failed (exit {p.returncode}) in {workdir}:\n{tail}")
    return got, runtime
