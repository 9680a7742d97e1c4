# ----------------------------------------------------------------------------
# field.py  quasi-static field of a cross-section over lossy layers
# ----------------------------------------------------------------------------
"""Finite volumes on a graded rectangular grid, planar (per um of length) or axisymmetric
(a ring about x = 0). Each cell takes the complex permittivity e0 er - j sigma / omega of its
layer, conductors are cells held at 0 or 1 V, and the admittance of the 1 V conductor is
j omega times its charge. Side walls and the top are free (no normal field); the bottom is
free or held at 0 V."""
import math
import os
from dataclasses import dataclass

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import spsolve

from . import MeasureError

EPSILON0_F_UM = 8.8541878128e-18


@dataclass(frozen=True)
class Layer:
    name: str
    bottom: float
    top: float
    permittivity: float
    conductivity: float = 0.0      # S/m


@dataclass(frozen=True)
class Conductor:
    x0: float
    x1: float
    z0: float
    z1: float
    volts: float


# ----------------------------------------------------------------------------
# grid
# ----------------------------------------------------------------------------
def graded_lines(breaks, fine, growth=1.25, largest=20.0):
    """Grid lines through every break, finest next to each and growing towards the middle of each gap."""
    breaks = np.unique(np.round(np.asarray(breaks, float), 6))
    lines = [breaks[0]]
    for low, high in zip(breaks[:-1], breaks[1:]):
        gap = high - low
        sizes, size = [], min(fine, gap / 2)
        while sum(sizes) < gap / 2:
            sizes.append(min(size, largest))
            size *= growth
        sizes = np.array(sizes) * (gap / 2) / sum(sizes)
        half = np.cumsum(sizes)
        inner = np.concatenate([low + half[:-1], [low + gap / 2], high - half[:-1][::-1]])
        lines += list(inner) + [high]
    return np.unique(np.round(lines, 7))


# ----------------------------------------------------------------------------
# section
# ----------------------------------------------------------------------------
class Section:
    """A cross-section from x0 to x1 and from the bottom of the first layer to the top of the last."""

    def __init__(self, layers, conductors, span, grounded_bottom=False, axisymmetric=False,
                 fine=0.1, growth=1.25, largest=20.0):
        self.layers = sorted(layers, key=lambda layer: layer.bottom)
        for below, above in zip(self.layers[:-1], self.layers[1:]):
            if abs(below.top - above.bottom) > 1e-9:
                raise MeasureError(f"layers {below.name} and {above.name} do not meet")
        if not any(conductor.volts == 1.0 for conductor in conductors):
            raise MeasureError("no conductor at 1 V")
        self.conductors = list(conductors)
        self.axisymmetric = axisymmetric
        self.grounded_bottom = grounded_bottom
        x0, x1 = span
        if axisymmetric and x0 != 0.0:
            raise MeasureError("an axisymmetric section starts on its axis, x = 0")
        z0, z1 = self.layers[0].bottom, self.layers[-1].top
        xbreaks = [x0, x1] + [x for c in self.conductors for x in (c.x0, c.x1)]
        zbreaks = [z0, z1] + [layer.top for layer in self.layers] + [z for c in self.conductors for z in (c.z0, c.z1)]
        self.x = graded_lines([x for x in xbreaks if x0 <= x <= x1], fine, growth, largest)
        self.z = graded_lines([z for z in zbreaks if z0 <= z <= z1], fine, growth, largest)

        # cells
        xc, zc = (self.x[:-1] + self.x[1:]) / 2, (self.z[:-1] + self.z[1:]) / 2
        self.dx, self.dz = np.diff(self.x), np.diff(self.z)
        self.relative = np.empty((len(xc), len(zc)))
        self.conductivity = np.empty((len(xc), len(zc)))
        for layer in self.layers:
            inside = (zc > layer.bottom) & (zc < layer.top)
            self.relative[:, inside] = layer.permittivity
            self.conductivity[:, inside] = layer.conductivity
        self.volts = np.full((len(xc), len(zc)), np.nan)
        for conductor in self.conductors:
            across = (xc > conductor.x0) & (xc < conductor.x1)
            up = (zc > conductor.z0) & (zc < conductor.z1)
            if not across.any() or not up.any():
                raise MeasureError(f"conductor {conductor} holds no grid cell")
            self.volts[np.ix_(across, up)] = conductor.volts

    def admittance(self, hertz):
        """Admittance of the 1 V conductor to the 0 V ones, S per um of length or S for a ring."""
        omega = 2 * math.pi * hertz
        permittivity = EPSILON0_F_UM * self.relative - 1j * self.conductivity * 1e-6 / omega
        fixed = ~np.isnan(self.volts)
        nx, nz = self.volts.shape
        index = np.arange(nx * nz).reshape(nx, nz)

        # face areas and the half-cell resistances each side of a face
        if self.axisymmetric:
            across = 2 * math.pi * self.x[1:-1, None] * self.dz[None, :]
            up = (math.pi * (self.x[1:] ** 2 - self.x[:-1] ** 2))[:, None] * np.ones((1, nz - 1))
            bottom = math.pi * (self.x[1:] ** 2 - self.x[:-1] ** 2)
        else:
            across = np.ones((nx - 1, 1)) * self.dz[None, :]
            up = self.dx[:, None] * np.ones((1, nz - 1))
            bottom = self.dx.copy()
        half_x = np.where(fixed, 0.0, self.dx[:, None] / 2 / permittivity)
        half_z = np.where(fixed, 0.0, self.dz[None, :] / 2 / permittivity)

        both_x = fixed[:-1, :] & fixed[1:, :]
        k_x = np.where(both_x, 0.0, across / np.where(both_x, 1.0, half_x[:-1, :] + half_x[1:, :]))
        both_z = fixed[:, :-1] & fixed[:, 1:]
        k_z = np.where(both_z, 0.0, up / np.where(both_z, 1.0, half_z[:, :-1] + half_z[:, 1:]))

        rows = [index[:-1, :].ravel(), index[:, :-1].ravel()]
        cols = [index[1:, :].ravel(), index[:, 1:].ravel()]
        values = [k_x.ravel(), k_z.ravel()]
        diagonal = np.zeros(nx * nz, complex)
        for row, col, value in zip(rows, cols, values):
            np.add.at(diagonal, row, value)
            np.add.at(diagonal, col, value)
        if self.grounded_bottom:
            if fixed[:, 0].any():
                raise MeasureError("a conductor touches the grounded bottom")
            diagonal[index[:, 0]] += bottom / half_z[:, 0]
        row = np.concatenate(rows + cols + [np.arange(nx * nz)])
        col = np.concatenate(cols + rows + [np.arange(nx * nz)])
        value = np.concatenate([-v for v in values] * 2 + [diagonal])
        matrix = coo_matrix((value, (row, col)), shape=(nx * nz, nx * nz)).tocsr()

        # solve for the free cells
        potential = np.where(fixed, self.volts, 0.0).ravel().astype(complex)
        free = ~fixed.ravel()
        right = -matrix[free][:, ~free] @ potential[~free]
        potential[free] = spsolve(matrix[free][:, free].tocsc(), right)
        if not np.all(np.isfinite(potential)):
            raise MeasureError("the field solve gives no finite potential")
        signal = (self.volts == 1.0).ravel()
        charge = (matrix[signal] @ potential).sum()
        return 1j * omega * charge

    def capacitance(self, hertz=1e9):
        """Capacitance of a section without loss, F per um or F."""
        if np.any(self.conductivity):
            raise MeasureError("the section has lossy layers; take its admittance")
        return (self.admittance(hertz) / (2j * math.pi * hertz)).real
