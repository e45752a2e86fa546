import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "bench"))

import codes
from dacmeas import MeasurementError
from dacmeas.conversion import worst_error_lsb
from dacmeas.io import read_table
from dacmeas.switching import crossings


def main():
    table = read_table(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "convert.txt",
                       ["time", "v(voutp)", "v(voutn)", "v(clk)"])
    sequence = codes.convert()
    updates = [codes.update_time(index) for index in range(len(sequence))]
    error = worst_error_lsb(table["time"], table["v(voutp)"] - table["v(voutn)"], updates, sequence)
    setup, hold = applied_window(table["time"], table["v(clk)"], codes.convert_times(len(sequence)))
    print(f"error_lsb = {error:.3f}")
    print(f"code_setup_ns = {setup * 1e9:.3f}")
    print(f"code_hold_ns = {hold * 1e9:.3f}")


def applied_window(time, clock, changes):
    """Least setup and hold of the code changes at the CLK pin's rising edges, as applied."""
    edges = crossings(time, clock, 0.5 * (clock.max() + clock.min()), 1)
    setup, hold = [], []
    for change in changes:
        after = edges[edges > change]
        before = edges[edges <= change]
        if after.size == 0 or before.size == 0:
            raise MeasurementError(f"no CLK edge on both sides of the code change at {change * 1e9:.2f} ns")
        setup.append(after[0] - change)
        hold.append(change - before[-1])
    return min(setup), min(hold)


if __name__ == "__main__":
    main()
