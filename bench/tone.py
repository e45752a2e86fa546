import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "bench"))

import codes
from dacmeas.io import read_table
from dacmeas.spectrum import sfdr_dbc

COLUMNS = ["time", "v(voutp)", "v(voutn)", "i(vavdd)", "i(vdvdd)"]


def record_start():
    return codes.update_time(codes.LEAD_IN)


def main():
    table = read_table(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "tone.txt", COLUMNS)
    time = table["time"]
    output = table["v(voutp)"] - table["v(voutn)"]
    start = record_start()
    sfdr = sfdr_dbc(time, output, start, codes.PERIOD, codes.TONE_SAMPLES, codes.TONE_CYCLES)

    # supply power over the record, from the bench sources
    window = (time >= start) & (time <= start + codes.TONE_SAMPLES * codes.PERIOD)
    avdd = float(os.environ["SIGNOFF_VDD"])
    dvdd = float(os.environ["SIGNOFF_VDDD"])
    power = 0.0
    for column, volts in (("i(vavdd)", avdd), ("i(vdvdd)", dvdd)):
        current = -table[column]
        power += volts * _mean(time[window], current[window])

    print(f"sfdr_dbc = {sfdr:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")


def _mean(time, value):
    return float((0.5 * (value[1:] + value[:-1]) * (time[1:] - time[:-1])).sum() / (time[-1] - time[0]))


if __name__ == "__main__":
    main()
