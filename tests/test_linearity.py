import numpy as np
import pytest

from dacmeas import MeasurementError
from dacmeas.linearity import peak_errors, transfer

CODES = np.arange(256)
UNIT = 8e-4


def test_ideal_transfer():
    dnl, inl, lsb = transfer(-0.1 + UNIT * CODES)

    assert dnl.shape == (255,) and inl.shape == (256,)
    assert lsb == pytest.approx(UNIT)
    assert np.abs(dnl).max() < 1e-9 and np.abs(inl).max() < 1e-9


def test_wide_step():
    steps = np.ones(255)
    steps[100] = 1.4
    levels = UNIT * np.concatenate(([0], np.cumsum(steps)))
    dnl, inl, lsb = transfer(levels)

    expected_lsb = 255.4 / 255
    assert lsb == pytest.approx(UNIT * expected_lsb)
    assert int(np.argmax(dnl)) == 100
    assert dnl[100] == pytest.approx(1.4 / expected_lsb - 1, abs=1e-9)
    assert dnl[99] == pytest.approx(1 / expected_lsb - 1, abs=1e-9)
    assert int(np.argmax(inl)) == 101
    assert inl[101] == pytest.approx(101.4 / expected_lsb - 101, abs=1e-9)
    assert inl[100] == pytest.approx(100 / expected_lsb - 100, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_bow(sign):
    position = CODES / 255
    levels = UNIT * (CODES + sign * 0.6 * 4 * position * (1 - position))
    dnl, inl, lsb = transfer(levels)

    assert lsb == pytest.approx(UNIT)
    assert inl[128] == pytest.approx(sign * 0.6 * 4 * 128 * 127 / 255 ** 2, abs=1e-9)
    assert inl[0] == inl[255] == pytest.approx(0, abs=1e-9)
    assert dnl[0] == pytest.approx(sign * 0.6 * 4 * 254 / 255 ** 2, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.2, -0.7), (-0.7, 0.2)])
def test_peak_errors_take_largest_magnitude(first, second):
    error = np.zeros(256)
    error[60] = first
    error[190] = second
    assert peak_errors(UNIT * (CODES + error)) == pytest.approx((0.7, 0.7), abs=1e-9)

    error[190] = 0
    assert peak_errors(UNIT * (CODES + error)) == pytest.approx((abs(first), abs(first)), abs=1e-9)


def test_non_monotonic_step_shows_as_dnl_below_minus_one():
    steps = np.ones(255)
    steps[127] = -0.3
    steps[128:131] += 1.3 / 3
    levels = UNIT * np.concatenate(([0], np.cumsum(steps)))
    dnl, _, _ = transfer(levels)

    assert dnl[127] == pytest.approx(-1.3, abs=1e-9)
    assert dnl[128] == pytest.approx(1.3 / 3, abs=1e-9)
    assert peak_errors(levels)[0] == pytest.approx(1.3, abs=1e-9)


@pytest.mark.parametrize("levels", [
    UNIT * CODES[:-1],
    UNIT * CODES[::-1],
    np.zeros(256),
    np.where(CODES == 77, np.nan, UNIT * CODES),
    np.where(CODES == 3, np.inf, UNIT * CODES),
])
def test_bad_transfer_fails(levels):
    with pytest.raises(MeasurementError):
        transfer(levels)
