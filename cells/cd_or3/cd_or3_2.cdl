* cd_or3_2: constant-delay OR3 (Chuang, Li, Sachdev), hand-written schematic.
* X = A | B | C while CLK is low (evaluation), X = 1 while CLK is high (pre-discharge of nx).
* Internal nodes: nx = the paper's X (dynamic node), ny = the paper's Y (self-reset),
* tb1/clkd = timing block inverter chain (short window: the parallel pull-down),
* xm, xm2, ym = series-stack nodes.
* Drive 2: the output inverter and the nx pull-up (M2, P1) are doubled (two fingers each, the second
* P1 on its own stack node xm2); MD, the pull-down network, the timing block and the self-reset NOR
* are as the _1 cell.
.subckt cd_or3_2 A B C CLK VGND VNB VPB VPWR X
* timing block (short, as cd_tbs_1): CLK -> tb1 -> clkd; the window is open while clkd is still
* high after CLK falls
XT1P tb1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XT1N tb1 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XT2P clkd tb1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XT2N clkd tb1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* self-reset: ny = NOR(nx, clkd); ny high turns P1 off once the window closes with nx low
XY1P ym clkd VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XY2P ny nx ym VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XY1N ny clkd VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XY2N ny nx VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* logic block: clock pull-up M2, P1 (gate ny), two fingers each, pre-discharge MD, pull-down network
XM2A xm CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
XM2B xm2 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
XP1A nx ny xm VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
XP1B nx ny xm2 VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
XMD nx CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNA nx A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XNB nx B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XNC nx C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
* output inverter, doubled for drive 2 (two fingers each side)
XOP1 X nx VPWR VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
XOP2 X nx VPWR VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
XON1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XON2 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
.ends cd_or3_2
