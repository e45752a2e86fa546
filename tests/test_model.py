import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import model
from dacmeas import MeasurementError
from dacmeas import parameters as extraction

PERIOD = 5e-9
STEPS = 16
STEP = PERIOD / STEPS


def clock_and_cell(delay=0.2e-9, ramp=0.1e-9, current=64e-6, edges=6):
    """A clock that falls at whole periods and a cell that turns on at odd edges, off at even ones."""
    time = np.arange(0, (edges + 1) * PERIOD, 1e-12)
    phase = np.mod(time, PERIOD)
    clock = np.where(phase < PERIOD / 2, 0.0, 1.8)
    share = np.zeros_like(time)
    for number in range(1, edges + 1):
        start = number * PERIOD + delay
        rising = np.clip((time - start) / ramp, 0, 1)
        inside = (time >= number * PERIOD) & (time < (number + 1) * PERIOD)
        share[inside] = rising[inside] if number % 2 else 1 - rising[inside]
    return time, clock, current * share, current * (1 - share)


def test_edges_known_ramp():
    time, clock, current_p, current_n = clock_and_cell()
    result = extraction.edges(time, clock, current_p, current_n, PERIOD, STEPS)
    on, off = result["on"], result["off"]
    assert on["current"] == pytest.approx(64e-6, rel=1e-3)
    assert on["delay"] == pytest.approx(0.25e-9, abs=2e-12)
    assert off["delay"] == pytest.approx(0.25e-9, abs=2e-12)

    # first step: 200 ps off then 100 ps of ramp and 12.5 ps on, averaged over 312.5 ps
    assert on["shape"][0, 0] == pytest.approx((50 + 12.5) / 312.5, abs=2e-3)
    assert on["shape"][1, 0] == pytest.approx(1 - (50 + 12.5) / 312.5, abs=2e-3)
    assert off["shape"][0, 0] == pytest.approx(1 - (50 + 12.5) / 312.5, abs=2e-3)
    assert np.allclose(on["shape"][:, 1:], [[1], [0]], atol=1e-6)

    # the slope over the first step is its whole rise over its length
    assert on["slope"][0, 0] == pytest.approx(1 / 312.5, rel=1e-3)
    assert off["slope"][0, 0] == pytest.approx(-1 / 312.5, rel=1e-3)


def test_edges_late_cell_settles_later():
    time, clock, current_p, current_n = clock_and_cell(delay=0.4e-9)
    result = extraction.edges(time, clock, current_p, current_n, PERIOD, STEPS)
    assert result["on"]["delay"] == pytest.approx(0.45e-9, abs=2e-12)
    assert extraction.settled_steps({"msb": result}) == 2
    time, clock, current_p, current_n = clock_and_cell(delay=0.1e-9)
    assert extraction.settled_steps({"msb": extraction.edges(time, clock, current_p, current_n, PERIOD, STEPS)}) == 1


def test_edges_cell_that_never_switches():
    time, clock, current_p, current_n = clock_and_cell()
    with pytest.raises(MeasurementError):
        extraction.edges(time, clock, 0 * current_p + 64e-6, 0 * current_n, PERIOD, STEPS)


def test_line_fit():
    voltage = np.linspace(0, 0.2, 11)
    current, conductance = extraction.line_fit(voltage, 64e-6 - 2e-8 * voltage)
    assert current == pytest.approx(64e-6)
    assert conductance == pytest.approx(2e-8)
    with pytest.raises(MeasurementError):
        extraction.line_fit([0.1, 0.1, 0.1], [1, 2, 3])


def test_spread():
    values = np.array([1.0, 1.02, 0.98] * 10)
    assert extraction.spread(values) == pytest.approx(values.std(ddof=1))
    assert extraction.spread(-values) == pytest.approx(values.std(ddof=1))
    with pytest.raises(MeasurementError):
        extraction.spread(values[:5])
    with pytest.raises(MeasurementError):
        extraction.spread(np.append(values, np.nan))
    assert extraction.spread_ps(np.array([1e-12, 3e-12] * 10)) == pytest.approx(np.std([1, 3] * 10, ddof=1))


