import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import numpy as np

from dacmeas import MeasurementError
from dacmeas.io import read_table
from dacmeas.linearity import peak_errors

LOADS = [f"@r.xcore.xload{side}{n}.rbody[i]" for side in "pn" for n in range(4)]


def main():
    table = read_table(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "static.txt",
                       ["v-sweep", "v(voutp)", "v(voutn)"] + LOADS)
    # the sweep steps a quarter code; whole codes are the points that count
    sweep = table["v-sweep"]
    whole = np.abs(sweep - np.rint(sweep)) < 1e-6
    codes = np.rint(sweep[whole]).astype(int)
    if not np.array_equal(codes, np.arange(256)):
        raise MeasurementError("the sweep does not hold codes 0 to 255 in order")
    table = {name: values[whole] for name, values in table.items()}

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
