"""OpenSTA on the block: hs tt Liberty plus our merged tt Liberty, propagated clocks.

CD timing in SDC terms (see char/cd.py for the Liberty model):
* a path launched at clk's fall (C-Q of a CD cell, then its D-Q arcs) that ends on a CD data pin
  is checked against the window of the same evaluation: the pin's setup_falling fall_constraint
  (negative: the pin may fall that long after its own clock falls). That is a zero-cycle check,
  `set_multicycle_path -setup 0 -fall_from clk -to <CD data pins>`; without it OpenSTA would check
  against the next cycle's fall.
* a path launched at clk's rise (registers, CD pre-discharge) into a CD data pin is the half cycle
  before the evaluation (setup_falling rise/fall constraints at clk's fall): default checks.
* paths launched at the fall into registers (sums, carries) are captured at the next rise.

Run in openroad on the flow's .odb (the routed one with its SPEF, or an earlier stage with RC
estimated from the placement). Figures (ns):
  eval_ns      CD: latest arrival at a register D of the paths launched at clk's fall, from clk's fall
               at the port, plus the register's setup: the evaluation half period that the adders need.
  setup_ns     CD: the same for the paths launched at clk's rise into CD data pins (input half period).
  path_ns      static: latest arrival at a register D from clk's rise at the port, plus setup.
  min_period   the shortest clock period with no negative setup slack (bisection).
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import env, catalog, proc

HS_LIB = "lib/sky130_fd_sc_hs__tt_025C_1v80.lib"


def script(odb: Path, spef: Path | None, libs: list, cd: bool, out: Path, period: float) -> str:
    our = sorted(catalog.all_cells())
    pat = " ".join(our)
    reads = "\n".join(f"read_liberty {{{l}}}" for l in libs)
    # routed: the flow's SPEF; earlier stages: wire RC estimated from the placement
    rc = env.hs_platform() / "setRC.tcl"
    spef_cmd = f"read_spef {{{spef}}}" if spef else f"source {{{rc}}}\nestimate_parasitics -placement"
    cd_cmds = ""
    if cd:
        cd_cmds = f"""
set cd_data {{}}
foreach inst [get_cells -quiet -hierarchical *] {{
  set ref [get_property $inst ref_name]
  if {{[lsearch -exact {{{pat}}} $ref] < 0}} continue
  foreach pin [get_pins -quiet -of_objects $inst -filter "direction == input"] {{
    if {{[get_property $pin is_clock]}} continue
    lappend cd_data $pin
  }}
}}
puts "SDC_CD_DATA_PINS [llength $cd_data]"
if {{[llength $cd_data]}} {{ set_multicycle_path -setup 0 -fall_from [get_clocks clk] -to $cd_data }}
"""
    return f"""
{reads}
read_db {{{odb}}}
{spef_cmd}
proc set_period {{p}} {{
  create_clock -name clk -period $p [get_ports clk]
  set_input_delay 0 -clock clk [all_inputs -no_clocks]
  set_output_delay 0 -clock clk [all_outputs]
  set_load 0.005 [all_outputs]
  set_propagated_clock [all_clocks]
}}
set_period {period}
{cd_cmds}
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
}}
puts "SDC_WNS [expr {{[sta::worst_slack_cmd max] * 1e9}}]"
puts "SDC_WHS [expr {{[sta::worst_slack_cmd min] * 1e9}}]"
report_checks -path_delay max -fall_from [get_clocks clk] -to $regs -format full_clock_expanded -fields {{slew cap fanout}} -digits 3 > {{{out}/eval_path.rpt}}
report_checks -path_delay max -format full_clock_expanded -fields {{slew cap fanout}} -digits 3 > {{{out}/worst_path.rpt}}
report_checks -path_delay min -format full_clock_expanded -digits 3 > {{{out}/hold_path.rpt}}
if {{{int(cd)} && [llength $cd_data]}} {{
  report_checks -path_delay max -fall_from [get_clocks clk] -to $cd_data -format full_clock_expanded -digits 3 > {{{out}/window_path.rpt}}
}}
# shortest period with no negative setup slack
set lo 0.1; set hi {period * 4}; set found 0
for {{set i 0}} {{$i < 14}} {{incr i}} {{
  set mid [expr {{($lo + $hi) / 2.0}}]
  set_period $mid
  if {{{int(cd)} && [llength $cd_data]}} {{ set_multicycle_path -setup 0 -fall_from [get_clocks clk] -to $cd_data }}
  if {{[sta::worst_slack_cmd max] >= 0}} {{ set hi $mid; set found 1 }} else {{ set lo $mid }}
}}
# no period up to the bound passes (e.g. a negative CD window slack, which no period changes): say so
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
    got = {}
    for line in log.splitlines():
        m = re.match(r"SDC_(\w+) (.*)", line)
        if m:
            got[m.group(1)] = m.group(2).strip()
    if "MIN_PERIOD" not in got:
        errs = [l for l in log.splitlines() if "Error" in l or "error" in l][:2]
        raise RuntimeError(f"OpenSTA did not finish, see {workdir / 'sta.log'}: {errs}")

    def slack_end(key):
        v = got.get(key, "none")
        if v == "none":
            return None, None
        s, e = v.split(None, 1)
        return _num(s), e

    half = period / 2
    res = {"period_ns": period, "min_period_ns": _num(got["MIN_PERIOD"]),
           "wns_ns": _num(got.get("WNS")), "whs_ns": _num(got.get("WHS")),
           "log": str(workdir / "sta.log")}
    sf, ef = slack_end("FALL_TO_REG")
    sr, er = slack_end("RISE_TO_REG")
    if cd:
        # launched at the fall (time T/2), captured at the next rise (time T): needs T/2 - slack
        res["eval_ns"] = None if sf is None else round(half - sf, 4)
        res["eval_endpoint"] = ef
        s_in, e_in = slack_end("RISE_TO_CD")
        res["setup_ns"] = None if s_in is None else round(half - s_in, 4)
        res["setup_endpoint"] = e_in
        s_w, e_w = slack_end("FALL_TO_CD")
        res["window_slack_ns"] = s_w
        res["window_endpoint"] = e_w
        res["cd_data_pins"] = int(got.get("CD_DATA_PINS", 0))
    else:
        res["path_ns"] = None if sr is None else round(period - sr, 4)
        res["path_endpoint"] = er
    return res
