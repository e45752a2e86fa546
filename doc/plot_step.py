import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "bench"))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import codes
from dacmeas.io import read_table
from dacmeas.switching import crossings


def main():
    source, target = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    table = read_table(source, ["time", "v(voutp)", "v(voutn)", "v(clk)"])
    time = table["time"]
    output = table["v(voutp)"] - table["v(voutn)"]

    # the 7 to 8 update, from the falling clk edge that opens the latches
    sequence = codes.step()
    index = next(number for number in range(1, len(sequence)) if sequence[number - 1] == 7 and sequence[number] == 8)
    update = codes.update_time(index)
    falling = crossings(time, table["v(clk)"], 0.5 * (table["v(clk)"].max() + table["v(clk)"].min()), -1)
    edge = falling[np.argmin(np.abs(falling - update))]
    hold = codes.STEP_HOLD
    full_scale = np.interp(codes.update_time(2 * hold) - 0.1e-9, time, output) \
        - np.interp(codes.update_time(hold) - 0.1e-9, time, output)
    lsb = full_scale / 255
    window = (time > edge - 0.5e-9) & (time < edge + 3e-9)
    level = (output[window] - np.interp(edge - 0.1e-9, time, output)) / lsb + 7

    figure, axes = plt.subplots(figsize=(6, 3.0), dpi=100)
    axes.plot((time[window] - edge) * 1e9, level, linewidth=1)
    for bound in (7.5, 8.5):
        axes.axhline(bound, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("time from the falling CLK edge (ns)")
    axes.set_ylabel("output (LSB)")
    axes.set_title("code 7 to 8 step at tt, extracted msb_cell in the core", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
