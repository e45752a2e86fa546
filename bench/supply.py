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
from dacmeas.spectrum import spur_dbfs

COLUMNS = ["time", "v(voutp)", "v(voutn)", "v(dvdd)"]


def main():
    table = read_table(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "supply.txt", COLUMNS)
    time = table["time"]
    output = table["v(voutp)"] - table["v(voutn)"]

    # the square wave must be absent from the first record and present in the second
    dvdd = table["v(dvdd)"]
    quiet = (time >= codes.SUPPLY_QUIET_START) & (time < codes.SUPPLY_SQUARE_START)
    noisy = time >= codes.SUPPLY_NOISY_START
    if quiet.sum() < 2 or noisy.sum() < 2:
        raise MeasurementError("the run does not reach both records")
    if np.ptp(dvdd[quiet]) > 0.03 or np.ptp(dvdd[noisy]) < 0.08:
        raise MeasurementError(f"dvdd swings {np.ptp(dvdd[quiet]):.3f} V in the quiet record and "
                               f"{np.ptp(dvdd[noisy]):.3f} V in the noisy one")

    spur = spur_dbfs(time, output, time, output, codes.SUPPLY_QUIET_START, codes.SUPPLY_NOISY_START,
                     codes.PERIOD, codes.TONE_SAMPLES, codes.TONE_CYCLES)
    print(f"spur_dbfs = {spur:.2f}")


if __name__ == "__main__":
    main()
