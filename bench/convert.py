import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "bench"))

import codes
from dacmeas.conversion import worst_error_lsb
from dacmeas.io import read_table


def main():
    table = read_table(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "convert.txt",
                       ["time", "v(voutp)", "v(voutn)"])
    sequence = codes.convert()
    updates = [codes.update_time(index) for index in range(len(sequence))]
    error = worst_error_lsb(table["time"], table["v(voutp)"] - table["v(voutn)"], updates, sequence)
    print(f"error_lsb = {error:.3f}")


if __name__ == "__main__":
    main()
