"""laygo2 placement script of dr_buf_1: the stick plan. Device sizes come from the hand CDL.

Footed dual-rail domino buffer (family "dr"). Clocking (the datasheet's): CLK low = precharge (both
dynamic nodes high, Y_T = Y_F = 0, the spacer); CLK high = evaluation: inputs go from the spacer to a
valid code (exactly one of A_T/A_F rises, never falls before CLK falls), exactly one output rail rises.
Each rail: precharge pMOS, keeper pMOS (gate on the output) and output inverter. Clock 1 MHz or faster:
the keeper holds an evaluated state for 10 us (10 periods at 1 MHz) at ss 100 C with off inputs at up
to 0.15 VDD (the low level the cells accept). Plan tokens: see cells/cd_buf/cd_buf_1.py.
"""
from steadydelaycells.catalog import Cell

CELL = Cell(
    name="dr_buf_1", family="dr", inputs=("A_T", "A_F"), function="A", output="Y_T",
    outputs=("Y_T", "Y_F"), functions=("A_T", "A_F"), neighbour="sky130_fd_sc_hs__buf_1",
    #        out inverters       gap     F PDN, feet, T PDN / precharge and keepers (0.42, own strip)
    plan_n="Y_T dt VGND df Y_F   . . . . .   df A_F fb CLK VGND CLK fa A_T dt . .",
    plan_p="Y_T dt VPWR df Y_F   . . . . .   df Y_F VPWR CLK dt Y_T VPWR CLK df . .",
)

if __name__ == "__main__":
    from steadydelaycells.flow import main
    main(["build", CELL.name])
