import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "bench"))

import numpy as np

from dacmeas import MeasurementError
from dacmeas.io import read_table
from dacmeas.switching import crossings, excursion, glitch_charge

# current of each cell, and its common-source node: the lsb cell is cell 0 of the lsb block
CELLS = {"msb": 64e-6, "lsb": 8e-6}
COMMON_SOURCE = {"msb": "v(xmsb.common_source)", "lsb": "v(xlsb.common_source0)"}


def updates(time, clock):
    middle = 0.5 * (clock.max() + clock.min())
    opening = crossings(time, clock, middle, -1)
    # the first update leaves the power-up state; each window ends at the next opening edge
    return list(zip(opening[1:-1], opening[2:]))


def main():
    columns = ["time", "v(ck)"]
    for cell in CELLS:
        columns += [f"i(vsense_{cell}p)", f"i(vsense_{cell}n)", COMMON_SOURCE[cell]]
    table = read_table(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "glitch.txt", columns)
    time = table["time"]
    windows = updates(time, table["v(ck)"])
    if len(windows) < 4:
        raise MeasurementError(f"{len(windows)} updates, at least 4 needed")

    for cell, current in CELLS.items():
        output = table[f"i(vsense_{cell}p)"] - table[f"i(vsense_{cell}n)"]
        common = table[COMMON_SOURCE[cell]]
        figures = {1: [], -1: []}
        for start, stop in windows:
            before = np.interp(start - 0.1e-9, time, output)
            after = np.interp(stop - 0.1e-9, time, output)
            if abs(after - before) < current:
                raise MeasurementError(f"{cell} cell moves {abs(after - before) * 1e6:.1f} uA "
                                       f"at {start * 1e9:.2f} ns, {2 * current * 1e6:.0f} expected")
            direction = 1 if after > before else -1
            middle = crossings(time[(time > start) & (time < stop)],
                               output[(time > start) & (time < stop)],
                               0.5 * (before + after), direction)
            if middle.size == 0:
                raise MeasurementError(f"{cell} output never crosses halfway at {start * 1e9:.2f} ns")
            charge, _ = glitch_charge(time, output, middle[0], start, stop - 0.1e-9)
            figures[direction].append((middle[0] - start, excursion(time, common, start, start + 2.5e-9),
                                       charge))
        for direction, name in ((1, "rise"), (-1, "fall")):
            if len(figures[direction]) < 2:
                raise MeasurementError(f"{cell} cell: fewer than two {name} updates")
            delay, moved, charge = np.array(figures[direction]).mean(axis=0)
            print(f"{cell}_delay_{name}_ps = {delay * 1e12:.1f}")
            print(f"{cell}_cs_excursion_{name}_mv = {moved * 1e3:.2f}")
            print(f"{cell}_glitch_{name}_fc = {charge * 1e15:.3f}")


if __name__ == "__main__":
    main()
