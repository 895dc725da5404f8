"""OpenSTA on the block: hs tt Liberty plus our merged tt Liberty, propagated clocks, the block's own SDC
(block/constraint.sdc: every value from block/spec.mk; clk high for SPEC_HIGH, then low).

CD timing in SDC terms (see char/cd.py for the Liberty model):
* a path launched at clk's fall (C-Q of a CD cell, then its D-Q arcs) that ends on a CD data pin
  is checked against the window of the same evaluation: the pin's setup_falling fall_constraint
  (negative: the pin may fall that long after its own clock falls). That is a zero-cycle check,
  `set_multicycle_path -setup 0 -fall_from clk -to <CD data pins>`; without it OpenSTA would check
  against the next cycle's fall.
* a path launched at clk's rise (registers, CD pre-discharge) into a CD data pin is the high phase
  before the evaluation (setup_falling rise/fall constraints at clk's fall): default checks.
* paths launched at the fall into registers (sums, carries) are captured at the next rise.

Run in openroad on the flow's .odb (the routed one with its SPEF, or an earlier stage with RC
estimated from the placement). Figures (ns):
  eval_ns      CD: latest arrival at a register D of the paths launched at clk's fall, from clk's fall
               at the port, plus the register's setup: the low time the adders need.
  setup_ns     CD: the same for the paths launched at clk's rise into CD data pins: the high time they need.
  path_ns      static: latest arrival at a register D from clk's rise at the port, plus setup.
  min_period   the shortest clock period with no negative setup slack, the high time fixed (bisection
               over the spec's range, by count).
  leads        CD, per CD data pin reached by a path launched at clk's fall: its latest fall arrival less
               its own CLK pin's fall arrival (> 0: the clock leads, the D-Q mode), and that clock's net.
               A stage's lead is that of its latest data pin (the one its output waits for).
  pulses       CD, per CD cell: its CLK pin's high pulse (fall arrival less rise arrival).
  clock_nets   CD: every net on a CD cell's CLK pin, its total capacitance (pins and wire) and driver.
  steps        CD: every timing-block cell (the phase steps): its rise and fall delay.
The constraints OpenSTA applied at the flow's period are written back (write_sdc) to applied.sdc.
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import REPO, env, catalog, proc
from . import spec as block_spec

HS_LIB = "lib/sky130_fd_sc_hs__tt_025C_1v80.lib"
SDC = REPO / "block" / "constraint.sdc"


def script(odb: Path, spef: Path | None, libs: list, cd: bool, out: Path, period: float,
           s: block_spec.Spec | None = None) -> str:
    s = s or block_spec.read()
    ours = sorted(n for n, c in catalog.all_cells().items() if c.family != "tb")
    pat = " ".join(ours)
    steps = " ".join(sorted(n for n, c in catalog.all_cells().items() if c.family == "tb"))
    reads = "\n".join(f"read_liberty {{{l}}}" for l in libs)
    # routed: the flow's SPEF; earlier stages: wire RC estimated from the placement
    rc = env.hs_platform() / "setRC.tcl"
    spef_cmd = f"read_spef {{{spef}}}" if spef else f"source {{{rc}}}\nestimate_parasitics -placement"
    design = "sdc_block" if cd else "sdc_block_static"
    cd_cmds = ""
    if cd:
        cd_cmds = f"""
