"""Place cell masters beside sky130_fd_sc_hs cells in OpenROAD and report site, overlap and power errors.

    result = run(lef_paths, cells, workdir)
    result.ok        # True when every check passed
    result.messages  # one line per problem (or the summary when ok)

Writes build-side files only: a Verilog netlist instantiating the given masters
plus sky130_fd_sc_hs__inv_1, and2_1, a22oi_1 and dfxtp_1, and a Tcl script that
reads the sky130hs tech LEF, the merged LEF and the given LEFs, makes a small
floorplan on site `unit`, sources the platform's make_tracks.tcl and tapcell.tcl
(TAP_CELL_NAME from the platform config.mk), connects VPWR/VGND/VPB/VNB with
add_global_connection, runs global_placement (or a stack at the core origin with
placer="simple"), detailed_placement and check_placement -verbose, and checks
every master's site, width and power pins with the odb API. The signal pins of
the given masters are tied to nets of their own and OpenROAD's detailed-router
pin access runs on the placed rows (met1-met5, as the sky130hs flow): a pin the
block router cannot enter and leave is reported as DRT-0073 "No access point".
(Our own LEF check, block/pinaccess.py, asks for room for a via1; OpenROAD also
wants a met1 exit: measured, about 0.62 um clear of met1 in one direction.)
The script prints `SDC_MSG <text>` per problem and `SDC_DONE` at the end.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import env, proc

HS_NEIGHBOURS = ["sky130_fd_sc_hs__inv_1", "sky130_fd_sc_hs__and2_1",
                 "sky130_fd_sc_hs__a22oi_1", "sky130_fd_sc_hs__dfxtp_1"]
SITE = "unit"


@dataclass
class PlaceResult:
    ok: bool
    messages: list = field(default_factory=list)
    instances: int = 0
    taps: int = 0
    log: Path | None = None

    def __bool__(self):
        return self.ok


def tap_cell_name() -> str:
    cfg = env.hs_platform() / "config.mk"
    m = re.search(r"^\s*export\s+TAP_CELL_NAME\s*\??=\s*(\S+)", cfg.read_text(), re.M)
    if not m:
        raise env.SetupError(f"no TAP_CELL_NAME in {cfg}; check the sky130hs platform")
    return m.group(1)


def signal_pins(lef: Path) -> dict:
    """{macro: [signal pin, ...]} of a LEF (USE SIGNAL pins, in file order)."""
    out, macro, pin = {}, None, None
    for line in Path(lef).read_text().splitlines():
        s = line.split()
        if s[:1] == ["MACRO"]:
            macro = s[1]
            out[macro] = []
        elif s[:1] == ["PIN"]:
            pin = s[1]
        elif s[:2] == ["USE", "SIGNAL"] and macro and pin:
            out[macro].append(pin)
    return out


def write_verilog(path: Path, masters: list[str], top: str = "sdc_place_top", pins: dict | None = None) -> None:
    """One instance per master; the masters in `pins` get a net of their own on each signal pin."""
    pins = pins or {}
    wires = [f"u{i}_{p}" for i, m in enumerate(masters) for p in pins.get(m, ())]
    lines = [f"module {top} ();"] + [f"  wire {w};" for w in wires]
    for i, m in enumerate(masters):
        conn = ", ".join(f".{p}(u{i}_{p})" for p in pins.get(m, ()))
        lines.append(f"  {m} u{i} ({conn});")
    lines.append("endmodule")
    path.write_text("\n".join(lines) + "\n")


def _tcl_list(paths) -> str:
    return " ".join("{" + str(p) + "}" for p in paths)


def write_script(path: Path, lefs: list[Path], verilog: Path, top: str, utilization: float,
                 placer: str, core_sites: int = 80, legalize: bool = True, pin_access: bool = False) -> None:
    plat = env.hs_platform()
    place = {
        "global": "global_placement -skip_io -density 0.6",
        "simple": ("set ll [[ord::get_db_block] getCoreArea]\n"
                   "foreach inst [[ord::get_db_block] getInsts] {\n"
                   "  if {[$inst isFixed]} continue\n"
                   "  $inst setLocation [$ll xMin] [$ll yMin]\n"
                   "  $inst setPlacementStatus PLACED\n"
                   "}"),
    }[placer]
    path.write_text(f"""\
