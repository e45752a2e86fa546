import os
import pathlib
import signal
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "bench"))

import numpy as np

import codes
import runs
from dacmeas import MeasurementError
from dacmeas.io import read_table
from dacmeas.spectrum import spur_dbfs

DECK = ROOT / "bench" / "supply.sp"
COLUMNS = ["time", "v(voutp)", "v(voutn)", "v(dvdd)"]

# peak of the square wave on dvdd in each run, 100 mVpp in the noisy one
SQUARE = {"quiet": 0.0, "noisy": 0.05}
QUIET_SWING = 0.03
NOISY_SWING = 0.08


def write_deck(folder, square, header, netlist):
    runs.write_deck(folder, DECK, header, netlist, [f".param square = {square}"])


def measure(folder):
    records = {name: read_table(folder / name / "supply.txt", COLUMNS) for name in SQUARE}
    start = codes.update_time(codes.LEAD_IN)
    end = start + codes.TONE_SAMPLES * codes.PERIOD

    # the square wave must be absent from the quiet record and present in the noisy one
    swing = {}
    for name, table in records.items():
        window = (table["time"] >= start) & (table["time"] <= end)
        if window.sum() < 2:
            raise MeasurementError(f"the {name} run does not reach its record")
        swing[name] = float(np.ptp(table["v(dvdd)"][window]))
    if swing["quiet"] > QUIET_SWING or swing["noisy"] < NOISY_SWING:
        raise MeasurementError(f"dvdd swings {swing['quiet']:.3f} V in the quiet record and "
                               f"{swing['noisy']:.3f} V in the noisy one")

    # both runs have the same stimulus and start, so their records are aligned by construction
    quiet, noisy = records["quiet"], records["noisy"]
    return spur_dbfs(quiet["time"], quiet["v(voutp)"] - quiet["v(voutn)"],
                     noisy["time"], noisy["v(voutp)"] - noisy["v(voutn)"], start, start,
                     codes.PERIOD, codes.TONE_SAMPLES, codes.TONE_CYCLES)


def main():
    signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(f"stopped by signal {number}"))
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    for name, square in SQUARE.items():
        write_deck(folder / name, square, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    runs.simulate([folder / name for name in SQUARE])
    print(f"spur_dbfs = {measure(folder):.2f}")


if __name__ == "__main__":
    main()