def test_gate_delays_by_cell_and_direction():
    time = np.arange(0, 21e-9, 1e-12)
    clock = np.where(np.mod(time, PERIOD) < PERIOD / 2, 0.0, 1.8)
    low, high = 0.4 + 0 * time, 0.9 + 0 * time
    gates = []
    for late in (100e-12, 130e-12):
        gate = np.full_like(time, 0.9)
        for number, edge in enumerate((5e-9, 10e-9, 15e-9)):
            start = edge + late
            step = np.clip((time - start) / 20e-12, 0, 1)
            inside = time >= edge
            gate[inside] = (0.9 - 0.5 * step[inside]) if number % 2 == 0 else (0.4 + 0.5 * step[inside])
        gates.append(gate)
    delays = extraction.gate_delays(time, clock, low, high, gates)
    assert delays["on"] == pytest.approx([110e-12, 140e-12], abs=1e-12)
    assert delays["off"] == pytest.approx([110e-12, 140e-12], abs=1e-12)


def test_draw_order_and_spread():
    rng = np.random.default_rng(1)
    unit = {"msb": 8e-6, "lsb": 8e-6}
    currents, skews = extraction.draw(rng, unit, 0.0, {"on": 0.0, "off": 0.0})
    assert currents == pytest.approx([64e-6] * 31 + [8e-6] * 7)
    assert skews.shape == (38, 2) and not skews.any()
    rng = np.random.default_rng(2)
    many = np.array([extraction.draw(rng, unit, 0.01, {"on": 2.0, "off": 4.0})[0] for _ in range(400)])
    assert many[:, :31].std() / 64e-6 == pytest.approx(0.01 / np.sqrt(8), rel=0.1)
    assert many[:, 31:].std() / 8e-6 == pytest.approx(0.01, rel=0.1)


def test_write_parameters_needs_every_cell(tmp_path):
    tables = {kind: {direction: {"shape": np.zeros((2, STEPS)), "slope": np.zeros((2, STEPS))}
                     for direction in extraction.DIRECTIONS} for kind in extraction.TYPES}
    conductance = {kind: (1e-8, 1e-10) for kind in extraction.TYPES}
    with pytest.raises(MeasurementError):
        extraction.write_parameters(tmp_path / "p.txt", PERIOD, STEPS, 1, 100, conductance, np.ones(37),
                               np.zeros((37, 2)), tables)
    with pytest.raises(MeasurementError):
        extraction.write_parameters(tmp_path / "p.txt", PERIOD, STEPS, STEPS + 1, 100, conductance, np.ones(38),
                               np.zeros((38, 2)), tables)


def reference(vectors, currents, skews, tables, conductance, load_ohm, edge_steps):
    """The model's equations in numpy: each step's voutp and voutn over the vectors."""
    state = np.zeros(38, dtype=bool)
    rows = []
    for msb, lsb in vectors:
        next_state = np.array([(msb >> k) & 1 for k in range(31)] + [(lsb >> j) & 1 for j in range(7)], dtype=bool)
        kinds = ["msb"] * 31 + ["lsb"] * 7
        on_p = [(conductance[kind][0] if on else conductance[kind][1]) for kind, on in zip(kinds, next_state)]
        on_n = [(conductance[kind][1] if on else conductance[kind][0]) for kind, on in zip(kinds, next_state)]
        g_p, g_n = 1 / load_ohm + sum(on_p), 1 / load_ohm + sum(on_n)
        for step in range(STEPS):
            i_p = i_n = 0.0
            for k in range(38):
                if state[k] == next_state[k] or step >= edge_steps:
                    i_p += currents[k] * next_state[k]
                    i_n += currents[k] * (not next_state[k])
                else:
                    direction = "on" if next_state[k] else "off"
                    entry = tables[kinds[k]][direction]
                    skew = skews[k, 0 if next_state[k] else 1]
                    i_p += currents[k] * (entry["shape"][0, step] - skew * entry["slope"][0, step])
                    i_n += currents[k] * (entry["shape"][1, step] - skew * entry["slope"][1, step])
            rows.append((i_p / g_p, i_n / g_n))
        state = next_state
    return np.array(rows)


def thermometer(code):
    return (1 << (code >> 3)) - 1, (1 << (code & 7)) - 1


