# ----------------------------------------------------------------------------
# test_field.py  field solver against closed forms
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from skydsa import MeasureError
from skydsa.field import EPSILON0_F_UM, Conductor, Layer, Section, graded_lines

LIGHT = 299792458.0
FREE_SPACE_OHM = 376.730313668


# ----------------------------------------------------------------------------
# closed forms
# ----------------------------------------------------------------------------
def hammerstad_impedance(u):
    """Hammerstad and Jensen's microstrip impedance in air, ohm, 0.03 % for u up to 1000."""
    f = 6 + (2 * math.pi - 6) * math.exp(-(30.666 / u) ** 0.7528)
    return FREE_SPACE_OHM / (2 * math.pi) * math.log(f / u + math.sqrt(1 + 4 / u ** 2))


def hammerstad_permittivity(u, relative):
    """Hammerstad and Jensen's effective permittivity, 0.2 % for u from 0.01 to 100."""
    a = 1 + math.log((u ** 4 + (u / 52) ** 2) / (u ** 4 + 0.432)) / 49 + math.log(1 + (u / 18.1) ** 3) / 18.7
    b = 0.564 * ((relative - 0.9) / (relative + 3)) ** 0.053
    return (relative + 1) / 2 + (relative - 1) / 2 * (1 + 10 / u) ** (-a * b)


def microstrip_capacitance(u, thickness, relative):
    """Capacitance of a strip of width u h and thickness t h over a plane, F/um, Hammerstad and Jensen with their thickness widening."""
    widening = thickness / math.pi * math.log(1 + 4 * math.e / (thickness / math.tanh(math.sqrt(6.517 * u)) ** 2))
    in_air, in_dielectric = u + widening, u + (1 + 1 / math.cosh(math.sqrt(relative - 1))) / 2 * widening
    effective = hammerstad_permittivity(in_dielectric, relative) * (hammerstad_impedance(in_air) / hammerstad_impedance(in_dielectric)) ** 2
    return effective / (LIGHT * hammerstad_impedance(in_air)) * 1e-6


def kirchhoff_disc(radius, height):
    """A thin disc over a plane, half of Kirchhoff's two-disc capacitor at twice the height, F."""
    return EPSILON0_F_UM * (math.pi * radius ** 2 / height + 2 * radius * (math.log(8 * math.pi * radius / height) - 1))


def strip(u, thickness, relative):
    layers = [Layer("air", 0.0, 150.0, 1.0)]
    if relative != 1.0:
        layers = [Layer("oxide", 0.0, 1.0, relative), Layer("air", 1.0, 150.0, 1.0)]
    conductor = Conductor(-u / 2, u / 2, 1.0, 1.0 + thickness, 1.0)
    return Section(layers, [conductor], (-150.0, 150.0), grounded_bottom=True, fine=0.02, growth=1.2)


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------
def test_a_wide_plate_is_parallel_plate_and_fringe():
    capacitance = strip(20.0, 0.02, 1.0).capacitance()
    assert capacitance > 20 * EPSILON0_F_UM
    assert capacitance == pytest.approx(microstrip_capacitance(20.0, 0.02, 1.0), rel=0.01)


@pytest.mark.parametrize("u", [0.5, 1.0, 3.0])
def test_a_strip_on_oxide_in_air_matches_hammerstad(u):
    assert strip(u, 0.02, 4.1).capacitance() == pytest.approx(microstrip_capacitance(u, 0.02, 4.1), rel=0.02)


def test_oxide_over_a_lossy_layer_is_two_capacitors_and_a_conductance():
    oxide, silicon, width, hertz = 1.0, 3.0, 10.0, 14e9
    layers = [Layer("silicon", 0.0, silicon, 11.9, 2.0), Layer("oxide", silicon, silicon + oxide + 0.5, 4.1)]
    plate = Conductor(-width / 2, width / 2, silicon + oxide, silicon + oxide + 0.5, 1.0)
    found = Section(layers, [plate], (-width / 2, width / 2), grounded_bottom=True, fine=0.05).admittance(hertz)
    omega = 2 * math.pi * hertz
    series = 4.1 * EPSILON0_F_UM * width / oxide
    below = 2.0e-6 * width / silicon + 1j * omega * 11.9 * EPSILON0_F_UM * width / silicon
    expected = 1 / (1 / (1j * omega * series) + 1 / below)
    assert found.real == pytest.approx(expected.real, rel=1e-3)
    assert found.imag == pytest.approx(expected.imag, rel=1e-3)


