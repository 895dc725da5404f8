"""The block's spec (block/spec.mk) against what reads it: the SDC (run in tclsh with every SDC command
recorded), the flow's settings (ORFS' own Makefile on block/config.mk, print-VAR) and, in test_block.py,
the STA script and the constraints OpenSTA applied. The spec is parsed here, not by the package: a check
never imports the code it checks. A copy of the SDC with any one value changed must fail."""
import os
import re
import shlex
import shutil
from pathlib import Path

import pytest

from steadydelaycells import proc   # the guarded tool runner (infrastructure, not what this checks)

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "block" / "spec.mk"
SDC = ROOT / "block" / "constraint.sdc"
WORK = ROOT / "build" / "tests" / "block_spec"


def read_spec(path=SPEC) -> dict:
    out = {}
    for line in Path(path).read_text().splitlines():
        m = re.match(r"^(SPEC_\w+) = (\S(?:.*\S)?)$", line)
        if m:
            assert m.group(1) not in out, m.group(1)
            out[m.group(1)] = m.group(2)
        else:
            # every line is a comment, blank, or NAME = value with no trailing blank (Make would keep it)
            assert line == "" or line.startswith("#"), f"spec line not understood: {line!r}"
    return out


# The SDC in tclsh: each SDC command a proc that prints its name and arguments; object queries return
# a tag naming what they select.
STUBS = r"""
foreach cmd {create_clock set_input_delay set_output_delay set_input_transition set_load
             set_max_transition set_timing_derate set_clock_uncertainty set_clock_latency
             set_clock_transition set_max_fanout set_max_capacitance set_driving_cell
             set_multicycle_path set_false_path set_max_delay set_min_delay set_propagated_clock} {
  proc $cmd {args} "puts \[list SDC $cmd {*}\$args\]"
}
proc current_design {args} { if {[llength $args]} { puts [list SDC current_design {*}$args] }; return DESIGN }
proc get_ports {args} { return "PORTS([join $args])" }
proc all_inputs {args} { return "ALL_INPUTS([join $args])" }
proc all_outputs {args} { return "ALL_OUTPUTS" }
proc get_clocks {args} { return "CLOCKS([join $args])" }
source [lindex $argv 0]
"""


