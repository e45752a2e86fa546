import numpy as np
import pytest

from dacmeas import MeasurementError
from dacmeas.settle import settle_time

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
