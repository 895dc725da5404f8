"""laygo2 placement script of cd_g4_2: the stick plan. Device sizes come from the hand CDL.
Drive 2: output inverter, M2/P1, MD and the G10-P2-P3 path doubled; see the CDL.

Plan tokens: see cells/cd_buf/cd_buf_1.py.
"""
from steadydelaycells.catalog import Cell

CELL = Cell(
    name="cd_g4_2", inputs=("G3", "P3", "G2", "P2", "G10"), function="G3 | (P3 & G2) | (P3 & P2 & G10)",
    neighbour="sky130_fd_sc_hs__a221o_2",
    # stacked pull-down: the long timing block (cd_tbl_1's devices, second pair mirrored so clkd ends beside the NOR).
    # TB | gap (three slots; one fails DRC) | NOR | ('VGND - VGND': the wider M2 diffusion runs 0.25 beyond its gate, poly.7) MD x2 | pull-down
    # G3, G2, P3 x2 (sharing VGND), G10-P2 x2 (the G10 gates side by side on their shared nx) | gap (three
    # slots; one fails DRC) | out inv x2
    # ('-' between the X: a gate-free column for the X pin). M2-P1 x2 sit over MD, G3 and G2; the p row over the
    # rest of the pull-down stays empty (its n gate pads alternate rows, its li1/met1 carry the inputs). The
    # pull-down has two ends of odd degree (VGND, na), so the output inverter takes its own diffusion.
    plan_n="tb1 CLK VGND tb1 tb2 . . . tb3 tb2 VGND tb3 clkd   . . .   VGND nx ny clkd VGND - VGND CLK nx CLK VGND G3 nx G2 na P3 VGND P3 na P2 nb G10 nx G10 nb2 P2 na . . . VGND nx X - X nx VGND",
    plan_p="tb1 CLK VPWR tb1 tb2 . . . tb3 tb2 VPWR tb3 clkd   . . .   ny nx ym clkd VPWR - VPWR CLK xm ny nx ny xm2 CLK VPWR . . . . . . . . . . . . . . . VPWR nx X - X nx VPWR",
)

if __name__ == "__main__":
    from steadydelaycells.flow import main
    main(["build", CELL.name])
