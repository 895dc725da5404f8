* cd_aoi22_2: constant-delay AB + CD (the paper's AOI22 expression) (Chuang, Li, Sachdev), hand-written schematic.
* The paper's Y = AB + CD (its "AOI22"): the pull-down network A1-A2 || B1-B2 pulls the dynamic
* node nx low, and X = NOT(nx), so while CLK is low (evaluation) X = (A1 & A2) | (B1 & B2):
* this cell computes AND-OR (like hs a22o), not AND-OR-INVERT. X = 1 while CLK is high
* (pre-discharge of nx). Pins as sky130_fd_sc_hs__a22o.
* Internal nodes: nx = the paper's X (dynamic node), ny = the paper's Y (self-reset),
* tb1..tb3/clkd = timing block inverter chain (long window: the stacked pull-down),
* na/nb = series-stack nodes of the two pull-down branches, xm/xm2/ym = pull-up stack nodes.
* Drive 2: the output inverter and the nx pull-up (M2, P1) are doubled (two fingers each, the second
* P1 on its own stack node xm2); MD, the pull-down network, the timing block and the self-reset NOR
* are as the _1 cell. The fingers are 0.64 wide: at 0.82 the pull-up wins so much of the
* contention with the stacked pull-down that the nx glitch (ss) exceeds its bound.
.subckt cd_aoi22_2 A1 A2 B1 B2 CLK VGND VNB VPB VPWR X
* timing block (long, as cd_tbl_1): CLK -> tb1 -> tb2 -> tb3 -> clkd; the window is open while
* clkd is still high after CLK falls. The pull-down has series stacks, so the long window.
XT1P tb1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XT1N tb1 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XT2P tb2 tb1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XT2N tb2 tb1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XT3P tb3 tb2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XT3N tb3 tb2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XT4P clkd tb3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XT4N clkd tb3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* self-reset: ny = NOR(nx, clkd); ny high turns P1 off once the window closes with nx low
XY1P ym clkd VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XY2P ny nx ym VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XY1N ny clkd VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XY2N ny nx VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* logic block: clock pull-up M2, P1 (gate ny), two fingers each, pre-discharge MD, pull-down network
XM2A xm CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XM2B xm2 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP1A nx ny xm VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP1B nx ny xm2 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMD nx CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* pull-down: nx -A1- na -A2- VGND || nx -B1- nb -B2- VGND (stacks of two)
XNA1 nx A1 na VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XNA2 na A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XNB1 nx B1 nb VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XNB2 nb B2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
* output inverter, doubled (two fingers each side): drive 2
XOP1 X nx VPWR VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
XOP2 X nx VPWR VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
XON1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XON2 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
.ends cd_aoi22_2
