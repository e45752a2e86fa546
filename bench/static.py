import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import numpy as np

from dacmeas import MeasurementError
from dacmeas.io import read_table
from dacmeas.linearity import peak_errors

COUNTS = ["v(msb_count)", "v(lsb_count)"]
LOADS = [f"@r.xcore.xload{side}{n}.rbody[i]" for side in "pn" for n in range(4)]


def codes_in_order(msb_count, lsb_count):
    """The indices of the points of codes 0 to 255 in code order, which must hold each code once.
    The msb sweep starts at -1 and holds each count for a half step; those points are left out."""
    counts = np.stack([msb_count, lsb_count])
    halves = np.rint(2 * counts)
    if np.abs(2 * counts - halves).max() > 1e-6 or (halves[1] % 2).any():
        raise MeasurementError("a point holds a count that is no whole or half number")
    kept = np.flatnonzero((halves[0] % 2 == 0) & (halves[0] >= 0))
    codes = (4 * halves[0][kept] + halves[1][kept] / 2).astype(int)
    order = kept[np.argsort(codes, kind="stable")]
    if not np.array_equal(codes[np.argsort(codes, kind="stable")], np.arange(256)):
        raise MeasurementError("the sweep does not hold codes 0 to 255 once each")
    return order


def main():
    table = read_table(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "static.txt",
                       COUNTS + ["v(voutp)", "v(voutn)"] + LOADS)
    # the sweep runs the msb count within each lsb count; the points are put in code order here
    order = codes_in_order(table["v(msb_count)"], table["v(lsb_count)"])
    table = {name: values[order] for name, values in table.items()}

    # the cells steer a constant current, so the two outputs add up to the same at every code;
    # a false operating point of the dc sweep breaks that
    total = table["v(voutp)"] + table["v(voutn)"]
    if np.abs(total - np.median(total)).max() > 0.01 * abs(np.median(total)):
        raise MeasurementError("the outputs' sum moves by more than 1 % over the codes")

    levels = table["v(voutp)"] - table["v(voutn)"]
    dnl, inl = peak_errors(levels)

    # current into the voutp load, its four strips summed
    current_p = sum(table[name] for name in LOADS[:4])
    full_scale = abs(current_p[255] - current_p[0])

    print(f"dnl_lsb = {dnl:.4f}")
    print(f"inl_lsb = {inl:.4f}")
    print(f"full_scale_ma = {full_scale * 1e3:.4f}")


if __name__ == "__main__":
    main()
