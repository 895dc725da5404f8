"""Layout generation: hs-row grids (grid.py), stick plans to devices (stick.py), routing (router.py),
cell assembly and export through laygo2 into Magic (cell.py, magic_export.py)."""
