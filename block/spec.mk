# The block's spec: every timing figure the block is built and measured to, in one file. Read by
# block/config.mk (included), block/constraint.sdc and steadydelaycells.block (sta.py, pathsim.py);
# tests/test_block_spec.py compares each of them with it. Make syntax, `NAME = value`, one per line, comments
# on lines of their own (Make would keep the blanks before a trailing one). Times in ns, loads in pF.

# The flow's target period of each variant: what synthesis (ABC), CTS and timing repair aim at.
SPEC_PERIOD_CD = 1.8
SPEC_PERIOD_STATIC = 1.8
# The min-period search of sta.py: bisection between LO and HI, STEPS steps (a count), the high time fixed
# (LO above SPEC_HIGH: a period shorter than the high time is no clock).
SPEC_SEARCH_LO = 1.0
SPEC_SEARCH_HI = 8.0
SPEC_SEARCH_STEPS = 14
# CLK's high time, both variants (waveform {0 HIGH}): the CD cells' pre-discharge, and the CD block's input
# half (registers launch at the rise; the first CD stages' inputs settle before the fall). Set from measured
# needs: HIGH >= (1 + HIGH_MARGIN) x the longer of the routed block's input path and the slowest CD cell's
# minimum pre-discharge pulse at ss (its datasheet).
SPEC_HIGH = 0.62
SPEC_HIGH_MARGIN = 0.10
# I/O, against clk's rise: every input but clk, every output. The input delay stays above the clock tree's
# insertion delay (an input delay of 0 showed a hold violation at every input register, RSZ-0060).
SPEC_INPUT_DELAY = 0.5
SPEC_OUTPUT_DELAY = 0.5
SPEC_INPUT_TRANSITION = 0.1
SPEC_OUTPUT_LOAD = 0.005
# Limits and derates (1.0: none).
SPEC_MAX_TRANSITION = 1.0
SPEC_DERATE_EARLY = 1.0
SPEC_DERATE_LATE = 1.0
# Corners: the Liberty corner and the RC corner that goes with it. STA at tt only (the platform has hs
# Liberty for tt alone); SPICE of both critical paths at tt and ss. The platform has one RC corner: OpenRCX
# with its rcx_patterns.rules (the routed SPEF), used with both.
SPEC_CORNERS = tt ss
SPEC_STA_CORNERS = tt
SPEC_LIB_tt = tt_025C_1v80
SPEC_LIB_ss = ss_100C_1v60
SPEC_RC_tt = rcx_patterns.rules
SPEC_RC_ss = rcx_patterns.rules
# The CD block's phase line: no phase net drives more CLK load (pins and wire) than PHASE_MAX_LOAD; every CD
# stage but the first sees its clock fall at least DQ_LEAD before its data (D-Q mode) at tt and ss; a phase
# step's rise and fall delays match within STEP_MATCH (a fraction of the larger).
SPEC_PHASE_MAX_LOAD = 0.030
SPEC_DQ_LEAD = 0.100
SPEC_STEP_MATCH = 0.10
# SPICE of each block's critical path against OpenSTA at tt: within this fraction of STA's arrival.
SPEC_SPICE_STA_TOL = 0.10
# The paper's figures (CD CLA against static, 100 % activity): period ratio and EDP ratio.
SPEC_PAPER_PERIOD_RATIO = 0.61
SPEC_PAPER_EDP_RATIO = 0.36
