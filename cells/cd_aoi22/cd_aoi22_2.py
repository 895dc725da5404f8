"""laygo2 placement script of cd_aoi22_2: the stick plan. Device sizes come from the hand CDL.
Drive 2: output inverter and pull-up M2/P1 doubled (two fingers each); see the CDL.

Plan tokens: see cells/cd_buf/cd_buf_1.py.
"""
from steadydelaycells.catalog import Cell

CELL = Cell(
    name="cd_aoi22_2", inputs=("A1", "A2", "B1", "B2"), function="(A1 & A2) | (B1 & B2)",
    neighbour="sky130_fd_sc_hs__a22o_2",
    # stacked pull-down: the long timing block (cd_tbl_1's devices, second pair mirrored so clkd ends beside the NOR).
    # TB | gap | NOR | M2-P1 x2 over MD and the pull-down (A1, B1 next to nx) | out inv x2 ('-' between the X: a gate-free
    # column for the X pin). clkd runs only TB -> NOR and ny only NOR -> P1, so every pin keeps a met1-free landing pad;
    # each 'VPWR - VPWR' keeps a wider diffusion 0.25 beyond its gate where a narrower one begins (poly.7).
    plan_n="tb1 CLK VGND tb1 tb2 . . . tb3 tb2 VGND tb3 clkd   . . .   VGND nx ny clkd VGND - VGND CLK nx A1 na A2 VGND B2 nb B1 nx . . . VGND nx X - X nx VGND",
    plan_p="tb1 CLK VPWR tb1 tb2 . . . tb3 tb2 VPWR tb3 clkd   . . .   ny nx ym clkd VPWR - VPWR CLK xm ny nx ny xm2 - xm2 CLK VPWR - VPWR - VPWR nx X - X nx VPWR",
)

if __name__ == "__main__":
    from steadydelaycells.flow import main
    main(["build", CELL.name])
