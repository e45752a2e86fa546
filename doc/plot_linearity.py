import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "bench"))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from dacmeas.io import read_table
from dacmeas.linearity import transfer
from static import COUNTS, codes_in_order


def main():
    source, target, label = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2]), sys.argv[3]
    table = read_table(source, COUNTS + ["v(voutp)", "v(voutn)"])
    order = codes_in_order(table["v(msb_count)"], table["v(lsb_count)"])
    levels = (table["v(voutp)"] - table["v(voutn)"])[order]
    dnl, inl, _ = transfer(levels)

    figure, axes = plt.subplots(2, 1, figsize=(6, 3.6), dpi=100, sharex=True)
    axes[0].plot(np.arange(255), dnl, linewidth=0.8)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].plot(np.arange(256), inl, linewidth=0.8)
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].set_title(label, fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
