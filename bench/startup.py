import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from dacmeas.io import read_table
from dacmeas.startup import settle_time, supply_final_time

# the start-up circuit lets go at 10 % of the 64 ua reference
LEAST_CURRENT = 6.4e-6


def main():
    table = read_table(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "startup.txt",
                       ["time", "supply", "reference"])
    time = table["time"]
    current = abs(table["reference"])
    start = supply_final_time(time, table["supply"])

    settle = None
    if current[-1] >= LEAST_CURRENT:
        settle = settle_time(time, current, start)
    if settle is None:
        print(f"the reference current never settles (ends at {current[-1] * 1e6:.3g} uA)",
              file=sys.stderr)
        return 1
    print(f"reference_ua = {current[-1] * 1e6:.3f}")
    print(f"settle_us = {settle * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
