import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import common_source_charge as charge
from dacmeas import MeasurementError

PERIOD = 5e-9
CURRENT = 64e-6
CAPACITANCE = 40e-15
KAPPA = 0.08


def toggling_cell(difference, edges=6, delay=0.2e-9, ramp=0.1e-9, step=1e-12):
    """A clock that falls at whole periods and a cell that turns on at odd edges and off at even
    ones. Its common-source node sits kappa times its side's voltage above 0.96 V, and the charge
    of each move comes from the side it moves to; the sides differ by `difference` volts."""
    time = np.arange(0, (edges + 1) * PERIOD, step)
    phase = np.mod(time, PERIOD)
    clock = np.where(phase < PERIOD / 2, 0.0, 1.8)
    share = np.zeros_like(time)
    to_p = np.zeros_like(time, dtype=bool)
    for number in range(1, edges + 1):
        inside = (time >= number * PERIOD) & (time < (number + 1) * PERIOD)
        rising = np.clip((time - number * PERIOD - delay) / ramp, 0, 1)
        share[inside] = rising[inside] if number % 2 else 1 - rising[inside]
        to_p[inside] = number % 2 == 1
    common_source = 0.96 + KAPPA * difference * (share - 0.5)
    # the side the cell moves to pays for the node's move
    charging = CAPACITANCE * np.gradient(common_source, time)
    current_p = CURRENT * share - np.where(to_p, charging, 0)
    current_n = CURRENT * (1 - share) - np.where(to_p, 0, charging)
    return time, clock, current_p, current_n, common_source


def test_cell_edges_known_levels_and_averages():
    time, clock, current_p, current_n, common_source = toggling_cell(0.2)
    found = charge.cell_edges(time, clock, current_p, current_n, common_source, PERIOD)
    # the edges at 2, 3, 4 and 5 periods; the last has no whole period after it
    assert found["edges"] == 4
    assert found["p"] - found["n"] == pytest.approx(KAPPA * 0.2, rel=1e-3)
    # a ramp centred 0.25 ns after the edge, within a picosecond of the run's points
    ideal = CURRENT * (1 - 2 * 0.25e-9 / PERIOD)
    level = charge.cell_edges(*toggling_cell(0.0), PERIOD)
    assert level["on"] == pytest.approx(ideal, abs=2 * CURRENT * 1e-12 / PERIOD)
    assert level["off"] == pytest.approx(-ideal, abs=2 * CURRENT * 1e-12 / PERIOD)
    # and the charge of the node's move, from the side the cell moves to, in both directions
    moved = -CAPACITANCE * KAPPA * 0.2 / PERIOD
    assert found["on"] - level["on"] == pytest.approx(moved, rel=1e-3)
    assert found["off"] - level["off"] == pytest.approx(moved, rel=1e-3)


def test_charge_figures_known_answer():
    differences = [-0.2, 0.0, 0.2]
    edges = [charge.cell_edges(*toggling_cell(value), PERIOD) for value in differences]
    figures = charge.charge_figures(differences, edges, PERIOD)
    assert figures["kappa"] == pytest.approx(KAPPA, rel=1e-3)
    assert figures["slope_on"] == pytest.approx(-CAPACITANCE * KAPPA / PERIOD, rel=1e-3)
    assert figures["slope_off"] == pytest.approx(-CAPACITANCE * KAPPA / PERIOD, rel=1e-3)
    assert figures["capacitance"] == pytest.approx(CAPACITANCE, rel=2e-3)


def test_a_cell_that_does_not_switch_fails():
    time, clock, current_p, current_n, common_source = toggling_cell(0.2)
    with pytest.raises(MeasurementError):
        charge.cell_edges(time, clock, np.full_like(time, CURRENT), np.zeros_like(time), common_source, PERIOD)
    garbled = current_p.copy()
    garbled[len(garbled) // 2] = np.nan
    with pytest.raises(MeasurementError):
        charge.cell_edges(time, clock, garbled, current_n, common_source, PERIOD)


def test_levels_too_close_or_missing_fail():
    edges = [charge.cell_edges(*toggling_cell(0.2), PERIOD)]
    with pytest.raises(MeasurementError):
        charge.charge_figures([0.2], edges, PERIOD)
    with pytest.raises(MeasurementError):
        charge.charge_figures([0.2, 0.21], edges * 2, PERIOD)
    # a node that does not move with its output gives no capacitance
    flat = [dict(entry, p=0.96, n=0.96) for entry in edges * 2]
    with pytest.raises(MeasurementError):
        charge.charge_figures([-0.2, 0.2], flat, PERIOD)


def test_held_cells_on_outn_are_taken_out():
    time, clock, current_p, current_n, common_source = toggling_cell(0.2)
    held = 6 * CURRENT
    assert charge.held_current(time, clock, current_p, current_n + held, PERIOD) == pytest.approx(held, rel=1e-6)
    alone = charge.cell_edges(time, clock, current_p, current_n, common_source, PERIOD)
    corrected = current_n + held - charge.held_current(time, clock, current_p, current_n + held, PERIOD)
    found = charge.cell_edges(time, clock, current_p, corrected, common_source, PERIOD)
    for name in ("on", "off", "p", "n"):
        assert found[name] == pytest.approx(alone[name], rel=1e-6)
    # with the held current left in, the cell's difference never changes sign
    with pytest.raises(MeasurementError):
        charge.cell_edges(time, clock, current_p, current_n + held, common_source, PERIOD)


def test_held_current_needs_the_cell_on_outp():
    time, clock, _, current_n, _ = toggling_cell(0.2)
    with pytest.raises(MeasurementError):
        charge.held_current(time, clock, np.zeros_like(time), current_n, PERIOD)
