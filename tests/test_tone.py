import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import codes
import runs
import tone
from dacmeas import MeasurementError

AMPLITUDE = 0.2
SQUARE_BIN = 16


def tone_with_spurs(spurs):
    """The 15-cycle tone of 128 periods with spurs of the given bins and amplitudes, after the lead-in."""
    start = codes.update_time(codes.LEAD_IN)
    time = np.arange(0, start + (codes.TONE_SAMPLES + 1) * codes.PERIOD, codes.PERIOD / 64)
    record = codes.TONE_SAMPLES * codes.PERIOD
    value = np.sin(2 * np.pi * codes.TONE_CYCLES * (time - start) / record)
    for spur, amplitude in spurs.items():
        value += amplitude * np.sin(2 * np.pi * spur * (time - start) / record)
    return time, value, start


def record(folder, spur_dbfs=None, square=0.0, avdd_ma=3.0, dvdd_ma=0.5):
    periods = codes.LEAD_IN + codes.TONE_SAMPLES + 4
    time = np.linspace(0, codes.FIRST_UPDATE + periods * codes.PERIOD, periods * 64 + 1)
    length = codes.TONE_SAMPLES * codes.PERIOD
    output = AMPLITUDE * np.sin(2 * np.pi * codes.TONE_CYCLES * time / length + 0.3)
    if spur_dbfs is not None:
        output += AMPLITUDE * 10 ** (spur_dbfs / 20) * np.sin(2 * np.pi * SQUARE_BIN * time / length + 1.1)
    dvdd = 1.8 + square * np.sign(np.sin(2 * np.pi * SQUARE_BIN * time / length))
    folder.mkdir()
    rows = [" ".join(tone.COLUMNS)]
    rows += [f"{t:.9e} {0.1 + v / 2:.9e} {0.1 - v / 2:.9e} {d:.9e} {-avdd_ma * 1e-3:.6e} {-dvdd_ma * 1e-3:.6e}"
             for t, v, d in zip(time, output, dvdd)]
    (folder / "tone.txt").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("spurs, expected", [({49: 1e-3, 30: 5e-4}, 49), ({49: 5e-4, 30: 1e-3}, 30)])
def test_largest_spur_in_both_orders(spurs, expected):
    assert tone.largest_spur(*tone_with_spurs(spurs)) == expected


def test_signal_bin_is_not_a_spur():
    assert tone.largest_spur(*tone_with_spurs({45: 1e-4})) == 45


def test_short_record_fails():
    time, value, start = tone_with_spurs({49: 1e-3})
    with pytest.raises(MeasurementError):
        tone.largest_spur(time[: time.size // 2], value[: time.size // 2], start)


def test_spur_of_a_known_sideband(tmp_path):
    record(tmp_path / "quiet")
    record(tmp_path / "noisy", spur_dbfs=-62.0, square=0.05)
    assert tone.supply_spur(tone.read_records(tmp_path)) == pytest.approx(-62.0, abs=0.05)


@pytest.mark.parametrize("quiet_square, noisy_square", [(0.05, 0.05), (0.0, 0.0)])
def test_square_wave_in_the_wrong_record_fails(tmp_path, quiet_square, noisy_square):
    record(tmp_path / "quiet", square=quiet_square)
    record(tmp_path / "noisy", spur_dbfs=-62.0, square=noisy_square)
    with pytest.raises(MeasurementError):
        tone.read_records(tmp_path)


def test_missing_or_garbled_record_fails(tmp_path):
    record(tmp_path / "quiet")
    with pytest.raises(MeasurementError):
        tone.read_records(tmp_path)
    (tmp_path / "noisy").mkdir()
    (tmp_path / "noisy" / "tone.txt").write_text(" ".join(tone.COLUMNS) + "\n0 1 2 3 4 5\n1 2 3 4\n")
    with pytest.raises(MeasurementError):
        tone.read_records(tmp_path)


def test_power_of_known_currents(tmp_path):
    record(tmp_path / "quiet", avdd_ma=3.0, dvdd_ma=0.5)
    table = tone.read_table(tmp_path / "quiet" / "tone.txt", tone.COLUMNS)
    assert tone.power(table, 1.8, 1.7) == pytest.approx(3e-3 * 1.8 + 0.5e-3 * 1.7, rel=1e-9)


def test_record_codes_hold_the_code_before():
    sequence = tone.record_codes()
    assert len(sequence) == codes.TONE_SAMPLES + 1
    assert sequence[1:] == codes.tone()[codes.LEAD_IN:]
    assert sequence[0] == sequence[-1]


def test_failed_run_is_named():
    assert runs.failure("Circuit: bhadac\nNote: Simulation executed from .control section\n", 0) == ""
    assert runs.failure("", 1) != ""
    assert "too small" in runs.failure("doAnalyses: TRAN:  Timestep too small; time = 1e-07\n", 0)
    assert runs.failure("Error: no such vector v(dvdd)\n", 0).startswith("Error")
