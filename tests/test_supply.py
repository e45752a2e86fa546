import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import codes
import runs
import supply
from dacmeas import MeasurementError

AMPLITUDE = 0.2
SQUARE_BIN = 16


def record(folder, spur_dbfs=None, square=0.0):
    periods = codes.LEAD_IN + codes.TONE_SAMPLES + 4
    time = np.linspace(0, codes.FIRST_UPDATE + periods * codes.PERIOD, periods * 64 + 1)
    length = codes.TONE_SAMPLES * codes.PERIOD
    output = AMPLITUDE * np.sin(2 * np.pi * codes.TONE_CYCLES * time / length + 0.3)
    if spur_dbfs is not None:
        output += AMPLITUDE * 10 ** (spur_dbfs / 20) * np.sin(2 * np.pi * SQUARE_BIN * time / length + 1.1)
    dvdd = 1.8 + square * np.sign(np.sin(2 * np.pi * SQUARE_BIN * time / length))
    folder.mkdir()
    rows = ["time v(voutp) v(voutn) v(dvdd)"]
    rows += [f"{t:.9e} {0.1 + v / 2:.9e} {0.1 - v / 2:.9e} {d:.9e}" for t, v, d in zip(time, output, dvdd)]
    (folder / "supply.txt").write_text("\n".join(rows) + "\n")


def test_spur_of_a_known_sideband(tmp_path):
    record(tmp_path / "quiet")
    record(tmp_path / "noisy", spur_dbfs=-62.0, square=0.05)
    assert supply.measure(tmp_path) == pytest.approx(-62.0, abs=0.05)


@pytest.mark.parametrize("quiet_square, noisy_square", [(0.05, 0.05), (0.0, 0.0)])
def test_square_wave_in_the_wrong_record_fails(tmp_path, quiet_square, noisy_square):
    record(tmp_path / "quiet", square=quiet_square)
    record(tmp_path / "noisy", spur_dbfs=-62.0, square=noisy_square)
    with pytest.raises(MeasurementError):
        supply.measure(tmp_path)


def test_missing_or_garbled_record_fails(tmp_path):
    record(tmp_path / "quiet")
    with pytest.raises(MeasurementError):
        supply.measure(tmp_path)
    (tmp_path / "noisy").mkdir()
    (tmp_path / "noisy" / "supply.txt").write_text("time v(voutp) v(voutn) v(dvdd)\n0 1 2\n1 2 3 4\n")
    with pytest.raises(MeasurementError):
        supply.measure(tmp_path)


def test_failed_run_is_named():
    assert runs.failure("Circuit: bhadac\nNote: Simulation executed from .control section\n", 0) == ""
    assert runs.failure("", 1) != ""
    assert "too small" in runs.failure("doAnalyses: TRAN:  Timestep too small; time = 1e-07\n", 0)
    assert runs.failure("Error: no such vector v(dvdd)\n", 0).startswith("Error")
