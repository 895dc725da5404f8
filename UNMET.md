# Unmet figures and parts not built

Every figure of the brief or of an issue that is not met today, and every row, cell or fault of the brief
that is not built yet. **No release is cut while this table holds a row**: `make release` refuses.
`.ci/run` prints this table as its last lines.

A row leaves the table in the commit that meets it; a figure that cannot be reached stays here with its
measured value, never in a looser test. Kinds:
- `xfail`: the tests named measure it today and are strict expected failures whose reason names this
  row (`tests/unmet.py`); when one passes, CI fails until the row goes.
- `not built`: nothing measures it yet. Where the last column names a cell, the catalogue must not hold
  it (the row goes when the cell is built).

`tests/test_unmet.py` checks both ways: no expected failure without its row, no row without its strict
expected failures or a `not built` entry.

| id | what | target | measured now | kind | measured by |
|---|---|---|---|---|---|
| char-hs-and2_1 | characteriser against the kit's tt Liberty on hs and2_1 (every cell_rise, cell_fall and transition entry, kit indices) | median <= 5 %, worst <= 15 % | median 5.3 %, worst 94.5 % (B->X cell_rise, slew 1.5 ns, load 0: 85.2 vs 43.8 ps); cause: uniform LOD sa = sb = 0.265 um on every FET | xfail | tests/test_characteriser.py::test_timing_tables_within_bounds[sky130_fd_sc_hs__and2_1] |
| char-hs-inv_1 | characteriser against the kit's tt Liberty on hs inv_1 | median <= 5 %, worst <= 15 % | median 3.2 %, worst 145.3 % (A->Y cell_fall, slew 0.667 ns, load 0: -1.4 vs 3.1 ps) | xfail | tests/test_characteriser.py::test_timing_tables_within_bounds[sky130_fd_sc_hs__inv_1] |
| block-cd-spice | CD block: its critical path in SPICE (extracted cells, SPEF loads, clock pins driven by their own phase steps) against OpenSTA at tt | within 10 % (block/spec.mk) | -13.9 % (SPICE 1.166 ns, STA 1.355 ns): the Liberty's D-Q arcs are characterised with the data 50 ps after CLK, slower than in the D-Q mode the block clocks them in (>= 100 ps); the hs clock buffers' kit Liberty 20-30 % slower than their extraction | xfail | tests/test_block.py::test_spice_against_sta[cd] |
| block-dq-lead | CD block in D-Q mode: every CD stage but the first of its chain clocked at least 100 ps before its latest data, at tt and ss | >= 0.100 ns (block/spec.mk) | STA tt: 0.109-0.185 ns at every stage; SPICE on the critical path: tt -0.004-0.156 ns, ss -0.024-0.235 ns (the data runs ahead of STA's, see block-cd-spice: the phase plan follows STA) | xfail | tests/test_block.py::test_every_cd_stage_in_dq_mode |
| block-phase-load | CD block's phase line: no phase net drives more CLK load (pins and wire) than the spec's | <= 0.030 pF (block/spec.mk) | level[2] b (group 1's three bit carries): 0.0304 pF routed; the other 13 phase nets 0.008-0.026 pF; steps' rise/fall within 1.6 %, shortest CLK pulse 0.638 ns against 0.25 ns needed | xfail | tests/test_block.py::test_phase_line_keeps_the_pulse |
| block-paper | CD block against the static baseline as the paper's CD CLA against its static one (100 % activity) | min period ratio <= 0.61, EDP ratio <= 0.36 | min period 1.754 / 1.959 ns = 0.90 at tt (0.92 at ss); EDP 3.48 at 100 %, 4.08 at 10 % (3.58 at ss; energy per add of the critical path with its clock cells: 5.37 against 1.38 pJ at tt) | xfail | tests/test_block.py::test_cd_period_ratio_reaches_the_paper |
| dq-cd_and2_1 | cd_and2_1 D-Q against the tpd of and2_1 (both extracted, reports/compare.md) | D-Q <= tpd at tt and ss | tt 137.7 / 108.6 ps (1.27), ss 204.3 / 141.6 ps (1.44) | xfail | tests/test_compare.py::test_cd_not_slower_than_static[cd_and2_1-tt], tests/test_compare.py::test_cd_not_slower_than_static[cd_and2_1-ss] |
| dq-cd_and2_2 | cd_and2_2 D-Q against the tpd of and2_2 | D-Q <= tpd at tt and ss | tt 111.4 / 108.9 ps (1.02), ss 172.3 / 139.5 ps (1.24) | xfail | tests/test_compare.py::test_cd_not_slower_than_static[cd_and2_2-tt], tests/test_compare.py::test_cd_not_slower_than_static[cd_and2_2-ss] |
| dq-cd_and3_1 | cd_and3_1 D-Q against the tpd of and3_1 | D-Q <= tpd at tt and ss | tt 163.1 / 119.7 ps (1.36), ss 241.4 / 182.4 ps (1.32) | xfail | tests/test_compare.py::test_cd_not_slower_than_static[cd_and3_1-tt], tests/test_compare.py::test_cd_not_slower_than_static[cd_and3_1-ss] |
| dq-cd_and3_2 | cd_and3_2 D-Q against the tpd of and3_2 | D-Q <= tpd at tt and ss | tt 133.1 / 125.0 ps (1.07), ss 198.5 / 191.5 ps (1.04) | xfail | tests/test_compare.py::test_cd_not_slower_than_static[cd_and3_2-tt], tests/test_compare.py::test_cd_not_slower_than_static[cd_and3_2-ss] |
| dq-cd_ao21_1 | cd_ao21_1 D-Q against the tpd of a21o_1 | D-Q <= tpd at tt and ss | tt 155.8 / 149.3 ps (1.04), ss 231.9 / 203.5 ps (1.14) | xfail | tests/test_compare.py::test_cd_not_slower_than_static[cd_ao21_1-tt], tests/test_compare.py::test_cd_not_slower_than_static[cd_ao21_1-ss] |
| dq-cd_aoi22_1 | cd_aoi22_1 D-Q against the tpd of a22o_1 (its function) | D-Q <= tpd at tt and ss | tt 180.2 / 171.8 ps (1.05), ss 269.2 / 233.7 ps (1.15) | xfail | tests/test_compare.py::test_cd_not_slower_than_static[cd_aoi22_1-tt], tests/test_compare.py::test_cd_not_slower_than_static[cd_aoi22_1-ss] |
| dq-cd_buf_1 | cd_buf_1 D-Q against the tpd of buf_1 | D-Q <= tpd at tt and ss | tt 121.6 / 98.6 ps (1.23), ss 180.9 / 128.6 ps (1.41) | xfail | tests/test_compare.py::test_cd_not_slower_than_static[cd_buf_1-tt], tests/test_compare.py::test_cd_not_slower_than_static[cd_buf_1-ss] |
| dq-cd_buf_2 | cd_buf_2 D-Q against the tpd of buf_2 | D-Q <= tpd at tt and ss | ss 138.7 / 130.3 ps (1.06); tt met (0.88) | xfail | tests/test_compare.py::test_cd_not_slower_than_static[cd_buf_2-ss] |
| dq-cd_or2_1 | cd_or2_1 D-Q against the tpd of or2_1 | D-Q <= tpd at tt and ss | ss 196.4 / 194.6 ps (1.01); tt met (0.94) | xfail | tests/test_compare.py::test_cd_not_slower_than_static[cd_or2_1-ss] |
| th22 | NCL threshold gate TH22 (2 of 2, with hysteresis) | a cell: DRC 0, LVS match, extracted sim at tt and ss, Liberty, datasheet, compared with hs | not built | not built | cell th22_1 |
| th23 | NCL threshold gate TH23 (2 of 3, with hysteresis) | a cell, as TH22 | not built | not built | cell th23_1 |
| th34w2 | NCL threshold gate TH34w2 (3 of 4, one input of weight 2, with hysteresis) | a cell, as TH22 | not built | not built | cell th34w2_1 |
| cd-comparator | CD comparator slice: its critical tree CD cells clocked in phases, beside a static hs comparator, routed | DRC 0, LVS match, faster than the static one after extraction | not built | not built | - |
| orfs-dropin | the library routed in a designer's own ORFS block (release files and a drop-in config, nothing under FLOW_HOME) | routes clean with the drop-in alone | not built (only this project's own block flow) | not built | - |
| liberty-regen | CI regenerates every committed Liberty file into build/ and compares it byte for byte | 69 of 69 files | 3 of 69 (cd_buf_1, cd_tbs_1, dr_buf_1 at tt); the rest checked by the digest of the netlist they name | not built | - |
| independent-resim | every reported figure and every Liberty entry type compared with a simulation independent of the code that made it | every table type, every cell and corner | one arc per cell at tt (checks/arc_resim.py), reusing the characteriser's CD benches | not built | - |
| gate-boundaries | every gate has a case just past its limit on each side, and one just inside | every limit of checks/, sim/, char/, block/ | most limits tested only on real cells far inside them, or by one gross damage | not built | - |
