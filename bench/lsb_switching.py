import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import numpy as np

from dacmeas import MeasurementError
from dacmeas.io import read_table
from dacmeas.switching import crossings, excursion

CELLS = 7
# thermometer code 0 to 7 and back: 14 updates a cycle
CYCLE = 2 * CELLS
# 8 ua into 100 ohm moves the differential output by 1.6 mv
LEAST_SWING = 0.8e-3
# the levels before an update are read this long before its opening edge
BEFORE = 0.1e-9

COMMON_SOURCE = [f"v(xcells.common_source{cell})" for cell in range(CELLS)]
GP = [f"v(xcells.gp{cell})" for cell in range(CELLS)]
GN = [f"v(xcells.gn{cell})" for cell in range(CELLS)]
COLUMNS = ["time", "v(ck)", "v(outp)", "v(outn)"] + COMMON_SOURCE + GP + GN


def expected(number):
    """The cell and direction (+1 on to outp, -1 back to outn) of update number."""
    step = number % CYCLE
    if step < CELLS:
        return step, 1
    return CYCLE - 1 - step, -1


def updates(time, clock):
    """Each update as its opening edge and the next closing edge."""
    middle = 0.5 * (clock.max() + clock.min())
    opening = crossings(time, clock, middle, -1)
    closing = crossings(time, clock, middle, 1)
    result = []
    for edge in opening:
        later = closing[closing > edge]
        if later.size == 0:
            break
        result.append((edge, later[0]))
    return result


def steered(table, time, cell):
    """+1 where the cell's current goes to outp (gp below gn), -1 where it goes to outn."""
    return np.interp(time, table["time"], table[GN[cell]] - table[GP[cell]]) > 0


def measure(table):
    """Signed common-source excursions by direction, each cell's own switchings after the first
    cycle, with every update checked against the stimulus."""
    time = table["time"]
    output = table["v(outp)"] - table["v(outn)"]
    found = {1: [[] for _ in range(CELLS)], -1: [[] for _ in range(CELLS)]}
    # the first cycle leaves the power-up state
    for number, (start, stop) in enumerate(updates(time, table["v(ck)"])):
        if number < CYCLE:
            continue
        cell, direction = expected(number)
        at = f"the update of {start * 1e9:.2f} ns"
        moved = [other for other in range(CELLS)
                 if steered(table, start - BEFORE, other) != steered(table, stop, other)]
        if moved != [cell]:
            switched = ", ".join(str(other) for other in moved) or "none"
            raise MeasurementError(f"cell {cell} should switch alone at {at}; "
                                   f"pairs that switched: {switched}")
        if steered(table, stop, cell) != (direction > 0):
            raise MeasurementError(f"cell {cell} switches the wrong way at {at}")
        step = np.interp(stop, time, output) - np.interp(start - BEFORE, time, output)
        if step * direction < LEAST_SWING:
            raise MeasurementError(f"the differential output moves {step * 1e3:.2f} mV at {at}, "
                                   f"{direction * LEAST_SWING * 1e3:+.1f} mV or more expected")
        found[direction][cell].append(excursion(time, table[COMMON_SOURCE[cell]], start, stop))

    for direction, name in ((1, "on"), (-1, "off")):
        for cell, values in enumerate(found[direction]):
            if len(values) < 2:
                raise MeasurementError(f"cell {cell} switches {name} at {len(values)} updates "
                                       f"after the first cycle, at least 2 needed")
    return found


def main():
    table = read_table(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "lsb_switching.txt", COLUMNS)
    found = measure(table)
    rise = max((value for values in found[1] for value in values), key=abs)
    fall = max((value for values in found[-1] for value in values), key=abs)
    print(f"cs_excursion_rise_mv = {rise * 1e3:.2f}")
    print(f"cs_excursion_fall_mv = {fall * 1e3:.2f}")
    print(f"cs_excursion_mv = {max(abs(rise), abs(fall)) * 1e3:.2f}")


if __name__ == "__main__":
    main()
