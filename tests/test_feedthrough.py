import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

import spoil

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import feedthrough as post
from dacmeas import MeasurementError

STEP = 10e-12
SUPPLY = 1.8
RAMP = 60e-12
# ck rises at 2 ns, the lines change every 5 ns from 10 ns with a buffer delay
CK_RISE = 2e-9
FIRST = 10.1e-9
# code 248 held: msb30..0 high, lsb6..0 low
HELD = 248
HIGH = [1] * 31 + [0] * 7


def record(changes=8, lsb=1.6e-3, pulses=None, code=HELD, skew=None):
    """A table as the deck writes it. pulses maps a change's number to a list of (start after the
    change, width, area in LSB ns) triangles added to outp; skew delays one line's changes."""
    time = np.arange(0, FIRST + changes * post.PERIOD + 0.9e-9, STEP)
    clock = SUPPLY * np.clip((time - CK_RISE) / RAMP, 0, 1)
    table = {"time": time, "v(avdd)": np.full_like(time, SUPPLY),
             "v(ck)": clock, "v(ckb)": SUPPLY - clock}
    for number, (name, high) in enumerate(zip(post.LINES, HIGH)):
        delay = skew[1] if skew is not None and skew[0] == number else 0.0
        done = sum(np.clip((time - FIRST - delay - change * post.PERIOD) / RAMP + 0.5, 0, 1)
                   for change in range(changes))
        phase = np.mod(done, 2)
        moved = np.where(phase <= 1, phase, 2 - phase)
        table[name] = SUPPLY * (1 - moved if high else moved)
    unit = lsb / 2
    outp = np.full_like(time, code * unit)
    for change, triangles in (pulses or {}).items():
        for start, width, area in triangles:
            middle = FIRST + change * post.PERIOD + start + width / 2
            height = 2 * area * 1e-9 * lsb / width
            outp += height * np.clip(1 - np.abs(time - middle) / (width / 2), 0, None)
    table["v(outp)"] = outp
    table["v(outn)"] = np.full_like(time, (post.UNITS - code) * unit)
    return table


def write(table, path):
    with open(path, "w") as handle:
        handle.write(" ".join(post.COLUMNS) + "\n")
        np.savetxt(handle, np.column_stack([table[name] for name in post.COLUMNS]), fmt="%.9e")


def run_post(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(ROOT / "bench" / "feedthrough.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def figures(run):
    assert run.returncode == 0, run.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in run.stdout.splitlines())}


def test_changes_found_with_direction():
    found = post.changes(record()["time"], record())
    assert [round(edge * 1e9, 2) for edge, _ in found] == [10.1 + 5 * number for number in range(8)]
    # 248 to 7 first, then back
    assert [units for _, units in found] == [-241, 241] * 4


def test_quiet_record_reads_zero():
    areas, peaks, lsb = post.measure(record())
    assert lsb == pytest.approx(1.6e-3, rel=1e-6)
    assert max(areas[1] + areas[-1]) == pytest.approx(0, abs=1e-9)
    assert max(peaks) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("lsb", [1.6e-3, 1.9e-3])
def test_known_pulses_of_both_signs(tmp_path, lsb):
    # falling changes: +0.03 at change 2, and at change 6 a positive and a negative lobe of 0.02
    # each, net zero; rising: -0.05 at change 5; every other change a small +0.004
    pulses = {number: [(0.2e-9, 0.4e-9, 0.004)] for number in range(8)}
    pulses[2] = [(0.2e-9, 0.4e-9, 0.03)]
    pulses[5] = [(0.3e-9, 0.6e-9, -0.05)]
    pulses[6] = [(0.2e-9, 0.4e-9, 0.02), (1.0e-9, 0.4e-9, -0.02)]
    write(record(lsb=lsb, pulses=pulses), tmp_path / "feedthrough.txt")
    found = figures(run_post(tmp_path))
    assert found["lsb_mv"] == pytest.approx(lsb * 1e3, rel=1e-4)
    assert found["area_fall_lsb_ns"] == pytest.approx(0.04, abs=2e-4)
    assert found["area_rise_lsb_ns"] == pytest.approx(0.05, abs=2e-4)
    assert found["area_lsb_ns"] == pytest.approx(0.05, abs=2e-4)
    # 0.05 LSB ns over a triangle of 0.6 ns
    assert found["peak_lsb"] == pytest.approx(2 * 0.05 / 0.6, abs=1e-3)