proc msg {{text}} {{ puts "SDC_MSG $text" }}
proc step {{name body}} {{
  if {{[catch {{uplevel 1 $body}} err]}} {{ msg "$name: [lindex [split $err \\n] 0]"; return 0 }}
  return 1
}}
read_lef {{{env.hs_tlef()}}}
read_lef {{{env.hs_lef()}}}
foreach lef [list {_tcl_list(lefs)}] {{ read_lef $lef }}
read_verilog {{{verilog}}}
link_design {top}
set block [ord::get_db_block]

# masters: site, width and power pins
set site_w 0; set site_h 0
foreach lib [[ord::get_db] getLibs] {{
  foreach s [$lib getSites] {{ if {{[$s getName] eq "{SITE}"}} {{ set site_w [$s getWidth]; set site_h [$s getHeight] }} }}
}}
if {{$site_w == 0}} {{ msg "site {SITE} not found in the LEFs" }}
set seen {{}}
foreach inst [$block getInsts] {{
  set m [$inst getMaster]
  set name [$m getName]
  if {{[lsearch -exact $seen $name] >= 0}} continue
  lappend seen $name
  set s [$m getSite]
  if {{$s eq "NULL"}} {{ msg "$name: no SITE" }} elseif {{[$s getName] ne "{SITE}"}} {{ msg "$name: SITE [$s getName], not {SITE}" }}
  if {{$site_w > 0 && [$m getWidth] % $site_w != 0}} {{ msg "$name: width [$m getWidth] dbu not a whole number of sites ($site_w)" }}
  if {{$site_h > 0 && [$m getHeight] != $site_h}} {{ msg "$name: height [$m getHeight] dbu, site height $site_h" }}
  foreach {{pin want}} {{VPWR POWER VGND GROUND VPB POWER VNB GROUND}} {{
    set mt [$m findMTerm $pin]
    if {{$mt eq "NULL"}} {{
      if {{$pin eq "VPWR" || $pin eq "VGND"}} {{ msg "$name: no $pin pin" }}
      continue
    }}
    if {{[$mt getSigType] ne $want}} {{ msg "$name: pin $pin is USE [$mt getSigType], want $want" }}
  }}
}}

# floorplan: a core {core_sites} sites wide (tapcell -distance 14 needs rows wider than ~28 um to
# put taps in every row pair) and as many rows as the utilization asks, at least 2
set area 0
foreach inst [$block getInsts] {{ set m [$inst getMaster]; set area [expr {{$area + double([$m getWidth]) * [$m getHeight]}}] }}
set core_w [expr {{{core_sites} * $site_w}}]
set rows [expr {{max(2, int(ceil($area / ({utilization} / 100.0) / $core_w / $site_h)))}}]
set x0 [expr {{3 * $site_w / 1000.0}}]
set y0 [expr {{$site_h / 1000.0}}]
set x1 [expr {{$x0 + $core_w / 1000.0}}]
set y1 [expr {{$y0 + $rows * $site_h / 1000.0}}]
step floorplan {{ initialize_floorplan -die_area "0 0 [expr {{$x1 + $x0}}] [expr {{$y1 + $y0}}]" -core_area "$x0 $y0 $x1 $y1" -site {SITE} }}
step tracks {{ source {{{plat / "make_tracks.tcl"}}} }}
set ::env(TAP_CELL_NAME) {tap_cell_name()}
step tapcell {{ source {{{plat / "tapcell.tcl"}}} }}
set taps 0
foreach inst [$block getInsts] {{ if {{[[$inst getMaster] getName] eq $::env(TAP_CELL_NAME)}} {{ incr taps }} }}
puts "SDC_TAPS $taps"
if {{$taps == 0}} {{ msg "tapcell inserted no tap cells" }}