def test_a_disc_over_a_plane_matches_kirchhoff():
    disc = Section([Layer("air", 0.0, 200.0, 1.0)], [Conductor(0.0, 20.0, 1.0, 1.005, 1.0)], (0.0, 200.0),
                   grounded_bottom=True, axisymmetric=True, fine=0.02, growth=1.2)
    assert disc.capacitance() == pytest.approx(kirchhoff_disc(20.0, 1.0), rel=0.015)


def test_a_wide_ring_is_a_strip_bent_round():
    layers = [Layer("oxide", 0.0, 1.0, 4.1), Layer("air", 1.0, 60.0, 1.0)]
    planar = Section(layers, [Conductor(-1.0, 1.0, 1.0, 1.1, 1.0)], (-60.0, 60.0), grounded_bottom=True, fine=0.05)
    ring = Section(layers, [Conductor(199.0, 201.0, 1.0, 1.1, 1.0)], (0.0, 260.0), grounded_bottom=True,
                   axisymmetric=True, fine=0.05)
    assert ring.capacitance() == pytest.approx(2 * math.pi * 200.0 * planar.capacitance(), rel=0.002)


def test_a_floating_bottom_carries_no_charge():
    layers = [Layer("oxide", 0.0, 2.0, 4.1)]
    alone = Section(layers, [Conductor(-1.0, 1.0, 1.0, 1.5, 1.0), Conductor(3.0, 4.0, 0.5, 1.5, 0.0)], (-10.0, 10.0))
    grounded = Section(layers, [Conductor(-1.0, 1.0, 1.0, 1.5, 1.0), Conductor(3.0, 4.0, 0.5, 1.5, 0.0)], (-10.0, 10.0),
                       grounded_bottom=True)
    assert 0 < alone.capacitance() < grounded.capacitance()


# ----------------------------------------------------------------------------
# refusals
# ----------------------------------------------------------------------------
def test_the_grid_holds_every_break():
    lines = graded_lines([0.0, 1.0, 11.0], 0.1)
    assert {0.0, 1.0, 11.0} <= set(np.round(lines, 9))
    assert np.all(np.diff(lines) > 0)
    assert 0.05 < np.diff(lines)[0] <= 0.1 + 1e-9


def test_layers_with_a_gap_fail():
    with pytest.raises(MeasureError, match="do not meet"):
        Section([Layer("a", 0.0, 1.0, 1.0), Layer("b", 1.5, 2.0, 1.0)], [Conductor(0.0, 1.0, 0.2, 0.5, 1.0)], (-2.0, 2.0))


def test_a_section_without_a_driven_conductor_fails():
    with pytest.raises(MeasureError, match="no conductor at 1 V"):
        Section([Layer("a", 0.0, 1.0, 1.0)], [Conductor(0.0, 1.0, 0.2, 0.5, 0.0)], (-2.0, 2.0))


def test_an_axisymmetric_section_off_its_axis_fails():
    with pytest.raises(MeasureError, match="axis"):
        Section([Layer("a", 0.0, 1.0, 1.0)], [Conductor(1.0, 2.0, 0.2, 0.5, 1.0)], (0.5, 4.0), axisymmetric=True)


def test_a_lossy_section_has_no_plain_capacitance():
    section = Section([Layer("a", 0.0, 1.0, 11.9, 2.0)], [Conductor(0.0, 1.0, 0.2, 0.5, 1.0)], (-2.0, 2.0), grounded_bottom=True)
    with pytest.raises(MeasureError, match="lossy"):
        section.capacitance()
