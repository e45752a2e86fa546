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
    source, target = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    table = read_table(source, ["time", "v(voutp)", "v(voutn)"])
    time = table["time"]
    output = table["v(voutp)"] - table["v(voutn)"]
    start = codes.update_time(codes.LEAD_IN)
    amplitude = np.abs(bins(time, output, start, codes.PERIOD, codes.TONE_SAMPLES))
    sfdr = sfdr_dbc(time, output, start, codes.PERIOD, codes.TONE_SAMPLES, codes.TONE_CYCLES)

    # dBFS against the measured tone
    level = 20 * np.log10(np.maximum(amplitude[1:], 1e-12) / amplitude[codes.TONE_CYCLES])
    frequency = np.arange(1, len(amplitude)) / (codes.TONE_SAMPLES * codes.PERIOD) / 1e6

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.vlines(frequency, -120, level, linewidth=1.2)
    axes.set_ylim(-100, 5)
    axes.set_xlim(0, 100)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBFS")
    axes.set_title(f"23.44 MHz tone, 128 samples at 200 MS/s, SFDR {sfdr:.1f} dBc", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