add_global_connection -net VPWR -pin_pattern {{^VPWR$}} -power
add_global_connection -net VPWR -pin_pattern {{^VPB$}} -power
add_global_connection -net VGND -pin_pattern {{^VGND$}} -ground
add_global_connection -net VGND -pin_pattern {{^VNB$}} -ground
global_connect
foreach inst [$block getInsts] {{
  foreach it [$inst getITerms] {{
    set mt [$it getMTerm]
    set t [$mt getSigType]
    if {{$t ne "POWER" && $t ne "GROUND"}} continue
    set net [$it getNet]
    set pin [$mt getName]
    if {{$net eq "NULL"}} {{ msg "[$inst getName] ([[$inst getMaster] getName]): power pin $pin unconnected"; continue }}
    set want [expr {{$t eq "POWER" ? "VPWR" : "VGND"}}]
    if {{[$net getName] ne $want}} {{ msg "[$inst getName]: pin $pin on [$net getName], want $want" }}
  }}
}}

if {{[step place {{ {place} }}]}} {{
  if {{!{int(legalize)} || [step detailed_placement {{ detailed_placement }}]}} {{
    if {{[step check_placement {{ check_placement -verbose }}] && {int(pin_access)}}} {{
      set_routing_layers -signal met1-met5
      step pin_access {{ pin_access }}
    }}
  }}
}}
set unplaced 0
foreach inst [$block getInsts] {{ if {{![$inst isPlaced]}} {{ incr unplaced }} }}
if {{$unplaced}} {{ msg "$unplaced instance(s) not placed" }}
puts "SDC_INSTS [llength [$block getInsts]]"
write_def {{{path.with_suffix(".def")}}}
puts SDC_DONE
""")


def run(lef_paths, cells, workdir, hs_neighbours=True, placer: str = "global",
        utilization: float = 30, legalize: bool = True) -> PlaceResult:
    """Place `cells` (master names from `lef_paths`) with the hs neighbours; report problems.

    placer: "global" (global_placement) or "simple" (every cell stacked at the core origin).
    legalize=False skips detailed_placement (only to prove that check_placement finds overlaps).
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    lefs = [Path(p).resolve() for p in lef_paths]
    for p in lefs:
        if not p.is_file():
            raise FileNotFoundError(p)
    masters = list(cells) + (HS_NEIGHBOURS if hs_neighbours else [])
    if not masters:
        raise ValueError("no cells to place")
    top = "sdc_place_top"
    verilog = workdir / f"{top}.v"
    script = workdir / "place.tcl"
    log = workdir / "openroad.log"
    pins = {}
    for lef in lefs:
        pins.update({m: p for m, p in signal_pins(lef).items() if m in cells and p})
    write_verilog(verilog, masters, top, pins)
    write_script(script, lefs, verilog, top, utilization, placer, legalize=legalize, pin_access=bool(pins))
    p = proc.run([env.tool("openroad"), "-exit", "-no_init", "-no_splash", str(script)], guard="openroad_place",
                 cwd=workdir, capture_output=True, text=True)
    out = p.stdout + p.stderr
    log.write_text(out)
    msgs, taps, insts = [], 0, 0
    for line in out.splitlines():
        if line.startswith("SDC_MSG "):
            msgs.append(line[8:].strip())
        elif line.startswith("SDC_TAPS "):
            taps = int(line.split()[1])
        elif line.startswith("SDC_INSTS "):
            insts = int(line.split()[1])
        elif line.startswith("[ERROR") or line.startswith("[WARNING DPL-"):
            msgs.append(line.strip())
    # a caught error reads "step: CODE" only; the full [ERROR CODE] line is already kept
    msgs = [m for m in msgs if not re.fullmatch(r"[\w ]+: [A-Z]+-\d+", m)]
    if "SDC_DONE" not in out:
        tail = [ln for ln in out.splitlines() if ln.strip()][-1:] or ["no output"]
        msgs.append(f"openroad stopped early (rc={p.returncode}): {tail[0].strip()}")
    ok = not msgs
    if ok:
        msgs = [f"placed {insts} instances ({taps} taps), no site, overlap or power-pin error"
                + (", every signal pin accessible" if pins else "")]
    return PlaceResult(ok=ok, messages=msgs, instances=insts, taps=taps, log=log)
