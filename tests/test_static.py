import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import static
from dacmeas import MeasurementError


def nested_sweep():
    # msb count from -1 to 31 in half steps within each lsb count, as the deck sweeps them
    msb, lsb = np.meshgrid(np.arange(-2, 63) / 2, np.arange(8))
    return msb.ravel(), lsb.ravel().astype(float)


def test_points_come_out_in_code_order():
    msb, lsb = nested_sweep()
    order = static.codes_in_order(msb, lsb)
    assert np.array_equal(8 * msb[order] + lsb[order], np.arange(256))
    assert (msb[order] >= 0).all()


def test_a_missing_code_fails():
    msb, lsb = nested_sweep()
    with pytest.raises(MeasurementError):
        static.codes_in_order(msb[:-1], lsb[:-1])


def test_a_repeated_code_fails():
    msb, lsb = nested_sweep()
    msb[40] = msb[42]
    with pytest.raises(MeasurementError):
        static.codes_in_order(msb, lsb)


def test_a_fractional_count_fails():
    msb, lsb = nested_sweep()
    msb[100] += 0.25
    with pytest.raises(MeasurementError):
        static.codes_in_order(msb, lsb)


def write_sweep(folder, step_at=None, false_root=False):
    lsb_volts = 8e-6 * 100
    names = ["v-sweep", "v(msb_count)", "v(lsb_count)", "v(voutp)", "v(voutn)"] + static.LOADS
    rows = [" ".join(names)]
    msb, lsb = nested_sweep()
    for index, (m, l) in enumerate(zip(msb, lsb)):
        code = 8 * max(0, int(np.floor(m))) + int(l)
        level = code + (0.3 if step_at is not None and code >= step_at else 0.0)
        p, n = level * lsb_volts / 2, (255 - level) * lsb_volts / 2
        if false_root and index == 300:
            p, n = 1.0, 1.0
        rows.append(" ".join(f"{value:.12e}" for value in [m, m, l, p, n] + [p / 400] * 4 + [n / 400] * 4))
    (folder / "static.txt").write_text("\n".join(rows) + "\n")


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "bench" / "static.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_post_finds_a_planted_step(tmp_path):
    write_sweep(tmp_path, step_at=128)
    run = post(tmp_path)
    assert run.returncode == 0, run.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in run.stdout.splitlines())}
    assert figures["dnl_lsb"] == pytest.approx(1.3 / (255.3 / 255) - 1, abs=2e-4)
    assert figures["full_scale_ma"] == pytest.approx(255.3 * 8e-3 / 2, abs=1e-4)


@pytest.mark.parametrize("garbled", ["false_root", "missing"])
def test_post_fails_on_a_bad_sweep(tmp_path, garbled):
    if garbled == "false_root":
        write_sweep(tmp_path, false_root=True)
    run = post(tmp_path)
    assert run.returncode != 0
    assert "dnl_lsb" not in run.stdout
