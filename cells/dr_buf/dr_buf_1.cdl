* dr_buf_1: footed dual-rail domino buffer, hand-written schematic.
* Encoding: return to zero. CLK low (precharge): dt, df high, Y_T = Y_F = 0 (the spacer).
* CLK high (evaluation): one input rail rises, the same output rail rises: Y_T = A, Y_F = ~A.
* Internal nodes: dt/df = dynamic nodes of the T/F rails, fa/fb = the rails' foot nodes.
* Each rail has its own foot (fa, fb): a shorter stick than one shared foot.
.subckt dr_buf_1 A_T A_F CLK VGND VNB VPB VPWR Y_T Y_F
XFTA fa CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XFTB fb CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XTA dt A_T fa VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XFA df A_F fb VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
* T rail: precharge, keeper (gate on the output), output inverter; the output pMOS (0.82) sit in their own
* diffusion strip, apart from the 0.42 precharge and keeper pMOS (no width step in a p strip)
XPT dt CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XKT dt Y_T VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XOPT Y_T dt VPWR VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
XONT Y_T dt VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* F rail
XPF df CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XKF df Y_F VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XOPF Y_F df VPWR VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
XONF Y_F df VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends dr_buf_1
