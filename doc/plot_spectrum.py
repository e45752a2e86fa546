import argparse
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
from dacmeas.spectrum import bins, sfdr_dbc


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source", type=pathlib.Path)
    parser.add_argument("target", type=pathlib.Path)
    parser.add_argument("--model", action="store_true",
                        help="the model bench's samples of the 4096-sample 47.02 MHz tone")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    if arguments.model:
        samples = np.loadtxt(arguments.source, ndmin=2)
        time, output = samples[:, 0], samples[:, 1]
        length, cycles = 4096, 963
    else:
        table = read_table(arguments.source, ["time", "v(voutp)", "v(voutn)"])
        time, output = table["time"], table["v(voutp)"] - table["v(voutn)"]
        length, cycles = codes.TONE_SAMPLES, codes.TONE_CYCLES
    start = codes.update_time(codes.LEAD_IN)
    amplitude = np.abs(bins(time, output, start, codes.PERIOD, length))
    sfdr = sfdr_dbc(time, output, start, codes.PERIOD, length, cycles)

    # dBFS against the measured tone
    level = 20 * np.log10(np.maximum(amplitude[1:], 1e-12) / amplitude[cycles])
    frequency = np.arange(1, len(amplitude)) / (length * codes.PERIOD) / 1e6

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.vlines(frequency, -140, level, linewidth=1.2 if length < 1000 else 0.4)
    axes.set_ylim(-120 if length > 1000 else -100, 5)
    axes.set_xlim(0, 100)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBFS")
    tone = cycles / (length * codes.PERIOD) / 1e6
    axes.set_title(f"{arguments.title}{tone:.2f} MHz, {length} samples at 200 MS/s, SFDR {sfdr:.1f} dBc",
                   fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.target)


if __name__ == "__main__":
    main()
