* cd_tbb_1: timing block with balanced edges (a phase step of the CD block's delay line), hand-written schematic.
* CLKD = CLK delayed by two inverters, each sized so that its pull-up and pull-down are equally strong
* (sized by ngspice at tt_025C_1v80 and ss_100C_1v60): CLK -> CLKD rise and fall delays match within 10 %
* for CLKD loads 2-30 fF and CLK slews 20-150 ps, so a clock pulse keeps its width along a chain of steps.
* Stage 1 (CLK -> tb1): pfet two fingers of 0.83, nfet one of 0.60.
* Stage 2 (tb1 -> CLKD): pfet four fingers of 0.83, nfet three of 0.45, so that CLKD's rise and fall slews
* (20-80 %) are close (tt 56/50 ps, ss 75/80 ps in a chain of steps, 18 fF between steps) and the next step
* sees nearly the same slew on both edges; with nfets of 0.55 the rise slew was 56/42 ps at tt and each
* step's rise delay 9 % above its fall in the chain.
.subckt cd_tbb_1 CLK VGND VNB VPB VPWR CLKD
XT1PA tb1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15
XT1PB tb1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15
XT1N tb1 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.60 l=0.15
XT2PA CLKD tb1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15
XT2PB CLKD tb1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15
XT2PC CLKD tb1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15
XT2PD CLKD tb1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15
XT2NA CLKD tb1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.15
XT2NB CLKD tb1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.15
XT2NC CLKD tb1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.15
.ends cd_tbb_1
