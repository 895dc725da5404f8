"""laygo2 placement script of dr_xor2_1: the stick plan. Device sizes come from the hand CDL.

Footed dual-rail domino XOR2 (family "dr"), the P = A ^ B of a carry-lookahead adder. Clocking (the
datasheet's): CLK low = precharge (Y_T = Y_F = 0, the spacer); CLK high = evaluation: inputs go from
the spacer to a valid code, exactly one output rail rises and holds until CLK falls. Each rail:
precharge pMOS, keeper pMOS (gate on the output), output inverter; four two-high stacks, each on its
own clocked foot. Clock 1 MHz or faster (evaluated states hold 10 us at ss 100 C,
off inputs up to 0.15 VDD). Plan tokens: see cells/cd_buf/cd_buf_1.py.
"""
from steadydelaycells.catalog import Cell

CELL = Cell(
    name="dr_xor2_1", family="dr", inputs=("A_T", "A_F", "B_T", "B_F"), function="A ^ B", output="Y_T",
    outputs=("Y_T", "Y_F"), functions=("(A_T & B_F) | (A_F & B_T)", "(A_T & B_T) | (A_F & B_F)"),
    neighbour="sky130_fd_sc_hs__xor2_1",
    # T block: out inv, foot, A_T-B_F, B_T-A_F, foot | F block: foot, A_T-B_T, B_F-A_F, foot, out inv.
    # The p devices sit beside, not above, the pull-down gates ('-' runs the diffusion on under a
    # p-only gate): every pull-down gate pad is then free to take row 7 or 9 and reach met1 past
    # the other inputs, which cross the whole cell, and past the met1 landing pad kept on each pin.
    plan_n="Y_T dt VGND - VGND CLK f1 - f1 A_T n1 B_F dt B_T n2 A_F f2 CLK VGND CLK f3 A_T n3 B_T df B_F n4 A_F f4 CLK VGND - VGND df Y_F . .",
    plan_p="Y_T dt VPWR Y_T dt CLK VPWR dt Y_T . . . . . . . . . . . . . . . . . . . VPWR CLK df Y_F VPWR df Y_F df VPWR",
)

if __name__ == "__main__":
    from steadydelaycells.flow import main
    main(["build", CELL.name])
