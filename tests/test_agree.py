import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import agree
import codes
from dacmeas import MeasurementError


def tone_with_spurs(spurs):
    """The 15-cycle tone of 128 periods with spurs of the given bins and amplitudes, after the lead-in."""
    start = codes.update_time(codes.LEAD_IN)
    time = np.arange(0, start + (codes.TONE_SAMPLES + 1) * codes.PERIOD, codes.PERIOD / 64)
    record = codes.TONE_SAMPLES * codes.PERIOD
    value = np.sin(2 * np.pi * codes.TONE_CYCLES * (time - start) / record)
    for spur, amplitude in spurs.items():
        value += amplitude * np.sin(2 * np.pi * spur * (time - start) / record)
    return time, value, start


@pytest.mark.parametrize("spurs, expected", [({49: 1e-3, 30: 5e-4}, 49), ({49: 5e-4, 30: 1e-3}, 30)])
def test_largest_spur_in_both_orders(spurs, expected):
    assert agree.largest_spur(*tone_with_spurs(spurs)) == expected


def test_signal_bin_is_not_a_spur():
    assert agree.largest_spur(*tone_with_spurs({45: 1e-4})) == 45


def test_short_record_fails():
    time, value, start = tone_with_spurs({49: 1e-3})
    with pytest.raises(MeasurementError):
        agree.largest_spur(time[: time.size // 2], value[: time.size // 2], start)