def test_worst_area_on_the_fall(tmp_path):
    # the worse pulse after a falling change: the worst is picked from either direction
    pulses = {number: [(0.2e-9, 0.4e-9, 0.004)] for number in range(8)}
    pulses[2] = [(0.2e-9, 0.4e-9, 0.06)]
    pulses[5] = [(0.3e-9, 0.6e-9, -0.05)]
    write(record(pulses=pulses), tmp_path / "feedthrough.txt")
    found = figures(run_post(tmp_path))
    assert found["area_fall_lsb_ns"] == pytest.approx(0.06, abs=2e-4)
    assert found["area_rise_lsb_ns"] == pytest.approx(0.05, abs=2e-4)
    assert found["area_lsb_ns"] == pytest.approx(0.06, abs=2e-4)


def test_pulse_after_the_period_not_read():
    # a pulse that starts 5.2 ns after a change belongs to the next one
    areas, _, _ = post.measure(record(pulses={3: [(5.2e-9, 0.4e-9, 0.03)]}))
    assert max(areas[1]) == pytest.approx(0, abs=1e-9)
    assert max(areas[-1]) == pytest.approx(0.03, abs=2e-4)


def test_code_change_fails():
    # one lsb cell follows its line at change 3 and stays: the latches did not hold
    table = record()
    table["v(outp)"] = table["v(outp)"] + 1.6e-3 * (table["time"] > FIRST + 3 * post.PERIOD + 0.3e-9)
    with pytest.raises(MeasurementError, match="do not hold"):
        post.measure(table)


def test_latches_with_another_code_fail():
    with pytest.raises(MeasurementError, match="holds"):
        post.measure(record(code=247))


@pytest.mark.parametrize("changes", [0, 1, 3])
def test_too_few_changes_fail(changes):
    with pytest.raises(MeasurementError):
        post.measure(record(changes=changes))


def test_three_changes_fail_the_post(tmp_path):
    write(record(changes=3), tmp_path / "feedthrough.txt")
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "at least 2" in run.stderr
    assert "area" not in run.stdout


def test_ck_not_high_fails():
    table = record()
    dip = (table["time"] > 27e-9) & (table["time"] < 27.3e-9)
    table["v(ck)"][dip] = 1.0
    with pytest.raises(MeasurementError, match="ck is not high"):
        post.measure(table)


def test_ckb_not_low_fails():
    table = record()
    table["v(ckb)"][table["time"] > 40e-9] = 0.5
    with pytest.raises(MeasurementError, match="ckb is not low"):
        post.measure(table)


def test_ck_never_low_fails():
    table = record()
    table["v(ck)"][:] = SUPPLY
    with pytest.raises(MeasurementError, match="never low"):
        post.measure(table)


def test_line_that_does_not_toggle_fails():
    table = record()
    table["v(lsb3)"][:] = 0.0
    with pytest.raises(MeasurementError, match="does not toggle"):
        post.measure(table)


def test_line_out_of_step_fails():
    with pytest.raises(MeasurementError, match="not at once"):
        post.measure(record(skew=(12, 0.5e-9)))


def garbled(path):
    write(record(), path)
    spoil.garble(path)


def short_row(path):
    write(record(), path)
    spoil.shorten(path)


def truncated(path):
    # the record stops 2 ns into the last period
    write(record(), path)
    spoil.cut(path, 4720)


def without_ck(path):
    table = record()
    names = [name for name in post.COLUMNS if name != "v(ck)"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([table[name] for name in names]), fmt="%.9e")


def with_nan(path):
    table = record()
    table["v(outn)"][3000] = np.nan
    write(table, path)


def empty(path):
    path.write_text("")


@pytest.mark.parametrize("make", [garbled, short_row, truncated, without_ck, with_nan, empty, None])
def test_bad_table_fails(make, tmp_path):
    if make is not None:
        make(tmp_path / "feedthrough.txt")
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "MeasurementError" in run.stderr
    assert "area" not in run.stdout
