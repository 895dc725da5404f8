* dr_ao21_1: footed dual-rail domino AND-OR 21, hand-written schematic. Pins as sky130_fd_sc_hs__a21o.
* Encoding: return to zero. CLK low (precharge): dt, df high, Y_T = Y_F = 0 (the spacer).
* CLK high (evaluation): inputs go from the spacer to a valid code, exactly one output rail rises:
* Y_T = (A1 & A2) | B1, Y_F = ~Y_T = (~A1 | ~A2) & ~B1 = (~A1 & ~B1) | (~A2 & ~B1); nothing falls until
* CLK falls.
* Internal nodes: dt/df = dynamic nodes of the T/F rails, n1..n3 = stack nodes, f1..f4 = foot nodes.
* Pull-downs: dt -A2_T- n1 -A1_T- f1 || dt -B1_T- f2;  df -A1_F- n2 -B1_F- f3 || df -A2_F- n3 -B1_F- f4.
* Every stack on its own clocked foot, B1_F in both F stacks: each internal node is one diffusion
* between two gates, so the cell needs no wiring inside its pull-downs.
.subckt dr_ao21_1 A1_T A1_F A2_T A2_F B1_T B1_F CLK VGND VNB VPB VPWR Y_T Y_F
XF1 f1 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XF2 f2 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XF3 f3 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XF4 f4 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XTA2 dt A2_T n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XTA1 n1 A1_T f1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XTB1 dt B1_T f2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XFA1 df A1_F n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XFB1A n2 B1_F f3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XFA2 df A2_F n3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XFB1B n3 B1_F f4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
* T rail: precharge, keeper (gate on the output), output inverter (pMOS as two 0.42 fingers: every pMOS
* of the cell is 0.42 wide, so the p row is one diffusion strip without width steps)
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
.ends dr_ao21_1
