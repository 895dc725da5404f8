"""steadydelaycells: constant-delay (CD) and domino standard cells for SKY130 beside sky130_fd_sc_hs."""
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
BUILD = REPO / "build"
CELLS_DIR = REPO / "cells"
# Every committed view and report is regenerated here, at the same path below VIEWS as in the tree
# (build/views/cells/cd_and2/cd_and2_1.lef for cells/cd_and2/cd_and2_1.lef): the build never writes the
# committed tree; `make views` copies these over it and the tests compare them byte for byte.
VIEWS = BUILD / "views"


def built_view(committed: Path) -> Path:
    """The build's copy of a committed view (a path inside the repository)."""
    return VIEWS / Path(committed).resolve().relative_to(REPO)
