# ----------------------------------------------------------------------------
# names.py  cascade order and the model's file names
# ----------------------------------------------------------------------------
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# RF path from RFIN to RFOUT, with the bit that each cell carries
CASCADE = [("dsa_att4", 3), ("dsa_att1", 1), ("dsa_att16", 5), ("dsa_att2", 2), ("dsa_att8", 4), ("dsa_att05", 0)]

TONE_HZ = 14e9

# model bench, in each corner's folder
CELLS = "cells"
CORNER_FILE = "corner.txt"
WHOLE = "skydsa_ref"

# model command
RUN = ROOT / "build" / "signoff" / "skydsa" / "spec" / "model"
OUT = ROOT / "build" / "model"
TABLE = "table.txt"


def cell_file(name, state):
    """A cell's state as a Touchstone file name, state 0 the reference."""
    return f"{name}_{state}.s2p"
