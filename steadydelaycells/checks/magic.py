"""Magic in batch: run a Tcl script with the kit's rc file, from a folder inside build/."""
import re
from pathlib import Path

from .. import env, files, proc


class MagicError(RuntimeError):
    pass


def run(script_text: str, workdir: Path, name="run", guard="magic_cell") -> str:
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / f"{name}.tcl"
    script.write_text(script_text)
    cmd = [env.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(env.magicrc()), str(script)]
    p = proc.run(cmd, guard=guard, cwd=workdir, capture_output=True, text=True)
    log = p.stdout + p.stderr
    (workdir / f"{name}.log").write_text(log)
    if p.returncode != 0 or "Error while reading" in log:
        raise MagicError(f"magic failed ({name}), see {workdir / (name + '.log')}")
    return log


DRC_TCL = """
drc style drc(full)
drc on
select top cell
expand
drc check
drc catchup
set n 0
set out [open {report} w]
foreach {{why boxes}} [drc listall why] {{
    foreach b $boxes {{ incr n; puts $out "$why :: $b" }}
}}
close $out
puts "DRCCOUNT $n"
"""


def drc_count(load_cmds: str, workdir: Path, name: str, guard="magic_cell"):
    """Full-style DRC of the cell loaded by `load_cmds`; returns (count, {rule: count})."""
    report = Path(workdir) / f"{name}.drc.txt"
    log = run(load_cmds + DRC_TCL.format(report=report) + "quit -noprompt\n", workdir, f"{name}.drc", guard=guard)
    m = re.search(r"DRCCOUNT (\d+)", log)
    if not m:
        raise MagicError(f"no DRC count from magic ({name})")
    rules = {}
    for line in report.read_text().splitlines():
        why = line.split(" :: ")[0]
        rules[why] = rules.get(why, 0) + 1
    return int(m.group(1)), rules


EXTRACT_TCL = """
load {mag}
select top cell
extract do local
extract all
ext2spice lvs
ext2spice -o {name}.lvs.spice
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {name}.pex.spice
quit -noprompt
"""


def canonical_netlist(text: str) -> str:
    """ext2spice writes the coupling capacitors in hash order, different from run to run; sort them
    (each card's two nets in order, then by nets) and number them again, so that the same layout gives
    the same netlist byte for byte (Liberty digests and ngspice's results depend on it)."""
    caps, out, at = [], [], None
    for line in text.splitlines():
        f = line.split()
        if len(f) == 4 and re.fullmatch(r"C\d+", f[0]):
            at = len(out) if at is None else at
            a, b = sorted(f[1:3])
            caps.append((a, b, f[3]))
        else:
            out.append(line)
    if caps:
        caps.sort()
        out[at:at] = [f"C{i} {a} {b} {v}" for i, (a, b, v) in enumerate(caps)]
    return "\n".join(out) + "\n"


def with_lod(text: str, params=None) -> str:
    """Netlist text with the rule table's length-of-diffusion parameters (rules.fet_lod) added to every
    sky130 FET instance that sets none of them."""
    from ..rules import rules
    params = dict(rules().fet_lod) if params is None else params
    out = []
    for line in text.splitlines():
        toks = line.split()
        if toks and toks[0][0].lower() == "x":
            pos = [t for t in toks[1:] if "=" not in t]
            keys = {t.split("=", 1)[0].lower() for t in toks if "=" in t}
            model = pos[-1].lower() if pos else ""
            if model.startswith("sky130_fd_pr__") and "fet" in model and not keys & set(params):
                line = line + " " + " ".join(f"{k}={v}" for k, v in params.items())
        out.append(line)
    return "\n".join(out) + "\n"


def extract(mag: Path, workdir: Path):
    """Magic extraction from the .mag into workdir: (lvs netlist, netlist with parasitic C), both in
    canonical order; the netlist with C also carries the length-of-diffusion parameters (with_lod)."""
    workdir = Path(workdir)
    name = Path(mag).stem
    run(EXTRACT_TCL.format(mag=Path(mag).resolve().with_suffix(""), name=name), workdir, f"{name}.extract")
    lvs, pex = workdir / f"{name}.lvs.spice", workdir / f"{name}.pex.spice"
    for p in (lvs, pex):
        if not p.exists():
            raise MagicError(f"extraction wrote no {p.name}; see {workdir}")
    finish(lvs, pex)
    return lvs, pex


def finish(lvs: Path = None, pex: Path = None):
    """The post-processing of every extraction (ours and the hs neighbours'): canonical order, and the
    LOD parameters on the netlist with C. Idempotent, and writes only what changes: parallel comparison
    workers call it on the same cached hs extraction while others read it (sim/compare.py)."""
    for p in (lvs, pex):
        if p is not None:
            files.write(p, canonical_netlist(p.read_text()))
    if pex is not None:
        files.write(pex, with_lod(pex.read_text()))
