"""Characterisation to Liberty: our own NLDM characteriser (one ngspice process per cell and corner set).

- characterise.py  truth table, arcs, delay/transition/power tables, pin caps, leakage
- session.py       the interactive ngspice process and the raw-file reader
- libread.py       a small Liberty reader (header thresholds, single cells) for the kit's files
- hsval.py         validation on hs and2_1 / inv_1 against the kit's tt Liberty
The Liberty writer is steadydelaycells/views/liberty.py.
"""
