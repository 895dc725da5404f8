# steadydelaycells

```
make          # installs what is missing (a venv with pinned packages) and builds the library into build/
make test     # the test suite (pytest), the same that .ci/run calls
```

**Unmet figures.** [UNMET.md](UNMET.md) is the one list of every figure not yet met (target, value measured
now, the test that measures it) and every row, cell or fault of the brief not yet built. Every expected
failure of the suite is strict and names its row there; `.ci/run` prints the list as its last lines.
**No release is cut while the list holds a row**: `make release` refuses.

An add-on standard-cell library for SkyWater SKY130 that sits beside `sky130_fd_sc_hs`: constant-delay
(CD) logic cells after Chuang, Li and Sachdev, generated from Python. Cells are drawn on the hs row
(3.33 um high, 0.48 um site, met1 rails, li1 pins on the hs track crossings, wells and implants lined up
with hs) with `sky130_fd_pr__nfet_01v8_lvt` and `sky130_fd_pr__pfet_01v8` at L = 0.15 um.

Needs `PDK_ROOT` (holding `sky130A`), `FLOW_HOME` (OpenROAD-flow-scripts `flow/`, for the sky130hs platform)
and on PATH: magic, netgen, klayout, ngspice, iverilog/vvp, openroad, sta, yosys, make. A missing one stops
the build, the block and the test suite before they start, with a one-line message that names it
(`python -m steadydelaycells.flow preflight` checks the machine alone).

## Commands
- `make` / `make library`: every cell: layout, views (LEF, Verilog), DRC, LVS, simulation, placement;
  one progress line per cell and step, then a pass/fail table. `make CELL=cd_and2_1` for one cell.
- `make check [CELL=...]`: the checks only.
- `make test`: pytest (`tests/`); it builds every cell into `build/` first. Nothing is skipped: a missing
  tool stops the session, a missing result or view fails its test. The session writes only into `build/`
  and fails if it changed the committed tree.
- `make views`: copies the regenerated views and reports (`build/views/`) over the committed files, to
  review and commit. The only command that writes them.
- `make release`: refuses while UNMET.md holds a row or the tree has uncommitted changes; else tags the version.
- `make unmet`: prints UNMET.md's table with its count of rows (the last lines of `.ci/run`).
- `make clean`: removes `build/`.
- Before anything is deleted or written, `make` and `make block` check the kit, the tools, each selected cell's
  CDL and stick plan (`steadydelaycells/cdl.py`; an error names file and line) and, for the block, that every
  cell is built and passing. A cell's `build/cells/<cell>/` is cleared when its build starts, so a stopped or
  failed build leaves no old result behind. One build at a time per checkout (`build/.lock`).

The build never writes the committed tree. Each committed LEF, Verilog model, datasheet and report
(`reports/compare.md`, `reports/block.md`, `reports/characteriser.md`) is regenerated at the same path under
`build/views/` (e.g. `build/views/cells/cd_and2/cd_and2_1.lef`), every later step reads that copy, and the
tests compare each committed file with it byte for byte (`checks/freshness.py`); a stale one fails with
its first differing line and "run make views". Reports hold no run times (those go to the log).

`.ci/run` runs with an empty HOME of its own (`build/ci-home`), pip without a cache, installs the Debian
packages it needs when missing (make, time, git) and the pinned pip packages, checks the kit and the EDA
tools in one line each, runs `make test`, fails if the committed tree changed, and prints UNMET.md last.

## Cells
CD cells: X = 1 while CLK is high (nx pre-discharged), X = function while CLK is low (evaluation).
Inputs must not rise during evaluation; they may fall (D-Q mode) until the window closes.