@pytest.mark.parametrize("pattern", ["thermometer", "scattered"])
def test_model_follows_its_equations(tmp_path, pattern):
    rng = np.random.default_rng(3)
    currents = np.concatenate([64e-6 * (1 + 0.01 * rng.standard_normal(31)),
                               8e-6 * (1 + 0.01 * rng.standard_normal(7))])
    skews = 3.0 * rng.standard_normal((38, 2))
    edge_steps = 3
    tables = {}
    for kind in extraction.TYPES:
        tables[kind] = {}
        for direction in extraction.DIRECTIONS:
            rise = np.concatenate([rng.uniform(0, 1, edge_steps), np.ones(STEPS - edge_steps)])
            shape = np.array([rise, 1 - rise + 0.05 * rng.standard_normal(STEPS)])
            if direction == "off":
                shape = shape[::-1]
            shape[:, edge_steps:] = [[1], [0]] if direction == "on" else [[0], [1]]
            slope = 1e-3 * rng.standard_normal((2, STEPS))
            tables[kind][direction] = {"shape": shape, "slope": slope}
    conductance = {"msb": (2e-7, 3e-9), "lsb": (4e-8, 1e-9)}
    if pattern == "thermometer":
        vectors = [thermometer(code) for code in (0, 255, 7, 8, 8, 127, 128, 3, 200)]
    else:
        vectors = [(int(rng.integers(0, 2 ** 31)), int(rng.integers(0, 2 ** 7))) for _ in range(8)]
    (tmp_path / "vectors.txt").write_text("".join(f"{m:08x} {l:02x}\n" for m, l in vectors))
    extraction.write_parameters(tmp_path / "model_parameters.txt", PERIOD, STEPS, edge_steps, 100.0,
                           conductance, currents, skews, tables)

    program = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "tests" / "cases" / "model_vectors_tb.sv"),
                    str(ROOT / "model" / "bhadac_model.sv")], check=True)
    subprocess.run(["vvp", "-n", str(program)], cwd=tmp_path, check=True, capture_output=True)
    samples = np.loadtxt(tmp_path / "samples.txt")[: len(vectors) * STEPS, 1:]
    expected = reference(vectors, currents, skews, tables, conductance, 100.0, edge_steps)
    assert samples.shape == expected.shape
    assert np.allclose(samples, expected, rtol=1e-7, atol=1e-12)


def test_model_stops_on_a_short_parameter_file(tmp_path):
    (tmp_path / "model_parameters.txt").write_text("period_ps 5000\nsteps 16\n")
    (tmp_path / "vectors.txt").write_text("0 0\n")
    program = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "tests" / "cases" / "model_vectors_tb.sv"),
                    str(ROOT / "model" / "bhadac_model.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(program)], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode != 0 or "FATAL" in run.stdout + run.stderr


def test_parallel_draws_keep_order_and_pick_the_lowest_in_both_orders():
    for values in ([50.0, 61.0, 62.0, 63.0, 64.0, 65.0, 66.0], [66.0, 65.0, 64.0, 63.0, 62.0, 61.0, 50.0]):
        kept = []
        figures, worst = model.parallel_draws(len(values), 3, lambda index, worker: values[index],
                                              lambda index, worker: kept.append((index, worker)))
        assert figures == values
        assert worst == values.index(50.0)
        assert kept[-1] == (worst, worst % 3)


def test_parallel_draws_first_of_equal_lowest_and_failures():
    values = [60.0, 55.0, 70.0, 55.0]
    figures, worst = model.parallel_draws(len(values), 2, lambda index, worker: values[index],
                                          lambda index, worker: None)
    assert worst == 1

    def broken(index, worker):
        if index == 2:
            raise MeasurementError("vvp exited with code 1")
        return 60.0

    with pytest.raises(MeasurementError):
        model.parallel_draws(6, 2, broken, lambda index, worker: None)
    with pytest.raises(MeasurementError):
        model.parallel_draws(3, 2, lambda index, worker: float("nan"), lambda index, worker: None)


def test_played_repeats_the_record_after_it():
    sequence = [9, 8, 1, 2, 3, 4, 5, 6, 7, 8, 9]
    assert model.played(sequence, lead_in=2, after=3) == sequence + [1, 2, 3]
    assert model.played(sequence, lead_in=2, after=3)[:len(sequence)] == sequence
    with pytest.raises(MeasurementError):
        model.played([9, 8, 1], lead_in=2, after=3)
