import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from dacmeas.clock import clock_delay, transition_times
from dacmeas.io import read_table

# the first two clock periods are left out while the bias and the latches settle
SETTLED = 10e-9


def main():
    table = read_table(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "clock_delay.txt",
                       ["time", "v(clk)", "v(ck)"])
    rise, fall, duty = clock_delay(table["time"], table["v(clk)"], table["v(ck)"], SETTLED)
    print(f"ck_delay_rise_ps = {rise * 1e12:.1f}")
    print(f"ck_delay_fall_ps = {fall * 1e12:.1f}")
    print(f"ck_duty_error_ps = {duty * 1e12:.1f}")
    rise_time, fall_time = transition_times(table["time"], table["v(ck)"], SETTLED)
    print(f"ck_rise_time_ps = {rise_time * 1e12:.1f}")
    print(f"ck_fall_time_ps = {fall_time * 1e12:.1f}")


if __name__ == "__main__":
    main()
