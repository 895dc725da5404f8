"""steadydelaycells: constant-delay (CD) and domino standard cells for SKY130 beside sky130_fd_sc_hs."""
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
BUILD = REPO / "build"
CELLS_DIR = REPO / "cells"
