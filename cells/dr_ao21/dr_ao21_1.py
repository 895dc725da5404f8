"""laygo2 placement script of dr_ao21_1: the stick plan. Device sizes come from the hand CDL.

Footed dual-rail domino AND-OR 21 (family "dr"), Y = (A1 & A2) | B1 (pins as hs a21o). Clocking (the
datasheet's): CLK low = precharge (Y_T = Y_F = 0, the spacer); CLK high = evaluation: inputs go from
the spacer to a valid code, exactly one output rail rises and holds until CLK falls. Each rail:
precharge pMOS, keeper pMOS (gate on the output), output inverter; every pull-down stack on its own clocked nMOS foot. Clock 1 MHz or
faster (evaluated states hold 10 us at ss 100 C, off inputs up to 0.15 VDD). Plan tokens: see
cells/cd_buf/cd_buf_1.py.
"""
from steadydelaycells.catalog import Cell

CELL = Cell(
    name="dr_ao21_1", family="dr", inputs=("A1_T", "A1_F", "A2_T", "A2_F", "B1_T", "B1_F"),
    function="(A1 & A2) | B1", output="Y_T", outputs=("Y_T", "Y_F"),
    functions=("(A1_T & A2_T) | B1_T", "(A1_F | A2_F) & B1_F"), neighbour="sky130_fd_sc_hs__a21o_1",
    #        T block: out inv, foot, A1_T-A2_T, B1_T, foot | F block: foot, B1_F-A1_F, A2_F-B1_F, foot, out inv
    plan_n="Y_T dt VGND CLK f1 A1_T n1 A2_T dt B1_T f2 CLK VGND CLK f3 B1_F n2 A1_F df A2_F n3 B1_F f4 CLK VGND df Y_F",
    plan_p="Y_T dt VPWR CLK dt Y_T VPWR dt Y_T . . . . . . . . . Y_F df VPWR Y_F df CLK VPWR df Y_F",
)

if __name__ == "__main__":
    from steadydelaycells.flow import main
    main(["build", CELL.name])
