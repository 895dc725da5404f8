* dr_and2_1: footed dual-rail domino AND2, hand-written schematic.
* Encoding: return to zero. CLK low (precharge): dt, df high, Y_T = Y_F = 0 (the spacer).
* CLK high (evaluation): inputs go from the spacer to a valid code (one rail of A and one of B rise),
* exactly one output rail rises: Y_T = A & B, Y_F = ~(A & B); nothing falls until CLK falls.
* Internal nodes: dt/df = dynamic nodes of the T/F rails, m = stack node, ft/f1/f2 = foot nodes.
* Pull-downs: dt -A_T- m -B_T- ft (A_T & B_T); df -A_F- f1 || df -B_F- f2 (A_F | B_F). Every stack on its
* own clocked foot (ft, f1, f2 -CLK- VGND): each internal node is one diffusion between two gates, so the
* cell needs no wiring inside its pull-downs.
.subckt dr_and2_1 A_T A_F B_T B_F CLK VGND VNB VPB VPWR Y_T Y_F
XFTT ft CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XFTF1 f1 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XFTF2 f2 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XTA dt A_T m VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XTB m B_T ft VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XFA df A_F f1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XFB df B_F f2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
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
.ends dr_and2_1
