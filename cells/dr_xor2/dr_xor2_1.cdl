* dr_xor2_1: footed dual-rail domino XOR2, hand-written schematic.
* Encoding: return to zero. CLK low (precharge): dt, df high, Y_T = Y_F = 0 (the spacer).
* CLK high (evaluation): inputs go from the spacer to a valid code (exactly one rail of A and of B
* rises), exactly one output rail rises: Y_T = A ^ B, Y_F = ~(A ^ B); nothing falls until CLK falls.
* Internal nodes: dt/df = dynamic nodes of the T/F rails, n1..n4 = stack nodes, f1..f4 = foot nodes.
* Pull-downs: dt -B_F- n1 -A_T- f1, dt -B_T- n2 -A_F- f2 (A_T&B_F | A_F&B_T);
*             df -B_T- n3 -A_T- f3, df -B_F- n4 -A_F- f4 (A_T&B_T | A_F&B_F);
* every stack on its own clocked foot (f1..f4 -CLK- VGND). No stack node is shared between stacks: each
* internal node is one diffusion between two gates (f1 runs on under a pMOS gate and is strapped in li1).
.subckt dr_xor2_1 A_T A_F B_T B_F CLK VGND VNB VPB VPWR Y_T Y_F
XF1 f1 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XF2 f2 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XF3 f3 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XF4 f4 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XT1A n1 A_T f1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XT1B dt B_F n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XT2A n2 A_F f2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XT2B dt B_T n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XF3A n3 A_T f3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XF3B df B_T n3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XF4A n4 A_F f4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XF4B df B_F n4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
* T rail: precharge, keeper (gate on the output), output inverter (pMOS as two 0.42 fingers: every pMOS
* of the cell is 0.42 wide, so no p diffusion strip has width steps)
XPT dt CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XKT dt Y_T VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XOPT1 Y_T dt VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XOPT2 Y_T dt VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XONT Y_T dt VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* F rail
XPF df CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XKF df Y_F VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XOPF1 Y_F df VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XOPF2 Y_F df VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XONF Y_F df VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends dr_xor2_1
