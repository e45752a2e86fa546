import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from dacmeas.io import read_table
from dacmeas.loop import margins, return_ratio


def main():
    table = read_table(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "loop.txt",
                       ["frequency", "voltage_in", "voltage_out", "current_through"])
    ratio = return_ratio(table["voltage_in"], table["voltage_out"], table["current_through"])
    result = margins(table["frequency"].real, ratio)

    print(f"dc_gain_db = {result['dc_gain_db']:.2f}")
    if result["unity_gain_hz"] is None:
        print("the loop gain has no crossover, so there is no margin", file=sys.stderr)
        return 1
    print(f"unity_gain_hz = {result['unity_gain_hz']:.4g}")
    print(f"phase_margin_deg = {result['phase_margin_deg']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