def run_sdc(sdc: Path, variant: str, period=None, spec: Path = SPEC) -> list:
    """The SDC commands `sdc` issues (reading the spec `spec`), each as a list of words."""
    WORK.mkdir(parents=True, exist_ok=True)
    stub = WORK / "stubs.tcl"
    stub.write_text(STUBS)
    env = {k: v for k, v in os.environ.items() if k != "SDC_PERIOD"}
    env.update(DESIGN_NAME="sdc_block" if variant == "cd" else "sdc_block_static", SDC_VARIANT=variant,
               SDC_SPEC=str(spec))
    if period is not None:
        env["SDC_PERIOD"] = str(period)
    p = proc.run([shutil.which("tclsh"), str(stub), str(sdc)], guard="tclsh_sdc", cwd=WORK, env=env,
                 capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    return [shlex.split(l.replace("{", "'").replace("}", "'"))[1:] for l in p.stdout.splitlines() if l.startswith("SDC ")]


def _opt(words, flag):
    return words[words.index(flag) + 1] if flag in words else None


def mismatches(cmds: list, spec: dict, variant: str, period=None) -> list:
    """Every difference between the recorded SDC commands and the spec ([] when they agree)."""
    bad = []
    by = {}
    for c in cmds:
        by.setdefault(c[0], []).append(c[1:])
    expect_period = float(period if period is not None else spec[f"SPEC_PERIOD_{variant.upper()}"])

    def same(a, b):
        try:
            return abs(float(a) - float(b)) <= 1e-12 * max(1.0, abs(float(b)))
        except (TypeError, ValueError):
            return False

    def one(cmd):
        got = by.get(cmd, [])
        if len(got) != 1:
            bad.append(f"{cmd}: {len(got)} commands, expected 1")
            return None
        return got[0]

    known = {"current_design", "create_clock", "set_input_delay", "set_output_delay", "set_input_transition",
             "set_load", "set_max_transition", "set_timing_derate"}
    bad += [f"{c}: not in the spec" for c in by if c not in known]
    c = one("create_clock")
    if c:
        if not same(_opt(c, "-period"), expect_period):
            bad.append(f"period {_opt(c, '-period')} != {expect_period}")
        wf = (_opt(c, "-waveform") or "").split()
        if len(wf) != 2 or not same(wf[0], 0) or not same(wf[1], spec["SPEC_HIGH"]):
            bad.append(f"waveform {wf} != [0 {spec['SPEC_HIGH']}]")
        if _opt(c, "-name") != "clk" or c[-1] != "PORTS(clk)":
            bad.append(f"clock {c}")
    for cmd, key, target in (("set_input_delay", "SPEC_INPUT_DELAY", "ALL_INPUTS(-no_clocks)"),
                             ("set_output_delay", "SPEC_OUTPUT_DELAY", "ALL_OUTPUTS")):
        c = one(cmd)
        if c and (not same(c[0], spec[key]) or _opt(c, "-clock") != "clk" or c[-1] != target):
            bad.append(f"{cmd} {c} != {spec[key]} -clock clk {target}")
    for cmd, key, target in (("set_input_transition", "SPEC_INPUT_TRANSITION", "ALL_INPUTS()"),
                             ("set_load", "SPEC_OUTPUT_LOAD", "ALL_OUTPUTS"),
                             ("set_max_transition", "SPEC_MAX_TRANSITION", "DESIGN")):
        c = one(cmd)
        if c and (len(c) != 2 or not same(c[0], spec[key]) or c[1] != target):
            bad.append(f"{cmd} {c} != {spec[key]} {target}")
    derates = {c[0]: c[1] for c in by.get("set_timing_derate", []) if len(c) == 2}
    for side in ("early", "late"):
        if not same(derates.get(f"-{side}"), spec[f"SPEC_DERATE_{side.upper()}"]):
            bad.append(f"derate -{side} {derates.get(f'-{side}')} != {spec[f'SPEC_DERATE_{side.upper()}']}")
    if len(by.get("set_timing_derate", [])) != 2:
        bad.append(f"set_timing_derate: {by.get('set_timing_derate')}")
    return bad


@pytest.mark.parametrize("variant", ["cd", "static"])
def test_sdc_follows_the_spec(variant):
    assert mismatches(run_sdc(SDC, variant), read_spec(), variant) == []


def test_sdc_period_search_keeps_the_high_time():
    """sta.py searches the min period through SDC_PERIOD: the period follows it, the high time does not."""
    spec = read_spec()
    assert mismatches(run_sdc(SDC, "cd", 1.7), spec, "cd", 1.7) == []


def test_spec_values_hang_together():
    s = read_spec()
    f = lambda k: float(s[k])
    assert f("SPEC_HIGH") < f("SPEC_SEARCH_LO") < f("SPEC_PERIOD_CD") < f("SPEC_SEARCH_HI")
    assert f("SPEC_SEARCH_LO") < f("SPEC_PERIOD_STATIC") < f("SPEC_SEARCH_HI")
    assert int(s["SPEC_SEARCH_STEPS"]) >= 10                  # resolution (HI - LO) / 2^STEPS
    assert set(s["SPEC_STA_CORNERS"].split()) <= set(s["SPEC_CORNERS"].split())
    for c in s["SPEC_CORNERS"].split():
        assert re.fullmatch(rf"{c}_(n?\d+)C_\dv\d\d", s[f"SPEC_LIB_{c}"]), c
        assert s[f"SPEC_RC_{c}"]
    assert 0 < f("SPEC_HIGH_MARGIN") < 1 and 0 < f("SPEC_STEP_MATCH") < 1


# one changed value of each kind: every copy must fail the comparison
DAMAGES = {
    "period": ("SPEC_PERIOD_[string toupper $::env(SDC_VARIANT)]]", "SPEC_PERIOD_[string toupper $::env(SDC_VARIANT)]] * 1.001"),
    "high": ("[list 0 [dict get $sdc_spec SPEC_HIGH]]", "[list 0 [expr {[dict get $sdc_spec SPEC_HIGH] + 0.001}]]"),
    "half_duty": ("[list 0 [dict get $sdc_spec SPEC_HIGH]]", "[list 0 [expr {$period / 2.0}]]"),
    "input_delay": ("set_input_delay [dict get $sdc_spec SPEC_INPUT_DELAY]", "set_input_delay 0"),
    "output_delay": ("set_output_delay [dict get $sdc_spec SPEC_OUTPUT_DELAY]", "set_output_delay 0"),
    "output_delay_min": ("set_output_delay [dict get $sdc_spec SPEC_OUTPUT_DELAY]", "set_output_delay [expr {[dict get $sdc_spec SPEC_OUTPUT_DELAY] - 0.001}]"),
    "transition": ("set_input_transition [dict get $sdc_spec SPEC_INPUT_TRANSITION]", "set_input_transition 0.2"),
    "load": ("set_load [dict get $sdc_spec SPEC_OUTPUT_LOAD]", "set_load 0.0051"),
    "max_transition": ("set_max_transition [dict get $sdc_spec SPEC_MAX_TRANSITION]", "set_max_transition 1.5"),
    "derate_late": ("set_timing_derate -late [dict get $sdc_spec SPEC_DERATE_LATE]", "set_timing_derate -late 1.05"),
    "derate_swapped": ("set_timing_derate -early [dict get $sdc_spec SPEC_DERATE_EARLY]", "set_timing_derate -early 0.95"),
    "extra_uncertainty": ("set_load [dict get $sdc_spec SPEC_OUTPUT_LOAD]", "set_load [dict get $sdc_spec SPEC_OUTPUT_LOAD]\nset_clock_uncertainty 0.05 [get_clocks clk]"),
    "input_on_clock_too": ("[all_inputs -no_clocks]", "[all_inputs]"),
}


@pytest.mark.parametrize("damage", sorted(DAMAGES))
def test_a_changed_sdc_fails(damage):
    old, new = DAMAGES[damage]
    text = SDC.read_text()
    assert old in text, damage
    WORK.mkdir(parents=True, exist_ok=True)
    copy = WORK / f"constraint_{damage}.sdc"
    copy.write_text(text.replace(old, new, 1))
    assert mismatches(run_sdc(copy, "cd"), read_spec(), "cd") != []


def test_a_changed_spec_is_followed():
    """The other way round: the SDC reads the spec, it holds no number of its own (a spec with a new high
    time and load gives an SDC with them)."""
    spec_text = SPEC.read_text()
    s = read_spec()
    WORK.mkdir(parents=True, exist_ok=True)
    copy = WORK / "spec_copy.mk"
    copy.write_text(spec_text.replace(f"SPEC_HIGH = {s['SPEC_HIGH']}", "SPEC_HIGH = 0.613")
                    .replace(f"SPEC_OUTPUT_LOAD = {s['SPEC_OUTPUT_LOAD']}", "SPEC_OUTPUT_LOAD = 0.0123"))
    s2 = read_spec(copy)
    assert s2["SPEC_HIGH"] == "0.613" and s2["SPEC_OUTPUT_LOAD"] == "0.0123"
    cmds = run_sdc(SDC, "cd", spec=copy)
    assert mismatches(cmds, s2, "cd") == []
    assert mismatches(cmds, s, "cd") != []


def flow_vars(variant: str, names: list) -> dict:
    """The flow's own values of `names` for block/config.mk (ORFS' Makefile, print-VAR)."""
    flow = Path(os.environ["FLOW_HOME"])
    env = dict(os.environ, SDC_REPO=str(ROOT), SDC_BLOCK_BUILD=str(ROOT / "build" / "block"), SDC_VARIANT=variant)
    p = proc.run(["make", "-s", "-f", str(flow / "Makefile"), f"DESIGN_CONFIG={ROOT / 'block' / 'config.mk'}",
                  f"WORK_HOME={WORK / 'flow'}", f"FLOW_HOME={flow}", *[f"print-{n}" for n in names]],
                 guard="make_flow_vars", env=env, capture_output=True, text=True, cwd=WORK)
    assert p.returncode == 0, p.stderr[-2000:]
    out = {}
    for line in p.stdout.splitlines():
        m = re.match(r"^(\w+): ?(.*)$", line)
        if m and m.group(1) in names:
            out[m.group(1)] = m.group(2).strip()
    return out


@pytest.mark.parametrize("variant", ["cd", "static"])
def test_flow_settings_follow_the_spec(variant):
    """The flow's SDC is the block's, it reads this spec, ABC aims at the variant's period, and the
    Liberty and RC files are those of the spec's STA corner."""
    WORK.mkdir(parents=True, exist_ok=True)
    s = read_spec()
    v = flow_vars(variant, ["SDC_FILE", "SDC_SPEC", "ABC_CLOCK_PERIOD_IN_PS", "LIB_FILES", "ADDITIONAL_LIBS",
                            "RCX_RULES"])
    assert Path(v["SDC_FILE"]) == SDC and Path(v["SDC_SPEC"]) == SPEC
    assert float(v["ABC_CLOCK_PERIOD_IN_PS"]) == pytest.approx(1000 * float(s[f"SPEC_PERIOD_{variant.upper()}"]), abs=1e-6)
    (sta,) = s["SPEC_STA_CORNERS"].split()
    lib = s[f"SPEC_LIB_{sta}"]
    libs = {Path(l).name for l in v["LIB_FILES"].split() + v["ADDITIONAL_LIBS"].split()}   # ORFS adds ours to LIB_FILES
    assert libs == {f"sky130_fd_sc_hs__{lib}.lib"} | ({f"steadydelaycells_{lib}.lib"} if variant == "cd" else set())
    assert Path(v["RCX_RULES"]).name == s[f"SPEC_RC_{sta}"]