set cd_data {{}}
set cd_clk {{}}
foreach inst [get_cells -quiet -hierarchical *] {{
  set ref [get_property $inst ref_name]
  if {{[lsearch -exact {{{pat}}} $ref] < 0}} continue
  foreach pin [get_pins -quiet -of_objects $inst -filter "direction == input"] {{
    if {{[get_property $pin is_clock]}} {{ lappend cd_clk $pin }} else {{ lappend cd_data $pin }}
  }}
}}
puts "SDC_CD_DATA_PINS [llength $cd_data]"
"""
    return f"""
{reads}
read_db {{{odb}}}
{spef_cmd}
set ::env(DESIGN_NAME) {design}
set ::env(SDC_VARIANT) {"cd" if cd else "static"}
set ::env(SDC_SPEC) {{{block_spec.PATH}}}
proc set_period {{p}} {{
  set ::env(SDC_PERIOD) $p
  read_sdc {{{SDC}}}
  set_propagated_clock [all_clocks]
  if {{[info exists ::cd_data] && [llength $::cd_data]}} {{
    set_multicycle_path -setup 0 -fall_from [get_clocks clk] -to $::cd_data
  }}
}}
{cd_cmds}
set_period {period}
write_sdc -no_timestamp {{{out}/applied.sdc}}
# the registers' D pins (OpenSTA counts our CD cells as registers too: they have timing checks)
set regs {{}}
foreach p [get_pins -quiet -of_objects [get_cells -quiet -filter "ref_name =~ sky130_fd_sc_hs__df*"] -filter "direction == input"] {{
  if {{[get_property $p lib_pin_name] eq "D"}} {{ lappend regs $p }}
}}
proc worst {{args}} {{
  set p [lindex [find_timing_paths -path_delay max -group_path_count 1 {{*}}$args] 0]
  if {{$p eq ""}} {{ return "none" }}
  return [list [get_property $p slack] [get_full_name [get_property $p endpoint]]]
}}
# the evaluation (CD) / the whole path (static): launched at the fall / rise, ending on registers
set wf [worst -fall_from [get_clocks clk] -to $regs]
set wr [worst -rise_from [get_clocks clk] -to $regs]
puts "SDC_FALL_TO_REG $wf"
puts "SDC_RISE_TO_REG $wr"
if {{{int(cd)} && [llength $cd_data]}} {{
  puts "SDC_RISE_TO_CD [worst -rise_from [get_clocks clk] -to $cd_data]"
  puts "SDC_FALL_TO_CD [worst -fall_from [get_clocks clk] -to $cd_data]"
  # D-Q lead of every CD data pin that a path launched at the fall reaches
  foreach pin $cd_data {{
    set pe [lindex [find_timing_paths -path_delay max -fall_from [get_clocks clk] -to $pin] 0]
    if {{$pe eq ""}} continue
    set arr [get_property [lindex [get_property $pe points] end] arrival]
    set inst [get_cells -of_objects $pin]
    set ck [get_pins -of_objects $inst -filter "is_clock"]
    puts "SDC_LEAD [get_full_name $pin] [expr {{$arr - [get_property $ck arrival_max_fall]}}] [get_property $ck arrival_max_fall] $arr [get_full_name [get_nets -of_objects $ck]]"
  }}
  # every phase step (our timing-block cells): rise and fall delay, and the load it drives
  foreach inst [get_cells -quiet -hierarchical *] {{
    set ref [get_property $inst ref_name]
    if {{[lsearch -exact {{{steps}}} $ref] < 0}} continue
    set a [get_pins -of_objects $inst -filter "direction == input"]
    set y [get_pins -of_objects $inst -filter "direction == output"]
    set dr [expr {{[get_property $y arrival_max_rise] - [get_property $a arrival_max_rise]}}]
    set df [expr {{[get_property $y arrival_max_fall] - [get_property $a arrival_max_fall]}}]
    puts "SDC_STEP [get_full_name $inst] $ref $dr $df [get_property $a arrival_max_fall]"
  }}
  foreach ck $cd_clk {{
    puts "SDC_PULSE [get_full_name $ck] [expr {{[get_property $ck arrival_max_fall] - [get_property $ck arrival_max_rise]}}]"
  }}
  set nets [dict create]
  foreach ck $cd_clk {{
    set net [get_nets -of_objects $ck]
    dict set nets [get_full_name $net] $net
  }}
  dict for {{n net}} $nets {{
    # (the body runs in with_output_to_variable's own scope: the name goes in as a word of it)
    with_output_to_variable v [list report_net -digits 5 [string map {{[ \\\\[ ] \\\\]}} $n]]
    set drv "-"
    foreach q [get_pins -quiet -of_objects $net -filter "direction == output"] {{ set drv [get_property [get_cells -of_objects $q] ref_name] }}
    if {{[regexp {{Total capacitance:\\s*([\\d.]+)}} $v -> c]}} {{ puts "SDC_CLKNET $n $c $drv" }}
  }}
}}
puts "SDC_WNS [expr {{[sta::worst_slack_cmd max] * 1e9}}]"
puts "SDC_WHS [expr {{[sta::worst_slack_cmd min] * 1e9}}]"
report_checks -path_delay max -fall_from [get_clocks clk] -to $regs -format full_clock_expanded -fields {{slew cap fanout}} -digits 3 > {{{out}/eval_path.rpt}}
report_checks -path_delay max -format full_clock_expanded -fields {{slew cap fanout}} -digits 3 > {{{out}/worst_path.rpt}}
report_checks -path_delay min -format full_clock_expanded -digits 3 > {{{out}/hold_path.rpt}}
if {{{int(cd)} && [llength $cd_data]}} {{
  report_checks -path_delay max -fall_from [get_clocks clk] -to $cd_data -format full_clock_expanded -digits 3 > {{{out}/window_path.rpt}}
}}
# shortest period with no negative setup slack, the high time fixed
set lo {s.num("SPEC_SEARCH_LO")}; set hi {s.num("SPEC_SEARCH_HI")}; set found 0
for {{set i 0}} {{$i < {int(s["SPEC_SEARCH_STEPS"])}}} {{incr i}} {{
  set mid [expr {{($lo + $hi) / 2.0}}]
  set_period $mid
  if {{[sta::worst_slack_cmd max] >= 0}} {{ set hi $mid; set found 1 }} else {{ set lo $mid }}
}}
# no period in the range passes (e.g. a negative CD window slack or an input half longer than the high
# time, which no period changes): say so
if {{$found}} {{ puts "SDC_MIN_PERIOD $hi" }} else {{ puts "SDC_MIN_PERIOD none" }}
"""


def _num(s):
    return None if s in (None, "none", "INF") else float(s)


def run(odb: Path, spef: Path | None, our_lib: Path | None, cd: bool, period: float, workdir: Path) -> dict:
    """STA of the design in `odb` (with `spef`, or placement-estimated RC when None)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    libs = [env.hs_platform() / HS_LIB] + ([our_lib] if our_lib else [])
    tcl = workdir / "sta.tcl"
    tcl.write_text(script(Path(odb).resolve(), spef, libs, cd, workdir.resolve(), period))
    p = proc.run([env.tool("openroad"), "-no_init", "-no_splash", "-exit", str(tcl)], guard="openroad_block",
                 cwd=workdir, capture_output=True, text=True)
    log = p.stdout + p.stderr
    (workdir / "sta.log").write_text(log)
    got, multi = {}, {}
    for line in log.splitlines():
        m = re.match(r"SDC_(\w+) (.*)", line)
        if m:
            got[m.group(1)] = m.group(2).strip()
            multi.setdefault(m.group(1), []).append(m.group(2).split())
    if "MIN_PERIOD" not in got:
        errs = [l for l in log.splitlines() if "Error" in l or "error" in l][:2]
        raise RuntimeError(f"OpenSTA did not finish, see {workdir / 'sta.log'}: {errs}")

    def slack_end(key):
        v = got.get(key, "none")
        if v == "none":
            return None, None
        s, e = v.split(None, 1)
        return _num(s), e

    s = block_spec.read()
    high = s.num("SPEC_HIGH")
    low = period - high
    res = {"period_ns": period, "high_ns": high, "min_period_ns": _num(got["MIN_PERIOD"]),
           "wns_ns": _num(got.get("WNS")), "whs_ns": _num(got.get("WHS")),
           "log": str(workdir / "sta.log")}
    sf, ef = slack_end("FALL_TO_REG")
    sr, er = slack_end("RISE_TO_REG")
    if cd:
        # launched at the fall (time H), captured at the next rise (time T): needs T - H - slack
        res["eval_ns"] = None if sf is None else round(low - sf, 4)
        res["eval_endpoint"] = ef
        s_in, e_in = slack_end("RISE_TO_CD")
        res["setup_ns"] = None if s_in is None else round(high - s_in, 4)
        res["setup_endpoint"] = e_in
        s_w, e_w = slack_end("FALL_TO_CD")
        res["window_slack_ns"] = s_w
        res["window_endpoint"] = e_w
        res["cd_data_pins"] = int(got.get("CD_DATA_PINS", 0))
        res["leads"] = {f[0]: {"lead_ns": round(float(f[1]), 4), "clock_ns": round(float(f[2]), 4),
                               "data_ns": round(float(f[3]), 4), "clock_net": f[4]} for f in multi.get("LEAD", [])}
        res["pulses"] = {f[0]: round(float(f[1]), 4) for f in multi.get("PULSE", [])}
        res["steps"] = {f[0]: {"ref": f[1], "rise_ns": round(float(f[2]), 4), "fall_ns": round(float(f[3]), 4),
                               "in_fall_ns": round(float(f[4]), 4)} for f in multi.get("STEP", [])}
        res["clock_nets"] = {f[0]: {"cap_pf": float(f[1]), "driver": f[2]} for f in multi.get("CLKNET", [])}
    else:
        res["path_ns"] = None if sr is None else round(period - sr, 4)
        res["path_endpoint"] = er
    return res
