# ----------------------------------------------------------------------------
# model_states.py  the cascade model's 64 states from a run
# ----------------------------------------------------------------------------
"""Run as `python3 -m skydsa.model --corner slow_hot [--run RUN] [--out OUT]`.

The output is built in a temporary folder and renamed into place when complete, so a
failed run leaves no partial OUT/CORNER and keeps an earlier complete one.
"""
import argparse
import math
import re
import shutil
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import CODES, MeasureError, model, model_bench, sparams

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "skydsa" / "spec" / "model"
OUT = ROOT / "build" / "model"
TABLE = "table.txt"
TABLE_HZ = (10e9, 14e9, 18e9)
TONE_HZ = model_bench.TONE_HZ


def read_corner(folder):
    """Temperature in kelvin and the leaf sources from a corner.txt."""
    path = Path(folder) / model_bench.CELLS / model_bench.CORNER_FILE
    if not path.is_file():
        raise MeasureError(f"{path}: no such file, so the corner's temperature is unknown; run the model bench again")
    entries = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        key, sep, value = line.partition(" = ")
        if not sep or not value.strip():
            raise MeasureError(f"{path}:{number}: not a 'key = value' line: {line!r}")
        entries[key.strip()] = value.strip()
    try:
        kelvin = float(entries["kelvin"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: no readable 'kelvin = ' line") from error
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise MeasureError(f"{path}: temperature {kelvin} K is not a temperature")
    sources = {key[5:]: value for key, value in entries.items() if key.startswith("leaf ")}
    return kelvin, sources


def read_cells(folder):
    """The frequency grid and each cell's S (state, frequency, 2, 2) from a corner's cells/ folder."""
    cells_folder = Path(folder) / model_bench.CELLS
    first, grid, cells = None, None, {}
    for name, _ in model.CASCADE:
        paths = [cells_folder / model_bench.cell_file(name, state) for state in (0, 1)]
        networks = sparams.read_touchstone(paths)
        for path, network in zip(paths, networks):
            if grid is None:
                first, grid = path, network.f
            elif not np.array_equal(network.f, grid):
                raise MeasureError(f"{path}: frequency grid differs from that of {first}")
        cells[name] = np.stack([network.s for network in networks])
    return grid, cells


def grid_index(grid, hertz):
    """Index of a frequency that the grid holds; a frequency between points is an error, not the nearest."""
    index = int(np.argmin(np.abs(grid - hertz)))
    if abs(grid[index] - hertz) > 1e-6 * hertz:
        raise MeasureError(f"the cells' frequency grid has no point at {hertz / 1e9:g} GHz")
    return index


def fixed(value, places):
    """A number to fixed places, without the sign of a rounded-off zero."""
    return f"{round(float(value), places) + 0.0:.{places}f}"


def table_text(grid, s, title):
    """Aligned columns, a row a code, of attenuation and phase against code 0 and worst return loss."""
    columns = [grid_index(grid, hertz) for hertz in TABLE_HZ]
    attenuation = sparams.relative_attenuation_db(s)
    phase = sparams.phase_error_deg(s)
    return_loss = np.min(sparams.return_loss_db(s), axis=-1)
    names = ["code"] + [f"{label}{hertz / 1e9:g}_{unit}" for hertz in TABLE_HZ
                        for label, unit in (("att", "db"), ("phase", "deg"), ("rl", "db"))]
    rows = [[f"{code}"] + [fixed(value, places) for index in columns for value, places in
                           ((attenuation[code, index], 4), (phase[code, index], 3), (return_loss[code, index], 3))]
            for code in range(len(s))]
    widths = [max(len(row[column]) for row in [names] + rows) for column in range(len(names))]
    lines = [f"# {line}" for line in title] + ["  ".join(text.rjust(width) for text, width in zip(row, widths)) for row in [names] + rows]
    return "\n".join(lines) + "\n"


def write_states(folder, grid, s, title):
    """The 64 Touchstone files and the table into folder."""
    sparams.write_touchstone([sparams.network(grid, s[code], f"code{code:02d}") for code in range(len(s))], folder)
    (Path(folder) / TABLE).write_text(table_text(grid, s, title))


def publish(out, corner, build):
    """Call build(folder) on a temporary folder beside out/corner, then rename it to out/corner.

    An earlier out/corner is replaced only once the new one is complete, and kept if anything fails.
    """
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    target = out / corner
    building = Path(tempfile.mkdtemp(prefix=f".{corner}.building.", dir=out))
    old = None
    try:
        building.chmod(0o755)
        build(building)
        if target.exists():
            old = Path(tempfile.mkdtemp(prefix=f".{corner}.old.", dir=out))
            old.rmdir()
            target.rename(old)
        try:
            building.rename(target)
        except OSError:
            if old is not None:
                old.rename(target)
                old = None
            raise
    finally:
        shutil.rmtree(building, ignore_errors=True)
        if old is not None:
            shutil.rmtree(old, ignore_errors=True)
    return target


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m skydsa.model",
                                     description="Cascade a run's cells into the 64 states of one corner.")
    parser.add_argument("--corner", required=True, help="corner folder of the run, e.g. slow_hot")
    parser.add_argument("--run", type=Path, default=RUN, help=f"the model bench's folder of corners (default {RUN.relative_to(ROOT)})")
    parser.add_argument("--out", type=Path, default=OUT, help=f"where OUT/CORNER is written (default {OUT.relative_to(ROOT)})")
    return parser.parse_args(argv)


def run(corner, run_folder, out):
    if not re.fullmatch(r"[A-Za-z0-9_][A-Za-z0-9_.-]*", corner):
        raise MeasureError(f"{corner!r} is not a corner's name")
    if not Path(run_folder).is_dir():
        raise MeasureError(f"{run_folder}: no such run folder; run the model bench first")
    folder = Path(run_folder) / corner
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such corner folder in the run")
    kelvin, sources = read_corner(folder)
    grid, cells = read_cells(folder)
    s = model.states(cells)
    if len(s) != CODES or not np.all(np.isfinite(s)):
        raise MeasureError(f"the cascade of {folder / model_bench.CELLS} gives no finite S of {CODES} codes")
    figures = model.figures(s, kelvin)
    tone = grid_index(grid, TONE_HZ)
    figures["il_ref_model_db"] = float(-20 * np.log10(abs(s[0, tone, 1, 0])))
    title = [f"cascade model of {CODES} codes at {corner}, {kelvin:g} K, from {folder / model_bench.CELLS}",
             "leaves: " + (", ".join(f"{name} {source}" for name, source in sources.items()) or "not recorded"),
             "att: attenuation against code 0 (dB); phase: insertion phase against code 0 (deg); "
             "rl: return loss of the worse port (dB)"]
    target = publish(out, corner, lambda building: write_states(building, grid, s, title))
    print(f"cascade model at {corner} ({kelvin:g} K) from {folder / model_bench.CELLS}: "
          f"{CODES} states and {TABLE} in {target}")
    print("figures of the cascade model, not of the whole circuit:")
    for name, value in figures.items():
        print(f"  {name} = {value:.6g}")
    return target


def main(argv=None):
    options = arguments(argv)
    try:
        run(options.corner, options.run, options.out)
    except (MeasureError, OSError) as error:
        print(f"skydsa.model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
