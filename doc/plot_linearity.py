import csv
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


def worst_sample(run):
    """The static run folder and name of the sample with the largest INL in a signoff run's values."""
    with (run / "spec" / "values.csv").open() as handle:
        records = [record for record in csv.DictReader(handle) if record["row"] == "inl"]
    if not records:
        raise SystemExit(f"{run}: no inl row in spec/values.csv")
    where = max(records, key=lambda record: float(record["value"]))["where"]
    return run / "spec" / "static" / where.replace(" ", "_") / "static.txt", where


def main():
    # either a static run's table, the picture and its title, or a signoff run folder and the picture
    if len(sys.argv) == 3:
        source, where = worst_sample(pathlib.Path(sys.argv[1]))
        target, label = pathlib.Path(sys.argv[2]), f"static sample with the largest INL, {where}"
    else:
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
