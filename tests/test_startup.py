import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from dacmeas import MeasurementError
from dacmeas.startup import settle_time, supply_final_time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TIME = np.linspace(0, 31e-6, 3101)


@pytest.mark.parametrize("tau", [0.5e-6, 1e-6, 2e-6])
def test_exponential_settles_on_time(tau):
    value = 64e-6 * (1 - np.exp(-np.maximum(TIME - 1.5e-6, 0) / tau))
    expected = 1.5e-6 + tau * np.log(100) - 1e-6
    assert settle_time(TIME, value, 1e-6) == pytest.approx(expected, rel=0.01)


def test_approach_from_above():
    value = 64e-6 * (1 + np.exp(-TIME / 1e-6))
    assert settle_time(TIME, value, 0.0) == pytest.approx(1e-6 * np.log(100), rel=0.01)


def test_negative_current():
    value = -64e-6 * (1 - np.exp(-TIME / 1e-6))
    assert settle_time(TIME, value, 0.0) == pytest.approx(1e-6 * np.log(100), rel=0.01)


def test_last_exit_counts():
    # inside the band from 2 us, out again from 6 to 7 us
    value = np.where(TIME < 2e-6, 0.0, 1.0) + np.where((TIME > 6e-6) & (TIME < 7e-6), 0.05, 0.0)
    assert settle_time(TIME, value, 1e-6) == pytest.approx(6e-6, abs=0.02e-6)


def test_band_is_relative():
    value = np.where(TIME < 5e-6, 1.02, 1.0)
    assert settle_time(TIME, value, 0.0) == pytest.approx(5e-6, abs=0.02e-6)
    assert settle_time(TIME, value, 0.0, band=0.03) == 0.0


def test_settled_before_the_start_gives_zero():
    value = 64e-6 * (1 - np.exp(-TIME / 0.1e-6))
    assert settle_time(TIME, value, 10e-6) == 0.0


def test_still_moving_never_settles():
    assert settle_time(TIME, 1e-6 + TIME, 1e-6) is None
    ringing = 1 + 0.1 * np.sin(2 * np.pi * TIME / 1e-6)
    assert settle_time(TIME, ringing, 1e-6) is None


def test_supply_final_time():
    supply = np.minimum(TIME / 4e-6, 1) * 1.7
    assert supply_final_time(TIME, supply) == pytest.approx(4e-6, abs=0.011e-6)
    with pytest.raises(MeasurementError):
        supply_final_time(TIME, 0 * TIME)


def test_bad_records_raise():
    with pytest.raises(MeasurementError):
        settle_time(TIME[::-1], TIME, 0.0)
    with pytest.raises(MeasurementError):
        settle_time(TIME, TIME[:10], 0.0)
    with pytest.raises(MeasurementError):
        settle_time(TIME, np.full_like(TIME, np.nan), 0.0)


def post(case, tmp_path):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "startup.txt")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(ROOT / "bench" / "startup.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_post_prints_the_settling_time(tmp_path):
    run = post("startup_exponential.txt", tmp_path)
    assert run.returncode == 0
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["settle_us"]) == pytest.approx(1.5 + np.log(100) - 1.0, abs=0.02)


@pytest.mark.parametrize("case", ["startup_dead.txt", "startup_garbled.txt", None])
def test_post_fails_without_a_start(case, tmp_path):
    run = post(case, tmp_path)
    assert run.returncode != 0
    assert "settle_us" not in run.stdout
