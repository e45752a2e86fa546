import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import gradient as bench  # noqa: E402
from dacmeas import MeasurementError, gradients, places  # noqa: E402

DRAWN = ROOT / "layout" / "cell_array_places.txt"
UNIT = 8e-6


def corners():
    return np.array([[-places.HALF_WIDTH, -places.HALF_HEIGHT], [places.HALF_WIDTH, places.HALF_HEIGHT],
                     [0.0, 0.0], [places.HALF_WIDTH, -places.HALF_HEIGHT]])


def test_gradient_sizes():
    points = corners()
    assert np.allclose(gradients.linear_x(points), [-0.005, 0.005, 0, 0.005])
    assert np.allclose(gradients.linear_y(points), [-0.005, 0.005, 0, -0.005])
    assert np.allclose(gradients.bowl(points), [0.01, 0.01, 0, 0.01])


def test_cell_sums_its_units():
    units = places.units(places.read(DRAWN))
    currents = gradients.cell_currents(8 * UNIT, UNIT, units, gradients.linear_x)
    # msb0 at b 4: eight units about x = 87.2 um
    assert currents[0] == pytest.approx(8 * UNIT * (1 + 0.01 * 87.2 / 414))
    # lsb cell 0's unit at x = -1.715 um
    assert currents[31] == pytest.approx(UNIT * (1 - 0.01 * 1.715 / 414))
    flat = gradients.cell_currents(8 * UNIT, UNIT, units, lambda points: np.zeros(len(points)))
    assert np.allclose(flat, [8 * UNIT] * 31 + [UNIT] * 7)


def test_static_levels_follow_the_decoder():
    currents = np.arange(1.0, 39.0)
    levels = gradients.static_levels(currents)
    assert levels[0] == 0
    assert levels[7] == sum(currents[31:38])
    assert levels[8] == currents[0]
    assert levels[8 * 5 + 3] == sum(currents[:5]) + sum(currents[31:34])
    assert levels[255] == sum(currents)


def test_ideal_cells_have_no_inl():
    assert gradients.static_inl([8 * UNIT] * 31 + [UNIT] * 7) == pytest.approx(0, abs=1e-9)


def test_inl_of_one_heavy_cell():
    # msb0 one lsb heavy: codes 8 to 255 sit 1 lsb high against a line that takes 1/255 a code
    currents = np.array([9 * UNIT] + [8 * UNIT] * 30 + [UNIT] * 7)
    step = 256 * UNIT / 255
    expected = (9 * UNIT) / step - 8
    assert gradients.static_inl(currents) == pytest.approx(expected)


def test_drawn_order_cancels_linear_gradients():
    drawn = places.read(DRAWN)
    for name in ("x", "y"):
        inl = {order: gradients.static_inl(gradients.cell_currents(
            8 * UNIT, UNIT, places.units(reorder(drawn)), gradients.GRADIENTS[name]))
            for order, reorder in places.ORDERS.items()}
        assert inl["drawn"] < inl["row_by_row"]


def test_wrong_cell_counts():
    with pytest.raises(MeasurementError, match="cell currents"):
        gradients.static_levels(np.ones(37))
    units = places.units(places.read(DRAWN))
    with pytest.raises(MeasurementError, match="cells"):
        gradients.cell_currents(8 * UNIT, UNIT, units[:-1], gradients.bowl)
    with pytest.raises(MeasurementError, match="eight units"):
        gradients.cell_currents(8 * UNIT, UNIT, [units[0][:4]] + units[1:], gradients.bowl)


def test_harmonic_bins():
    assert bench.harmonic_bin(2) == 1926
    assert bench.harmonic_bin(3) == 4096 - 2889
    assert bench.harmonic_bin(2, samples=128, cycles=15) == 30


def test_tone_figures_of_a_held_tone():
    # a tone with a second harmonic of -40 dBc, each sample held for its period
    period, samples, cycles = 5e-9, 4096, 963
    index = np.arange(-8, samples + 4)
    phase = 2 * np.pi * cycles * index / samples
    held = np.repeat(np.sin(phase) + 0.01 * np.sin(2 * phase + 0.3), 64)
    time = np.arange(held.size) * period / 64
    figures = bench.tone_figures(time, held, 8 * period)
    droop = 20 * np.log10(np.sinc(2 * cycles / samples) / np.sinc(cycles / samples))
    assert figures["hd2_dbc"] == pytest.approx(-40 + droop, abs=0.01)
    assert figures["sfdr_dbc"] == pytest.approx(40 - droop, abs=0.01)
    assert figures["spur_bin"] == 1926
    assert figures["hd3_dbc"] < -200


def test_static_hd2_of_a_bowed_transfer():
    # a parabolic inl of 0.3 lsb at mid-scale gives the tone a second harmonic of 0.15 lsb
    code = np.arange(256)
    levels = code + 0.3 * 4 * code * (255 - code) / 255 ** 2
    sequence = bench.model.played(bench.codes.tone(bench.SAMPLES, bench.CYCLES))
    sampled, held = bench.static_hd2(levels, sequence)
    assert sampled == pytest.approx(20 * np.log10(0.15 / 127.5), abs=0.3)
    droop = 20 * np.log10(np.sinc(2 * bench.CYCLES / bench.SAMPLES) / np.sinc(bench.CYCLES / bench.SAMPLES))
    assert held - sampled == pytest.approx(droop, abs=0.05)
