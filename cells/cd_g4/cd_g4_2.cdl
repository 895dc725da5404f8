* cd_g4_2: constant-delay 4-bit group generate G3:0 of the CLA (Chuang, Li, Sachdev), hand-written schematic.
* G3:0 = G3 + P3(G2 + P2(G1 + P1 G0)) (paper eq. 15). The innermost G1 + P1 G0 = G1:0 comes from a
* cd_ao21 (input G10 = G1:0), which leaves fan-in 2 and 3 terms:
*   X = G3 | (P3 & G2) | (P3 & P2 & G10)   (= G3 + P3 (G2 + P2 G10))
* while CLK is low (evaluation), X = 1 while CLK is high (pre-discharge of nx).
* Why these terms: the full expression as one pull-down would stack P3-P2-P1-G0 four deep; taking
* G1:0 from a cd_ao21 keeps the deepest stack at three (P3, P2, G10) and G1, P1, G0 out of this cell.
* The pull-down is factored, P3 shared by both product terms:
*   nx -G3- VGND  ||  nx -(G2 || G10 -P2-) na -P3- VGND      (deepest: nx-G10-nb-P2-na-P3-VGND = 3)
* G10 (the carry from the previous stage, the late input) sits next to nx.
* Internal nodes: nx = the paper's X (dynamic node), ny = the paper's Y (self-reset),
* tb1..tb3/clkd = timing block inverter chain (long window: the stacked pull-down),
* na/nb/nb2 = series-stack nodes of the pull-down, xm/xm2/ym = pull-up stack nodes.
* Drive 2: the output inverter, the nx pull-up (M2, P1; the second P1 on its own stack node xm2) and MD
* are doubled, and so is the deepest pull-down path: a second G10-P2 branch (node nb2) into na and a
* second P3. Every f = 1 path then pulls at least twice as hard as the _1's weakest (G10-P2-P3): G3
* alone, G2 with P3 x2, G10-P2 x2 with P3 x2; G3 and G2 stay single. The timing block and the self-reset
* NOR are as cd_g4_1. Doubling only the output inverter made the cell slower than cd_g4_1 at 4x load.
.subckt cd_g4_2 G3 P3 G2 P2 G10 CLK VGND VNB VPB VPWR X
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
* logic block: clock pull-up M2, P1 (gate ny), pre-discharge MD (two of each), pull-down network
XM2A xm CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
XM2B xm2 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
XP1A nx ny xm VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
XP1B nx ny xm2 VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
XMDA nx CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMDB nx CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNG3 nx G3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XNG2 nx G2 na VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XNG10 nx G10 nb VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XNP2 nb P2 na VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XNP3 na P3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
* the second G10-P2 branch and the second P3
XNG10B nx G10 nb2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XNP2B nb2 P2 na VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XNP3B na P3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
* output inverter, doubled (two fingers each side): drive 2
XOP1 X nx VPWR VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
XOP2 X nx VPWR VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
XON1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XON2 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
.ends cd_g4_2

