# ----------------------------------------------------------------------------
# wrdata.py  reader for ngspice wrdata tables
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from . import MeasureError


def read_blocks(path):
    """Each analysis that wrdata appended, as (names, columns). Needs wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    blocks, names, rows = [], None, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if names is not None:
                blocks.append(_block(path, names, rows))
            names, rows = words, []
            continue
        if names is None or len(values) != len(names):
            raise MeasureError(f"{path}:{number}: {len(values)} values under {0 if names is None else len(names)} names")
        rows.append(values)
    if names is not None:
        blocks.append(_block(path, names, rows))
    if not blocks:
        raise MeasureError(f"{path}: no data")
    return blocks


def _block(path, names, rows):
    if not rows:
        raise MeasureError(f"{path}: a table under '{' '.join(names)}' has no rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a table under '{' '.join(names)}' holds nan or inf")
    return names, data


def complex_columns(names, data):
    """Scale and one complex vector per name, from the real and imaginary column pairs of an AC table."""
    if (len(names) - 1) % 2 or any(names[i] != names[i + 1] for i in range(1, len(names), 2)):
        raise MeasureError(f"not an AC table of complex vectors: {' '.join(names)}")
    vectors = {names[i]: data[:, i] + 1j * data[:, i + 1] for i in range(1, len(names), 2)}
    return data[:, 0], vectors


def real_columns(names, data):
    """Scale and one real vector per name, from a transient or noise table."""
    return data[:, 0], {name: data[:, i] for i, name in enumerate(names) if i}
