import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from dacmeas import MeasurementError
from dacmeas.loop import margins, return_ratio

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def injections(y11, y12, y21, y22):
    # node voltages and source current of the two tian runs on a two-port
    total = y11 + y12 + y21 + y22
    return (y11 + y21) / total, -(y12 + y22) / total, (y11 + y12) / total


def two_pole(frequency, dc_gain, pole1, pole2):
    s = 2j * np.pi * frequency
    conductance, capacitance = 1e-6, 1e-6 / (2 * np.pi * pole1)
    y11 = conductance * np.ones_like(s)
    y22 = s * capacitance
    y12 = dc_gain * conductance / (1 + s / (2 * np.pi * pole2))
    return y11, y12, 0 * s, y22


def crossover(dc_gain, pole1, pole2):
    # unity gain and margin of dc_gain / ((1 + s/p1)(1 + s/p2)) by bisection
    def magnitude(f):
        return dc_gain / np.sqrt((1 + (f / pole1) ** 2) * (1 + (f / pole2) ** 2))
    low, high = pole1, 1e12
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    margin = 180 - np.degrees(np.arctan(low / pole1) + np.arctan(low / pole2))
    return low, margin


FREQUENCY = np.logspace(0, 9, 181)


@pytest.mark.parametrize("pole2, expected_margin", [(1e6, 81.1), (1.6e5, 52.0), (2e4, 20.3)])
def test_two_pole_margin(pole2, expected_margin):
    ratio = return_ratio(*injections(*two_pole(FREQUENCY, 1000, 159.15, pole2)))
    result = margins(FREQUENCY, ratio)
    unity, margin = crossover(1000, 159.15, pole2)
    assert result["dc_gain_db"] == pytest.approx(60, abs=0.01)
    assert result["unity_gain_hz"] == pytest.approx(unity, rel=0.01)
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert result["phase_margin_deg"] == pytest.approx(expected_margin, abs=0.5)


def test_return_ratio_of_a_bilateral_two_port():
    s = 2j * np.pi * FREQUENCY
    y11, y12, y21, y22 = 2e-6 + 0 * s, 1e-3 + 0 * s, 3e-7 + s * 1e-13, 1e-6 + s * 1e-9
    ratio = return_ratio(*injections(y11, y12, y21, y22))
    assert np.allclose(ratio, (y12 - y21) / (y11 + y22 + 2 * y21))


def test_margin_follows_the_second_pole():
    # each margin is below the one of a farther second pole
    near = margins(FREQUENCY, return_ratio(*injections(*two_pole(FREQUENCY, 1000, 159.15, 1e5))))
    far = margins(FREQUENCY, return_ratio(*injections(*two_pole(FREQUENCY, 1000, 159.15, 1e6))))
    assert near["phase_margin_deg"] < far["phase_margin_deg"] - 20


def test_positive_feedback_has_no_positive_margin():
    ratio = return_ratio(*injections(*two_pole(FREQUENCY, -1000, 159.15, 1e6)))
    result = margins(FREQUENCY, ratio)
    assert result["phase_margin_deg"] is None or result["phase_margin_deg"] <= 0


def test_dead_loop_has_no_margin():
    ratio = return_ratio(*injections(*two_pole(FREQUENCY, 0.1, 159.15, 1e6)))
    result = margins(FREQUENCY, ratio)
    assert result["dc_gain_db"] == pytest.approx(-20, abs=0.01)
    assert result["unity_gain_hz"] is None
    assert result["phase_margin_deg"] is None


def test_gain_that_never_falls_has_no_margin():
    ratio = 1000 / (1 + 1j * FREQUENCY / 1e12)
    assert margins(FREQUENCY, ratio)["phase_margin_deg"] is None


def test_bad_records_raise():
    with pytest.raises(MeasurementError):
        margins(FREQUENCY[::-1], np.ones_like(FREQUENCY))
    with pytest.raises(MeasurementError):
        margins(FREQUENCY, np.ones(3))
    with pytest.raises(MeasurementError):
        margins(FREQUENCY, np.full_like(FREQUENCY, np.nan))


def post(case, tmp_path):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "loop.txt")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(ROOT / "bench" / "loop.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_post_prints_the_margin(tmp_path):
    run = post("loop_two_pole.txt", tmp_path)
    assert run.returncode == 0
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["phase_margin_deg"]) == pytest.approx(81.0, abs=0.5)
    assert float(figures["unity_gain_hz"]) == pytest.approx(1.57e5, rel=0.02)
    assert float(figures["dc_gain_db"]) == pytest.approx(60, abs=0.1)


def test_post_fails_on_a_dead_loop(tmp_path):
    run = post("loop_dead.txt", tmp_path)
    assert run.returncode != 0
    assert "phase_margin_deg" not in run.stdout


@pytest.mark.parametrize("case", ["loop_garbled.txt", None])
def test_post_fails_on_a_bad_file(case, tmp_path):
    run = post(case, tmp_path)
    assert run.returncode != 0
    assert "phase_margin_deg" not in run.stdout
