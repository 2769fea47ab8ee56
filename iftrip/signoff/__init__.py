"""Sign-off gates of the block, each a strict wrapper around a tool of the kit's flow.

drc  -- the kit's KLayout DRC deck (default rules plus antenna; density not run)
lvs  -- the kit's KLayout LVS deck plus device-count and port-order checks
pex  -- Magic extraction with parasitic capacitances, loaded in ngspice
area -- area of the layout's top cell against a limit

Each module has a run/check function returning a dataclass with ``passed`` and the
figures, and a command line (``python -m iftrip.signoff.<name> ...``) that exits
non-zero on a miss. A gate that cannot run, or whose output it cannot read, fails.
"""
