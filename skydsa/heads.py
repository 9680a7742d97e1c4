# ----------------------------------------------------------------------------
# heads.py  rppd head share of every resistor in a netlist
# ----------------------------------------------------------------------------
"""rppd is its sheet value plus two heads of 35 ohm um / w. The kit's corner and mismatch
sections move only the sheet, so a resistor whose heads are a large part of its value
tracks the corners less than silicon will. The sheet is taken at typical (260 ohm/sq)."""
import re
import sys
from pathlib import Path

from . import MeasureError

SHEET_OHM = 260.0
HEAD_OHM_UM = 35.0
WIDTH_OFFSET_UM = 0.006
KAPPA = 1.85
BEND_PS_UM = 0.18
LIMIT = 0.15
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not found:
        raise MeasureError(f"'{text}' is not a number")
    return float(found[1]) * SCALE.get(found[2], 1.0)


def resistors(path):
    """Every rppd instance of a netlist as (name, w_um, l_um, ohm, head share)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = re.split(r"[$;]", line, maxsplit=1)[0].split()
        if len(words) < 2 or not words[0].lower().startswith("x") or "rppd" not in (word.lower() for word in words[1:]):
            continue
        model = next(index for index, word in enumerate(words) if word.lower() == "rppd")
        params = {}
        for word in words[model + 1:]:
            key, sign, text = word.partition("=")
            if not sign:
                raise MeasureError(f"{path}:{number}: '{word}' is not a parameter")
            params[key.lower()] = value(text)
        if min(params.get("w", 0), params.get("l", 0)) <= 0:
            raise MeasureError(f"{path}:{number}: rppd {words[0]} needs a positive w and l")

        width, length = params["w"] * 1e6, params["l"] * 1e6
        bends = round(params.get("b", 0))
        width_eff = width + WIDTH_OFFSET_UM
        length_eff = (bends + 1) * length + (2 / KAPPA * width_eff + params.get("ps", BEND_PS_UM * 1e-6) * 1e6) * bends
        heads = 2 * HEAD_OHM_UM / width
        ohm = SHEET_OHM * length_eff / width_eff + heads
        found.append((words[0], width, length, ohm, heads / ohm))
    return found


def main(paths):
    failed = False
    for path in paths:
        for name, width, length, ohm, share in resistors(path):
            over = share > LIMIT
            failed |= over
            print(f"{Path(path).name:18s} {name:8s} w {width:6.3g} um  l {length:5.3g} um  {ohm:7.1f} ohm  heads {100 * share:4.1f} %{'  over' if over else ''}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as error:
        print(f"skydsa.heads: {error}", file=sys.stderr)
        sys.exit(2)
