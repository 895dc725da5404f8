* cd_tbl_1: long-window timing block of the CD cells as a stand-alone cell, hand-written schematic.
* CLKD = CLK delayed by four minimum inverters: the window of CD cells with a stacked pull-down,
* whose internal stack nodes must discharge before nx can be held low.
.subckt cd_tbl_1 CLK VGND VNB VPB VPWR CLKD
XT1P tb1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XT1N tb1 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XT2P tb2 tb1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XT2N tb2 tb1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XT3P tb3 tb2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XT3N tb3 tb2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XT4P CLKD tb3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XT4N CLKD tb3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends cd_tbl_1
