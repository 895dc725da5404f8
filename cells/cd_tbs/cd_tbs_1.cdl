* cd_tbs_1: short-window timing block of the CD cells as a stand-alone cell, hand-written schematic.
* CLKD = CLK delayed by two minimum inverters: the window of CD cells with a parallel pull-down.
.subckt cd_tbs_1 CLK VGND VNB VPB VPWR CLKD
XT1P tb1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XT1N tb1 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XT2P CLKD tb1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XT2N CLKD tb1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends cd_tbs_1
