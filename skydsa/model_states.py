# ----------------------------------------------------------------------------
# model_states.py  the cascade model's 64 states, read and written
# ----------------------------------------------------------------------------
"""The output is built in a temporary folder and renamed into place when complete, so a
failed run leaves no partial OUT/CORNER and keeps an earlier complete one."""
import math
import shutil
import tempfile
from pathlib import Path

import numpy as np

from . import MeasureError, sparams
from .names import CELLS, CORNER_FILE, TABLE, cell_file

TABLE_HZ = (10e9, 14e9, 18e9)


def read_corner(folder):
    """Temperature in kelvin and the leaf sources from a corner.txt."""
    path = Path(folder) / CELLS / CORNER_FILE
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


def read_cells(folder, order):
    """The frequency grid and each cell's S (state, frequency, 2, 2) from a corner's cells/ folder.

    order is the RF path as wiring.cascade() reads it.
    """
    cells_folder = Path(folder) / CELLS
    first, grid, cells = None, None, {}
    for name in (stage.name for stage in order):
        paths = [cells_folder / cell_file(name, state) for state in (0, 1)]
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
