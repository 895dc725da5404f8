"""laygo2 placement script of cd_and3_2: the stick plan. Device sizes come from the hand CDL.
Drive 2: the logic block doubled (output inverter, M2/P1, MD, a second A-B-C stack); see the CDL.

Plan tokens: see cells/cd_buf/cd_buf_1.py.
"""
from steadydelaycells.catalog import Cell

CELL = Cell(
    name="cd_and3_2", inputs=("A", "B", "C"), function="A & B & C", neighbour="sky130_fd_sc_hs__and3_2",
    # stacked pull-down: the long timing block (cd_tbl_1's devices, second pair mirrored so clkd ends beside the NOR).
    # TB | gap | NOR | ('VGND - VGND': the wider M2 diffusion runs 0.25 beyond its gate, poly.7) MD x2 | the two
    # A-B-C stacks mirrored about their shared nx (A next to nx, the two A gates side by side), VGND at both ends |
    # out inv x2 ('-' between the X: a gate-free column for the X pin). M2-P1 x2 sit over MD and the first stack,
    # the CLK gates all on the TB side; the p row over the second stack stays empty (its n gate pads alternate rows,
    # and its li1/met1 carry A, B and C between the stacks). clkd runs only TB -> NOR and ny only NOR -> P1.
    plan_n="tb1 CLK VGND tb1 tb2 . . . tb3 tb2 VGND tb3 clkd   . . . . .   VGND nx ny clkd VGND - VGND CLK nx CLK VGND C nb B na A nx A na2 B nb2 C VGND nx X - X nx VGND",
    plan_p="tb1 CLK VPWR tb1 tb2 . . . tb3 tb2 VPWR tb3 clkd   . . . . .   ny nx ym clkd VPWR - VPWR CLK xm ny nx ny xm2 CLK VPWR . . . . . . . VPWR nx X - X nx VPWR",
)

if __name__ == "__main__":
    from steadydelaycells.flow import main
    main(["build", CELL.name])
