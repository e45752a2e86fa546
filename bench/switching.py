import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import numpy as np

from dacmeas import MeasurementError
from dacmeas.io import read_table
from dacmeas.switching import crossings, excursion

# 64 ua into 100 ohm moves the differential output by 12.8 mv
LEAST_SWING = 5e-3


def events(time, clock, output):
    """Each update as its opening edge, the next closing edge and the direction of the output."""
    middle = 0.5 * (clock.max() + clock.min())
    opening = crossings(time, clock, middle, -1)
    closing = crossings(time, clock, middle, 1)
    result = []
    # the first update leaves the power-up state
    for edge in opening[1:]:
        later = closing[closing > edge]
        if later.size == 0:
            break
        before = np.interp(edge - 0.1e-9, time, output)
        after = np.interp(later[0], time, output)
        if abs(after - before) < LEAST_SWING:
            raise MeasurementError(f"the output moves {abs(after - before) * 1e3:.2f} mV "
                                   f"at the update of {edge * 1e9:.2f} ns")
        result.append((edge, later[0], 1 if after > before else -1))
    return result


def main():
    table = read_table(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "switching.txt",
                       ["time", "v(ck)", "v(outp)", "v(outn)", "v(xcell.common_source)"])
    time = table["time"]
    output = table["v(outp)"] - table["v(outn)"]
    updates = events(time, table["v(ck)"], output)

    worst = {}
    for start, stop, direction in updates:
        moved = excursion(time, table["v(xcell.common_source)"], start, stop)
        worst.setdefault(direction, []).append(moved)
    if len(worst.get(1, [])) < 2 or len(worst.get(-1, [])) < 2:
        raise MeasurementError("fewer than two updates in each direction")

    rise = max(worst[1], key=abs)
    fall = max(worst[-1], key=abs)
    print(f"cs_excursion_rise_mv = {rise * 1e3:.2f}")
    print(f"cs_excursion_fall_mv = {fall * 1e3:.2f}")
    print(f"cs_excursion_mv = {max(abs(rise), abs(fall)) * 1e3:.2f}")


if __name__ == "__main__":
    main()
