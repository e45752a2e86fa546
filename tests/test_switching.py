import numpy as np
import pytest

from dacmeas import MeasurementError
from dacmeas.switching import crossings, excursion, glitch_area, glitch_charge

STEP = 1e-12


def test_crossings_both_directions():
    t = np.arange(0.5e-9, 10e-9, STEP)
    v = np.sin(2 * np.pi * t / 4e-9)
    assert crossings(t, v, 0.0, -1) == pytest.approx([2e-9, 6e-9], abs=1e-13)
    assert crossings(t, v, 0.0, 1) == pytest.approx([4e-9, 8e-9], abs=1e-13)
    with pytest.raises(MeasurementError):
        crossings(t, v, 0.0, 0)


@pytest.mark.parametrize("first, second, worst", [(-0.03, 0.02, -0.03), (0.02, -0.03, -0.03),
                                                  (0.03, -0.02, 0.03), (-0.02, 0.03, 0.03)])
def test_excursion_takes_largest_both_signs(first, second, worst):
    t = np.arange(0, 10e-9, STEP)
    v = np.full_like(t, 0.9)
    v[(t > 5.2e-9) & (t < 5.3e-9)] += first
    v[(t > 5.6e-9) & (t < 5.7e-9)] += second
    v[t > 6e-9] += 0.005
    assert excursion(t, v, 5e-9, 7e-9) == pytest.approx(worst, abs=1e-9)


def test_excursion_outside_record_fails():
    t = np.arange(0, 10e-9, STEP)
    v = np.zeros_like(t)
    with pytest.raises(MeasurementError):
        excursion(t, v, 9e-9, 11e-9)
    with pytest.raises(MeasurementError):
        excursion(t, v, 0.05e-9, 1e-9)


def step_with_pulse(charge, sign=1, cross=5e-9):
    # an ideal step of 128 ua at cross, plus a 50 ps wide pulse carrying the charge
    t = np.arange(0, 10e-9, STEP)
    current = np.where(t < cross, -64e-6, 64e-6) * sign
    pulse = (t > cross + 0.1e-9) & (t <= cross + 0.15e-9)
    current[pulse] += charge / 0.05e-9
    return t, current


@pytest.mark.parametrize("charge", [1e-15, -0.3e-15])
@pytest.mark.parametrize("sign", [1, -1])
def test_glitch_charge_known(charge, sign):
    t, current = step_with_pulse(charge, sign)
    measured, step = glitch_charge(t, current, 5e-9, 4e-9, 9e-9)
    assert measured == pytest.approx(charge, rel=0.01)
    assert step == pytest.approx(128e-6 * sign, rel=1e-6)


def test_glitch_charge_counts_a_late_step():
    # the same step 20 ps after the reference time reads as 128 ua x 20 ps = 2.56 fc lost
    t, current = step_with_pulse(0.0, 1, cross=5.02e-9)
    measured, _ = glitch_charge(t, current, 5e-9, 4e-9, 9e-9)
    assert measured == pytest.approx(-2.56e-15, rel=0.01)


def test_glitch_charge_bad_window_fails():
    t, current = step_with_pulse(1e-15)
    with pytest.raises(MeasurementError):
        glitch_charge(t, current, 9.5e-9, 4e-9, 9.6e-9)
    with pytest.raises(MeasurementError):
        glitch_charge(t, current, 5e-9, 4e-9, 11e-9)
    broken = current.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        glitch_charge(t, broken, 5e-9, 4e-9, 9e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_glitch_area_of_overshoot(sign):
    # a step of 10 mv with a triangular overshoot of 2 mv over 0.4 ns: 0.4 pv s
    t = np.arange(0, 10e-9, STEP)
    v = np.where(t < 5e-9, 0.0, 0.01)
    bump = (t >= 5e-9) & (t < 5.4e-9)
    v[bump] += 0.002 * (1 - np.abs(t[bump] - 5.2e-9) / 0.2e-9)
    area = glitch_area(t, sign * v, 4.5e-9, 9e-9, 0.0, sign * 0.01)
    assert area == pytest.approx(sign * 0.4e-12, rel=0.02)


def test_glitch_area_without_a_step_fails():
    t = np.arange(0, 10e-9, STEP)
    v = np.zeros_like(t)
    with pytest.raises(MeasurementError):
        glitch_area(t, v, 4.5e-9, 9e-9, 0.0, 0.01)
