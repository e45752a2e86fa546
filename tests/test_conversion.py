import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import codes
from dacmeas import MeasurementError
from dacmeas.conversion import worst_error_lsb

PERIOD = 5e-9
START = 20e-9
UNIT = 8e-4
CODES = np.array([0, 255, 7, 8, 127, 128, 64, 191, 31, 32, 255, 0])


def output(codes, error=None, offset=0.0, gain=1.0, glitch=None):
    error = np.zeros(256) if error is None else error
    levels = offset + gain * UNIT * (codes + error[codes])
    updates = START + PERIOD * np.arange(codes.size)
    t = np.arange(0, updates[-1] + 2 * PERIOD, 1e-11)

    # each update moves the output after 0.3 ns with a 0.2 ns time constant
    index = np.clip(np.floor((t - START) / PERIOD).astype(int), -1, codes.size - 1)
    previous = np.where(index > 0, levels[np.maximum(index - 1, 0)], levels[0])
    current = np.where(index >= 0, levels[np.maximum(index, 0)], levels[0])
    since = np.clip(t - START - PERIOD * index - 0.3e-9, 0, None)
    v = current + (previous - current) * np.exp(-since / 0.2e-9)

    if glitch is not None:
        position, height = glitch
        centre = updates[position] + 4e-9
        v += height * gain * UNIT * np.clip(1 - np.abs(t - centre) / 0.2e-9, 0, None)
    return t, v, updates


def test_ideal_converter():
    t, v, updates = output(CODES)
    assert worst_error_lsb(t, v, updates, CODES) < 1e-6


@pytest.mark.parametrize("first, second", [(0.3, -0.6), (-0.6, 0.3)])
def test_worst_error_in_both_orders(first, second):
    error = np.zeros(256)
    error[7] = first
    error[128] = second
    t, v, updates = output(CODES, error, offset=0.03, gain=1.1)
    assert worst_error_lsb(t, v, updates, CODES) == pytest.approx(0.6, abs=1e-6)


def test_endpoint_line_from_samples():
    error = np.zeros(256)
    error[255] = 2.55
    t, v, updates = output(CODES, error)

    # full scale reads 1 % high, so code 191 reads 1.891 lsb low
    assert worst_error_lsb(t, v, updates, CODES) == pytest.approx(191 * (1 - 1 / 1.01), abs=1e-6)


def test_sampling_instant():
    t, v, updates = output(CODES, glitch=(4, 2.0))
    assert worst_error_lsb(t, v, updates, CODES) < 1e-6
    assert worst_error_lsb(t, v, updates, CODES, before=1e-9) == pytest.approx(2.0, abs=1e-6)
    assert worst_error_lsb(t, v, updates, CODES, before=4.6e-9) > 5


def test_bad_input_fails():
    t, v, updates = output(CODES)
    with pytest.raises(MeasurementError):
        worst_error_lsb(t, v, updates[:-1], CODES)
    with pytest.raises(MeasurementError, match="include 0 and 255"):
        worst_error_lsb(t, v, updates, np.where(CODES == 0, 1, CODES))
    with pytest.raises(MeasurementError, match="include 0 and 255"):
        worst_error_lsb(t, v, updates, np.where(CODES == 255, 254, CODES))
    with pytest.raises(MeasurementError):
        worst_error_lsb(t, v, updates, np.where(CODES == 7, 256, CODES))
    with pytest.raises(MeasurementError):
        worst_error_lsb(t, -v, updates, CODES)
    with pytest.raises(MeasurementError):
        worst_error_lsb(t[: t.size // 2], v[: t.size // 2], updates, CODES)

    uneven = updates.copy()
    uneven[5] += 1e-9
    with pytest.raises(MeasurementError):
        worst_error_lsb(t, v, uneven, CODES)

    broken = v.copy()
    broken[3000] = np.inf
    with pytest.raises(MeasurementError):
        worst_error_lsb(t, broken, updates, CODES)


def test_code_window_at_the_clk_pin():
    import convert
    time = np.arange(0, 40e-9, 1e-12)
    clock = np.where(np.mod(time - 2.672e-9, 5e-9) < 2.5e-9, 1.8, 0.0)
    changes = codes.convert_times(6)
    setup, hold = convert.applied_window(time, clock, changes)
    assert setup == pytest.approx(1.5e-9, abs=2e-12)
    assert hold == pytest.approx(1.5e-9, abs=2e-12)

    # a change 0.3 ns late shortens the setup alone, one 0.2 ns early the hold alone
    setup, hold = convert.applied_window(time, clock, [changes[0] - 0.2e-9, changes[1] + 0.3e-9] + changes[2:])
    assert setup == pytest.approx(1.2e-9, abs=2e-12)
    assert hold == pytest.approx(1.3e-9, abs=2e-12)
    with pytest.raises(MeasurementError):
        convert.applied_window(time, clock, [1e-9])