| cell | function (CLK low) | window | width (sites) | transistors | total W (um) |
|---|---|---|---|---|---|
| cd_buf_1 / _2 | X = A | short | 13 / 17 | 14 / 18 | 7.78 / 10.88 |
| cd_and2_1 / _2 | X = A & B | long | 17 / 22 | 19 / 23 | 10.36 / 12.74 |
| cd_and3_1 / _2 | X = A & B & C | long | 17 / 25 | 20 / 28 | 11.00 / 16.44 |
| cd_or2_1 / _2 | X = A \| B | short | 14 / 16 | 15 / 20 | 8.42 / 11.94 |
| cd_or3_1 / _2 | X = A \| B \| C | short | 13 / 16 | 16 / 20 | 9.06 / 12.16 |
| cd_aoi22_1 / _2 | X = (A1 & A2) \| (B1 & B2) (the paper's AB + CD; not inverted) | long | 19 / 23 | 21 / 25 | 11.64 / 14.02 |
| cd_ao21_1 / _2 | X = (A1 & A2) \| B1 (carry G1:0 = G1 + P1 G0) | long | 18 / 22 | 20 / 25 | 11.00 / 13.80 |
| cd_g4_1 / _2 | X = G3 \| P3 G2 \| P3 P2 G10 (G3:0 from G1:0) | long | 20 / 28 | 22 / 30 | 12.28 / 17.72 |
| cd_tbs_1 | CLKD = CLK delayed (two stages) | - | 4 | 4 | 1.94 |
| cd_tbl_1 | CLKD = CLK delayed (four stages) | - | 8 | 8 | 3.88 |
| cd_tbb_1 | CLKD = CLK delayed (two stages, balanced edges: a phase step, rise and fall within 10 % for 2-30 fF) | - | 8 | 10 | 6.93 |

Footed dual-rail domino cells (family `dr`): CLK low = precharge (both rails low, the spacer), CLK high =
evaluation (exactly one rail of each output rises and holds until CLK falls); each rail has a precharge
pMOS, a keeper and an output inverter, each pull-down stack its own clocked foot.

| cell | function | width (sites) | transistors | total W (um) |
|---|---|---|---|---|
| dr_buf_1 | Y = A | 12 | 12 | 6.72 |
| dr_and2_1 | Y = A & B | 13 | 17 | 8.68 |
| dr_xor2_1 | Y = A ^ B (P of the adder) | 20 | 22 | 11.88 |
| dr_ao21_1 | Y = (A1 & A2) \| B1 | 15 | 21 | 11.24 |

The `_2` cells double the output inverter and the nx pull-up (M2, P1; some also MD; cd_and3_2 also its
A-B-C pull-down, two stacks in parallel; cd_g4_2 also MD and its G10-P2-P3 path), so that they beat their
`_1` at four times the `_1`'s input load (`sim/drive.py`).

Every cell has a generated datasheet `cells/<function>/<cell>.md` (regenerated into `build/views/`). Liberty files
`cells/<function>/<cell>__<corner>.lib` (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95), each naming the
digest of the extracted netlist it was made from, for all 23 cells at all three corners.
`python -m steadydelaycells.char.cd [--corners=tt,ss,ff] [--jobs N] CELL ...` makes them; with `--jobs` every
cell and corner runs in a process of its own (minutes for a TB cell; 7-47 minutes per CD cell and corner,
measured with nine runs on six cores, cd_g4_2 at ff the longest).
`make block` runs the block through OpenROAD-flow-scripts: all 23 cells, routed, router, Magic and KLayout
DRC 0 and netgen LVS match on the CD block and its static baseline (the same adders in hs cells, the flow's
timing repair on), OpenSTA with the CD window checks (zero-cycle, `steadydelaycells/block/sta.py`), and
ngspice on each block's critical path at tt and ss (extracted cells, SPEF loads, the clock pins driven by their
own clock cells): SPICE delay against STA, D-Q leads and energy per add at 100 % and 10 % activity
(`steadydelaycells/block/pathsim.py`; reports/block.md, beside the paper's ratios). Every timing figure the
block is built and measured to is in one spec, `block/spec.mk` (period targets and search range, the short CLK
high time and what sets it, I/O delays, transition, load, limits, corners and their RC corner, the phase
line's limits), read by the SDC, the flow's config and sta.py, and compared with each of them by
`tests/test_block_spec.py`. The CD carries run in D-Q mode: clocked from a phase line of cd_tbb_1 steps
(balanced edges, so every phase keeps the high pulse), each level's clock at least the spec's lead before its
data; CTS builds a tree on clk only and our cells stay dont_touch except during clock_tree_synthesis itself,
so the flow keeps the phase line (block/config.mk, block/dont_touch*.tcl).

`reports/compare.md` compares each cell, extracted, with its nearest hs cell in the same bench; a CD cell
whose D-Q is above the tpd of the static hs cell it replaces is a defect, listed in UNMET.md.

Each cell lives in `cells/<function>/`: the hand-written schematic (`.cdl`, never derived from layout),
the placement script (`.py`: the stick plan, data only), the LEF, Verilog and datasheet (generated into
`build/views/`, committed by `make views`).
Layout (`.mag`, `.gds`), extraction, reports of the checks and waveforms are rebuilt in `build/`.

## How a cell is made
- `steadydelaycells/rules.py`: the one rule table. Row, site, tracks and rail width are read from the
  sky130hs platform under `FLOW_HOME`; process numbers and the device bands are kept there only.
- `layout/grid.py`: laygo2 grids of the hs row (placement, li1/met1 tracks, routing nodes).
- `layout/stick.py`: a stick plan (one token string per row, diffusion and gate slots 0.24 apart) becomes
  diffusion, gates, contacts and gate pads; transistor sizes are taken from the hand CDL, and the plan must
  realise exactly its transistors.
- `layout/router.py`: a maze router on li1/met1 whose every step keeps the layer spacing. Every signal
  pin keeps one position where a block router can land on it and leave it: room for the platform's via1
  (M1M2_PR met1, read from the tech LEF) on the pin's mcon, at met1 spacing from all the cell's met1
  (the LEF shows the cell's met1 as OBS). `steadydelaycells/block/pinaccess.py` checks every LEF for it.
- `layout/cell.py`, `layout/magic_export.py`: the row frame (rails, nwell) and the export through laygo2's
  Magic Tcl route. Where laygo2 has no object we fall back to Magic Tcl: port class/use, the abutment box
  (`FIXED_BBOX`) and mask hints that make Magic draw nsdm/psdm/lvtn/npc/areaid.standardc as full-width
  bands like hs. laygo2's own GDS exporter is not used (see the toolchain notes); Magic writes the GDS.
- `layout/arrays.py`: test layouts in gdstk: the cell between two hs tap cells, and an abutment array
  (the cell beside itself normal and mirrored, beside hs inv_1/and2_1/a22oi_1/dfxtp_1 and taps, in three
  rows R0/MX/R0 sharing both rails). hs cells are read from the platform GDS at build time, never copied.

Extraction (`checks/magic.py`) writes the netlists in a canonical order (ext2spice's capacitor order
changes from run to run) and gives every FET the kit's length-of-diffusion parameters
(`rules.fet_lod`, sa = sb = 0.265, sd = 0.28 um, which Magic does not extract); our cells and the hs
neighbours are extracted and simulated alike.

## Checks
- Magic DRC, style drc(full), and the kit's KLayout deck (feol, beol, offgrid) on both test layouts: 0.
- netgen LVS of the Magic extraction against the hand CDL, verdict parsed from netgen's JSON.
- ngspice on the extracted netlist with parasitic C at tt (25 C, 1.8 V) and ss (100 C, 1.6 V), every input
  vector over several clock cycles, compared with the Verilog model run in Icarus.
- OpenROAD: the LEF placed between hs cells with taps, `detailed_placement` and `check_placement`.
- CD benches on the extracted netlist at tt and ss (`sim/cdbench.py`): C-Q and D-Q delay, the contention
  glitch on nx and X against a bound derived from the extracted Vt of nfet_01v8_lvt, and the window: the
  timing block's window must be at least 1.3 x the narrowest window that still evaluates correctly.
- The minimum pre-discharge pulse (CLK high time) of every CD cell at tt and ss (`sim/predischarge.py`, in
  the bench step, stated in the datasheet): the smallest w on a 5 ps grid at which every ordered pair of
  input vectors, run in one transient per w, evaluates as after a 2 ns pulse (C-Q within 5 %, X held high,
  clkd and X recovered when CLK falls); re-simulated for cd_and2_1 by a bench of its own in the tests.
- The library array: every cell beside every other (and hs cells, taps, both orientations), DRC 0.
- Timing-block cells get a CLK->CLKD transient test against the delay range their data states; one that
  states balanced edges (cd_tbb_1) is simulated at its smallest and largest load and slew by a bench of its
  own (`checks/tb_balance.py`, tests/test_tb_balanced.py): rise and fall within 10 % of each other.
- Domino cells (`sim/domino.py`): dual-rail encoding and monotonicity on every vector, 10 us hold at ss
  100 C (a copy of dr_xor2_1 without keepers must fail it), and the chain dr_xor2/dr_and2 -> cd_ao21 ->
  cd_g4 on extracted netlists beside a static hs path.
- Damaged copies made in `build/` by the tests must be caught by the right check: a spacing cut
  (Magic, KLayout), a removed contact, swapped pins and a cut inner node (netgen LVS), G/P swapped on
  cd_ao21 (simulation against Verilog), a LEF pin moved (`checks/lef_layout.py`), a Liberty delay halved
  (`checks/arc_resim.py`: one arc per cell re-simulated on the extracted netlist, 10 %), the TB cut to
  one stage (window sweep). `checks/kit_xor.py`: no cell equals a kit hs cell of the same width.
- pytest ends with a table of stage times (build steps summed over cells, wall time per test file): a log,
  never an assertion. Tests count (samples, vectors, errors), never seconds; every random source has a
  fixed seed (Icarus `$random(seed)`, OR_SEED, the router, the energy benches).
- Every external tool runs through `steadydelaycells/proc.py`: a guard per kind of call (one table, each
  at least 10x the time measured on 2 cores) only catches a hung tool, and says "hung: ..." when it fires;
  each call's wall time goes to `build/tool_times.log`. One run folder per ngspice run.

## Packages
Python packages are pinned in `pyproject.toml`. laygo2 0.6.9 declares no dependencies; numpy, PyYAML and
matplotlib are listed beside it.
