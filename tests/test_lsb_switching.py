import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

import spoil

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import lsb_switching as post
from dacmeas import MeasurementError

PERIOD = 5e-9
STEP = 20e-12
LEVEL = 0.7
# ck rises at 1.5 ns and falls at 4 ns in each period, the gates move 0.2 ns after it falls
RISE = 1.5e-9
FALL = 4e-9
DELAY = 0.2e-9


def thermometer(updates):
    """The code after a number of updates: 0 to 7 and back."""
    phase = updates % post.CYCLE
    return phase if phase <= post.CELLS else post.CYCLE - phase


def record(cycles=3, dips=None, stuck=None, swapped=False):
    """A table as the deck writes it. dips maps (update, cell) to the depth of a dip in that cell's
    common-source node, 0.1 to 0.3 ns after the gates move; stuck (cell, update) holds that cell's
    gates from that update on; swapped reverses the order of the data lines."""
    time = np.arange(0, (cycles * post.CYCLE + 1) * PERIOD, STEP)
    phase = np.mod(time - RISE, PERIOD)
    clock = np.where((time >= RISE) & (phase < FALL - RISE), 1.8, 0.0)
    # updates finished at each time
    done = np.clip(np.floor((time - FALL - DELAY) / PERIOD) + 1, 0, None).astype(int)
    code = np.array([thermometer(value) for value in range(done.max() + 1)])[done]
    table = {"time": time, "v(ck)": clock,
             "v(outp)": 0.8e-3 * code, "v(outn)": 0.8e-3 * (post.CELLS - code)}
    for cell in range(post.CELLS):
        position = post.CELLS - 1 - cell if swapped else cell
        on = code > position
        if stuck is not None and stuck[0] == cell:
            held = on[np.searchsorted(done, stuck[1] + 1) - 1]
            on = np.where(done > stuck[1], held, on)
        table[post.GP[cell]] = np.where(on, 0.3, 1.0)
        table[post.GN[cell]] = np.where(on, 1.0, 0.3)
        table[post.COMMON_SOURCE[cell]] = np.full_like(time, LEVEL)
    for (update, cell), depth in (dips or {}).items():
        edge = FALL + update * PERIOD + DELAY
        inside = (time > edge + 0.1e-9) & (time < edge + 0.3e-9)
        table[post.COMMON_SOURCE[cell]][inside] += depth
    return table


def write(table, path):
    names = post.COLUMNS
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([table[name] for name in names]), fmt="%.9e")


def run_post(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(ROOT / "bench" / "lsb_switching.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_stimulus_order():
    assert [post.expected(number) for number in range(14)] == \
        [(cell, 1) for cell in range(7)] + [(cell, -1) for cell in range(6, -1, -1)]
    assert post.expected(14) == (0, 1) and post.expected(27) == (0, -1)


@pytest.mark.parametrize("rise, fall", [(-0.02, -0.035), (-0.05, -0.035)])
def test_known_excursion_found(tmp_path, rise, fall):
    # every switching dips 10 mv; cell 4 dips by fall turning off in the third cycle and cell 2
    # by rise turning on in the second, the worst taken from either; the 80 mv of the first
    # cycle is not read
    dips = {(number, post.expected(number)[0]): -0.01 for number in range(42)}
    dips[(2, 2)] = -0.08
    dips[(14 + 2, 2)] = rise
    dips[(28 + 9, 4)] = fall
    write(record(dips=dips), tmp_path / "lsb_switching.txt")
    run = run_post(tmp_path)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["cs_excursion_rise_mv"]) == pytest.approx(rise * 1e3, abs=0.01)
    assert float(figures["cs_excursion_fall_mv"]) == pytest.approx(fall * 1e3, abs=0.01)
    assert float(figures["cs_excursion_mv"]) == pytest.approx(-min(rise, fall) * 1e3, abs=0.01)


def test_each_cell_read_in_both_directions():
    found = post.measure(record())
    for direction in (1, -1):
        assert [len(values) for values in found[direction]] == [2] * post.CELLS


@pytest.mark.parametrize("stuck", [(5, 14 + 5), (0, 14 + 13), (6, 28 + 7)])
def test_missing_switching_fails(stuck):
    with pytest.raises(MeasurementError, match="should switch alone"):
        post.measure(record(stuck=stuck))


def test_wrong_cell_fails():
    with pytest.raises(MeasurementError, match="should switch alone"):
        post.measure(record(swapped=True))


def test_output_that_does_not_step_fails():
    table = record()
    table["v(outp)"] = np.zeros_like(table["time"])
    table["v(outn)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasurementError, match="differential output"):
        post.measure(table)


def test_too_few_cycles_fail():
    # two cycles leave one switching each way after the first
    with pytest.raises(MeasurementError, match="at least 2"):
        post.measure(record(cycles=2))


def test_missing_switching_fails_the_post(tmp_path):
    write(record(stuck=(3, 14 + 3)), tmp_path / "lsb_switching.txt")
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "cs_excursion" not in run.stdout


def garbled(path):
    write(record(), path)
    spoil.garble(path)


def short_row(path):
    write(record(), path)
    spoil.shorten(path)


def truncated(path):
    write(record(), path)
    spoil.cut(path, 2000)


def without_gates(path):
    table = record()
    with open(path, "w") as handle:
        names = [name for name in post.COLUMNS if "gn" not in name]
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([table[name] for name in names]), fmt="%.9e")


def empty(path):
    path.write_text("")


@pytest.mark.parametrize("make", [garbled, short_row, truncated, without_gates, empty, None])
def test_bad_table_fails(make, tmp_path):
    if make is not None:
        make(tmp_path / "lsb_switching.txt")
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "cs_excursion" not in run.stdout
