import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "bench"))

import codes
from dacmeas.io import read_table
from dacmeas.spectrum import spur_dbfs

COLUMNS = ["time", "v(voutp)", "v(voutn)", "v(dvdd)"]


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    quiet = read_table(folder / "supply_quiet.txt", COLUMNS)
    noisy = read_table(folder / "supply_noisy.txt", COLUMNS)
    start = codes.update_time(codes.LEAD_IN)
    spur = spur_dbfs(quiet["time"], quiet["v(voutp)"] - quiet["v(voutn)"],
                     noisy["time"], noisy["v(voutp)"] - noisy["v(voutn)"],
                     start, start, codes.PERIOD, codes.TONE_SAMPLES, codes.TONE_CYCLES)
    print(f"spur_dbfs = {spur:.2f}")


if __name__ == "__main__":
    main()
