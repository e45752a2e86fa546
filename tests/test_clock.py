import numpy as np
import pytest

from dacmeas import MeasurementError
from dacmeas.clock import clock_delay, transition_times

STEP = 1e-12
PERIOD = 5e-9


def square(t, high, rise_at, fall_at, edge=60e-12):
    # trapezoidal clock of the given period, mid-swing at rise_at and fall_at within each period
    phase = np.mod(t, PERIOD)
    up = np.clip((phase - rise_at) / edge + 0.5, 0, 1)
    down = np.clip((phase - fall_at) / edge + 0.5, 0, 1)
    return high * (up - down)


@pytest.mark.parametrize("rise, fall", [(200e-12, 260e-12), (260e-12, 200e-12)])
def test_known_delays_and_duty(rise, fall):
    t = np.arange(0, 4 * PERIOD, STEP)
    source = square(t, 1.8, 0.5e-9, 3.0e-9)
    buffered = square(t, 1.7, 0.5e-9 + rise, 3.0e-9 + fall)
    measured_rise, measured_fall, duty = clock_delay(t, source, buffered, 0.2e-9)
    assert measured_rise == pytest.approx(rise, abs=1e-13)
    assert measured_fall == pytest.approx(fall, abs=1e-13)
    assert duty == pytest.approx(fall - rise, abs=1e-13)


def test_source_duty_error_passes_to_the_output():
    # a source high for 2.4 ns leaves the output 100 ps short even with equal delays
    t = np.arange(0, 4 * PERIOD, STEP)
    source = square(t, 1.8, 0.5e-9, 2.9e-9)
    buffered = square(t, 1.8, 0.7e-9, 3.1e-9)
    assert clock_delay(t, source, buffered, 0.2e-9)[2] == pytest.approx(-100e-12, abs=1e-13)


def test_inverted_or_dead_output_fails():
    t = np.arange(0, 4 * PERIOD, STEP)
    source = square(t, 1.8, 0.5e-9, 3.0e-9)
    with pytest.raises(MeasurementError):
        clock_delay(t, source, np.full_like(t, 0.9), 0.2e-9)
    with pytest.raises(MeasurementError):
        clock_delay(t, source, 1.8 - square(t, 1.8, 0.7e-9, 3.2e-9), 0.2e-9)


def test_too_few_periods_fails():
    t = np.arange(0, 4 * PERIOD, STEP)
    source = square(t, 1.8, 0.5e-9, 3.0e-9)
    with pytest.raises(MeasurementError):
        clock_delay(t, source, square(t, 1.8, 0.7e-9, 3.2e-9), 15.2e-9)


def test_garbled_waveform_fails():
    t = np.arange(0, 4 * PERIOD, STEP)
    source = square(t, 1.8, 0.5e-9, 3.0e-9)
    buffered = square(t, 1.8, 0.7e-9, 3.2e-9)
    buffered[100] = np.nan
    with pytest.raises(MeasurementError):
        clock_delay(t, source, buffered, 0.2e-9)


@pytest.mark.parametrize("rise, fall", [(60e-12, 100e-12), (100e-12, 60e-12)])
def test_known_transition_times(rise, fall):
    t = np.arange(0, 4 * PERIOD, STEP)
    phase = np.mod(t, PERIOD)
    up = np.clip((phase - 0.5e-9) / rise, 0, 1)
    down = np.clip((phase - 3.0e-9) / fall, 0, 1)
    v = 1.8 * (up - down)
    measured_rise, measured_fall = transition_times(t, v, 0.2e-9)
    assert measured_rise == pytest.approx(0.8 * rise, abs=2e-12)
    assert measured_fall == pytest.approx(0.8 * fall, abs=2e-12)


def test_flat_clock_has_no_transition():
    t = np.arange(0, 4 * PERIOD, STEP)
    with pytest.raises(MeasurementError):
        transition_times(t, np.full_like(t, 1.8), 0.2e-9)
