* cd_and3_2: constant-delay AND3 (Chuang, Li, Sachdev), hand-written schematic.
* X = A & B & C while CLK is low (evaluation), X = 1 while CLK is high (pre-discharge of nx).
* Internal nodes: nx = the paper's X (dynamic node), ny = the paper's Y (self-reset),
* tb1..tb3/clkd = timing block inverter chain (long window: the stacked pull-down),
* xm, xm2, ym, na, nb, na2, nb2 = series-stack nodes.
* Drive 2: the whole logic block of the _1 cell is doubled: the output inverter, the nx pull-up (M2, P1;
* the second P1 on its own stack node xm2), the pre-discharge MD and the A-B-C pull-down (a second
* stack na2/nb2 in parallel, the two stacks sharing nx and VGND). The timing block and the self-reset
* NOR are as the _1 cell. Doubling only the pull-up against one A-B-C stack broke the ss nx glitch
* bound, and only the output inverter made the cell slower than cd_and3_1 at 4x its input load.
.subckt cd_and3_2 A B C CLK VGND VNB VPB VPWR X
* timing block (long, as cd_tbl_1): CLK -> tb1 -> tb2 -> tb3 -> clkd; the window is open while
* clkd is still high after CLK falls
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
* logic block: clock pull-up M2, P1 (gate ny), pre-discharge MD, pull-down network; two of each
XM2A xm CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
XM2B xm2 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
XP1A nx ny xm VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
XP1B nx ny xm2 VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
XMDA nx CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMDB nx CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNA nx A na VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XNB na B nb VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XNC nb C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XNA2 nx A na2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XNB2 na2 B nb2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XNC2 nb2 C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
* output inverter, doubled for drive 2 (two fingers each side)
XOP1 X nx VPWR VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
XOP2 X nx VPWR VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
XON1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XON2 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
.ends cd_and3_2
