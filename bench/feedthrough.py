import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import numpy as np

from dacmeas import MeasurementError
from dacmeas.io import read_table
from dacmeas.switching import crossings

PERIOD = 5e-9
UNITS = 255
# data lines and the units that each one steers
LINES = [f"v(msb{line})" for line in range(30, -1, -1)] + [f"v(lsb{line})" for line in range(6, -1, -1)]
WEIGHTS = np.array([8] * 31 + [1] * 7)
COLUMNS = ["time", "v(avdd)", "v(ck)", "v(ckb)", "v(outp)", "v(outn)"] + LINES
# the level before a change is read this long before its first line crosses halfway
BEFORE = 0.1e-9
# every line crosses halfway within this of the first at a change
SKEW = 0.2e-9
# the latches hold: ck above and ckb below these fractions of avdd
HIGH = 0.9
LOW = 0.1
# the held level may move by less than this, in LSB
MOVED = 0.5


def changes(time, table):
    """Each change of the data lines as the time the first line crosses halfway and the units
    that the lines stand for after it less those before it."""
    supply = float(np.mean(table["v(avdd)"]))
    edges = []
    for name in LINES:
        line = table[name]
        if line.max() - line.min() < 0.5 * supply:
            raise MeasurementError(f"{name} swings {(line.max() - line.min()) * 1e3:.0f} mV, "
                                   f"it does not toggle")
        middle = 0.5 * (line.max() + line.min())
        edges.append(sorted([(edge, 1) for edge in crossings(time, line, middle, 1)]
                            + [(edge, -1) for edge in crossings(time, line, middle, -1)]))
    for name, line in zip(LINES, edges):
        if len(line) != len(edges[0]):
            raise MeasurementError(f"{name} changes {len(line)} times, {LINES[0]} {len(edges[0])} times")
    result = []
    for number in range(len(edges[0])):
        at = [line[number][0] for line in edges]
        if max(at) - min(at) > SKEW:
            raise MeasurementError(f"the lines cross from {min(at) * 1e9:.3f} to {max(at) * 1e9:.3f} ns "
                                   f"at change {number + 1}, not at once")
        units = int(sum(weight * line[number][1] for weight, line in zip(WEIGHTS, edges)))
        result.append((min(at), units))
    if not result:
        raise MeasurementError("the data lines never change")
    return result


def held_units(table, at):
    """Units that the data lines stand for at a time."""
    time = table["time"]
    high = []
    for name in LINES:
        line = table[name]
        high.append(np.interp(at, time, line) > 0.5 * (line.max() + line.min()))
    return int(np.dot(WEIGHTS, high))


def measure(table):
    """Area and peak of |v - v_before| in LSB ns and LSB after each change, by the direction of the
    units that the lines stand for (+1 more, -1 fewer), and the LSB in volts."""
    time = table["time"]
    output = table["v(outp)"] - table["v(outn)"]
    found = changes(time, table)
    first = found[0][0]
    last = found[-1][0] - BEFORE + PERIOD
    if first - 1e-9 < time[0] or last > time[-1]:
        raise MeasurementError(f"the changes from {first * 1e9:.2f} ns and their periods to "
                               f"{last * 1e9:.2f} ns are not inside the record")

    # one lsb is the full-scale differential swing over 255. the whole current flows into the two
    # loads at any code, so outp + outn read now is the differential output of code 255 and its
    # negative that of code 0
    before = (time >= first - 1e-9) & (time <= first - BEFORE)
    total = float(np.mean(table["v(outp)"][before] + table["v(outn)"][before]))
    lsb = 2 * total / UNITS
    if lsb < 0.1e-3:
        raise MeasurementError(f"the outputs carry {total * 1e3:.2f} mV together, no current")

    # the latches took the code while ck was low, and hold from before the first change
    supply = table["v(avdd)"]
    loading = time < first - BEFORE
    if not (table["v(ck)"][loading] < LOW * supply[loading]).any():
        raise MeasurementError("ck is never low before the first change, the latches took no code")
    holding = (time >= first - BEFORE) & (time <= last)
    if (table["v(ck)"][holding] < HIGH * supply[holding]).any():
        at = time[holding][np.argmax(table["v(ck)"][holding] < HIGH * supply[holding])]
        raise MeasurementError(f"ck is not high at {at * 1e9:.3f} ns, the latches do not hold")
    if (table["v(ckb)"][holding] > LOW * supply[holding]).any():
        at = time[holding][np.argmax(table["v(ckb)"][holding] > LOW * supply[holding])]
        raise MeasurementError(f"ckb is not low at {at * 1e9:.3f} ns, the latches do not hold")

    code = held_units(table, first - BEFORE)
    held = np.interp(first - BEFORE, time, output)
    if abs(held / lsb - (code - UNITS / 2)) > MOVED:
        raise MeasurementError(f"the output holds {held / lsb:.2f} LSB, code {code} "
                               f"is {code - UNITS / 2:.1f} LSB")

    integrate = getattr(np, "trapezoid", None) or np.trapz
    areas = {1: [], -1: []}
    peaks = []
    for edge, units in found:
        at = f"the change of {edge * 1e9:.2f} ns"
        # one period from the level before the change
        grid = np.linspace(edge - BEFORE, edge - BEFORE + PERIOD, int(round(PERIOD / 1e-12)) + 1)
        window = np.interp(grid, time, output)
        distance = np.abs(window - window[0])
        settled = window[-1]
        if abs(settled - held) > MOVED * lsb:
            raise MeasurementError(f"the output moves {(settled - held) / lsb:+.2f} LSB from the held "
                                   f"code at {at}, the latches do not hold")
        areas[1 if units > 0 else -1].append(float(integrate(distance, grid)) / lsb * 1e9)
        peaks.append(float(distance.max()) / lsb)
    for direction, name in ((1, "rising"), (-1, "falling")):
        if len(areas[direction]) < 2:
            raise MeasurementError(f"{len(areas[direction])} {name} changes, at least 2 needed")
    return areas, peaks, lsb


def main():
    table = read_table(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "feedthrough.txt", COLUMNS)
    areas, peaks, lsb = measure(table)
    rise = max(areas[1])
    fall = max(areas[-1])
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    print(f"area_rise_lsb_ns = {rise:.4f}")
    print(f"area_fall_lsb_ns = {fall:.4f}")
    print(f"peak_lsb = {max(peaks):.4f}")
    print(f"area_lsb_ns = {max(rise, fall):.4f}")


if __name__ == "__main__":
    main()
