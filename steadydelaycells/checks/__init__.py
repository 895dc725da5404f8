"""Checks run on built cells: KLayout DRC, netgen LVS, OpenROAD placement (and abutment)."""
