# ----------------------------------------------------------------------------
# names.py  the cascade model's file names and tone
# ----------------------------------------------------------------------------
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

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
