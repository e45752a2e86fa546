import numpy as np
import pytest

from dacmeas import MeasurementError
from dacmeas.settle import clock_step, settle_time

EDGE = 10e-9
DELAY = 0.7e-9
TAU = 0.4e-9
STEP = 0.05
FINAL = 0.1
BAND = 0.4e-3


def exponential(sign):
    t = np.arange(0, 20e-9, 1e-12)
    since = np.clip(t - EDGE - DELAY, 0, None)
    return t, FINAL + sign * STEP * np.exp(-since / TAU)


@pytest.mark.parametrize("sign", [1, -1])
def test_exponential_settles_when_expected(sign):
    t, v = exponential(sign)
    expected = DELAY + TAU * np.log(STEP / BAND)
    assert settle_time(t, v, EDGE, FINAL, BAND) == pytest.approx(expected, abs=2e-12)
    assert settle_time(t, v, EDGE, FINAL, 2 * BAND) == pytest.approx(
        expected - TAU * np.log(2), abs=2e-12)


@pytest.mark.parametrize("early, late", [(5e-3, 1e-3), (1e-3, 5e-3)])
def test_last_excursion_counts(early, late):
    t = 1e-9 * np.array([0, 1, 2, 3, 4, 5, 6, 7, 8])
    v = FINAL + np.array([0, 0, early, 0, 0, late, 0, 0, 0])
    expected = 5e-9 + 1e-9 * (late - BAND) / late
    assert settle_time(t, v, 1e-9, FINAL, BAND) == pytest.approx(expected - 1e-9, rel=1e-9)


def test_settled_from_edge_gives_zero():
    t, v = exponential(1)
    assert settle_time(t, v, 18e-9, FINAL, BAND) == 0.0


def test_never_settling_gives_none():
    t = np.linspace(0, 10e-9, 101)
    v = FINAL + 1e-3 * (t / t[-1])
    assert settle_time(t, v, 2e-9, FINAL, BAND) is None


def test_bad_record_fails():
    t, v = exponential(1)
    with pytest.raises(MeasurementError):
        settle_time(t, v, t[-1], FINAL, BAND)
    with pytest.raises(MeasurementError):
        settle_time(t, v, -1e-9, FINAL, BAND)
    with pytest.raises(MeasurementError):
        settle_time(t, v, EDGE, FINAL, 0)
    with pytest.raises(MeasurementError):
        settle_time(t, v[:-1], EDGE, FINAL, BAND)

    v[12000] = np.nan
    with pytest.raises(MeasurementError):
        settle_time(t, v, EDGE, FINAL, BAND)


PERIOD = 5e-9
LEVEL = 0.02


def clocked(rising_peaks, falling_peak=3e-4):
    # clk rises at 2.5 ns + k x 5 ns; a 0.2 ns triangle 0.3 ns after each edge
    t = np.arange(0, 30e-9, 1e-12)
    clock = np.where((t - 2.5e-9) % PERIOD < 0.5 * PERIOD, 1.8, 0.0)
    v = np.full_like(t, LEVEL)
    for index, peak in enumerate(rising_peaks):
        centre = 2.8e-9 + index * PERIOD
        v += peak * np.clip(1 - np.abs(t - centre) / 0.1e-9, 0, None)
        v += falling_peak * np.clip(1 - np.abs(t - centre - 0.5 * PERIOD) / 0.1e-9, 0, None)
    return t, v, clock


def test_clock_step_known_peak():
    t, v, clock = clocked([0, 1e-4, 1e-4, 1e-4, 1e-4, 1e-4])

    # the first edge is before the window, and the larger falling-edge pulses are not counted
    assert clock_step(t, v, clock, 5e-9, 29.5e-9, LEVEL) == pytest.approx(1e-4, rel=1e-3)
    assert clock_step(t, v, clock, 5e-9, 29.5e-9, LEVEL + 2e-5) == pytest.approx(8e-5, rel=1e-3)


@pytest.mark.parametrize("peaks, worst", [([2e-4, -3e-4], -3e-4), ([-3e-4, 2e-4], -3e-4),
                                          ([-2e-4, 3e-4], 3e-4), ([3e-4, -2e-4], 3e-4)])
def test_clock_step_takes_largest_edge(peaks, worst):
    t, v, clock = clocked([5e-3] + peaks, falling_peak=0)
    assert clock_step(t, v, clock, 5e-9, 15e-9, LEVEL) == pytest.approx(worst, rel=1e-3)


def test_clock_step_bad_input_fails():
    t, v, clock = clocked([1e-4] * 6)
    with pytest.raises(MeasurementError):
        clock_step(t, v, clock, 5e-9, 31e-9, LEVEL)
    with pytest.raises(MeasurementError):
        clock_step(t, v, clock, 10e-9, 5e-9, LEVEL)
    with pytest.raises(MeasurementError):
        clock_step(t, v, clock, 3e-9, 7e-9, LEVEL)
    with pytest.raises(MeasurementError):
        clock_step(t, v, np.zeros_like(t), 5e-9, 29.5e-9, LEVEL)
    with pytest.raises(MeasurementError):
        clock_step(t, v[:-1], clock, 5e-9, 29.5e-9, LEVEL)

    v[20000] = np.nan
    with pytest.raises(MeasurementError):
        clock_step(t, v, clock, 5e-9, 29.5e-9, LEVEL)
