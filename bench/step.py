import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "bench"))

import numpy as np

import codes
from dacmeas import MeasurementError
from dacmeas.io import read_table
from dacmeas.settle import clock_step, settle_time
from dacmeas.switching import glitch_area


def level(time, value, start, end):
    window = (time >= start) & (time <= end)
    if window.sum() < 2:
        raise MeasurementError(f"no samples between {start:.3e} and {end:.3e} s")
    return float(np.interp(end, time, value))


def main():
    table = read_table(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "step.txt",
                       ["time", "v(voutp)", "v(voutn)", "v(clk)"])
    time = table["time"]
    output = table["v(voutp)"] - table["v(voutn)"]
    hold = codes.STEP_HOLD
    period = codes.PERIOD

    # settled levels at the end of each hold; the sequence is 0, 255, 7, 8
    def settled(index):
        end = codes.update_time(index + 1) - 0.1e-9
        return level(time, output, end - period, end)

    zero = settled(hold - 1)
    full = settled(2 * hold - 1)
    seven = settled(3 * hold - 1)
    eight = settled(4 * hold - 1)
    lsb = (full - zero) / 255

    # the updating edge is the falling clk edge at the pin, where the latches open
    edge = _falling_edge(time, table["v(clk)"], codes.update_time(3 * hold) - 1e-9)
    settle = settle_time(time, output, edge, eight, 0.5 * abs(lsb))
    if settle is None:
        raise MeasurementError("the code 7 to 8 step never settles within 0.5 LSB")
    print(f"settle_ns = {settle * 1e9:.3f}")

    # major-carry glitch, net area after the output crosses halfway, and its peak
    stop = codes.update_time(4 * hold) - 0.1e-9
    area = glitch_area(time, output, edge, stop, seven, eight)
    window = (time >= edge) & (time <= stop)
    peak = output[window][np.argmax(np.abs(output[window] - eight))] - eight
    print(f"glitch_area_lsb_ns = {area / abs(lsb) * 1e9:.3f}")
    print(f"glitch_peak_lsb = {peak / abs(lsb):.2f}")

    # step at each rising clk edge in the hold of code 8, against its settled level
    step = clock_step(time, output, table["v(clk)"], edge, stop, eight)
    print(f"ck_step_lsb = {abs(step) / abs(lsb):.3f}")


def _falling_edge(time, clock, after):
    middle = 0.5 * (clock.max() + clock.min())
    above = clock > middle
    for index in np.nonzero(above[:-1] & ~above[1:])[0]:
        if time[index] >= after:
            fraction = (clock[index] - middle) / (clock[index] - clock[index + 1])
            return float(time[index] + fraction * (time[index + 1] - time[index]))
    raise MeasurementError("no falling clk edge at the 7 to 8 step")


if __name__ == "__main__":
    main()
