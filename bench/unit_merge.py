"""Eight separate unit sources against one instance of m = 8 and mult = 8, as the whole-circuit
benches simulate the drawn cell's unit group (layout/active_netlist.py): 100 groups of each, at the
corner's bias, four fixed seeds and one run without mismatch (design-time, bench/design.toml)."""

import os
import pathlib
import signal
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "bench"))

import numpy as np

import model
import runs
from dacmeas import MeasurementError
from dacmeas.io import read_table

GROUPS = 100
SEEDS = {"seed_a": 11, "seed_b": 12, "seed_c": 13, "seed_d": 14}
# the unit source of msb_cell as drawn (spice/msb_cell.sp, the extraction's X13)
UNIT = "sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58"
# drains 0.4 V below AVDD, where the model bench's dc run finds the cell's unit drain (1.34 to 1.45 V)
DRAIN_BELOW_AVDD = 0.4


def deck():
    lines = ["bhadac unit merge, eight separate units against one instance of m = 8",
             "vavdd avdd 0 {vdd}",
             "vref_source vref_source 0 {vref}",
             "rvref vref_source vref 1k",
             "xbias avdd 0 vref vbp vbc vlow voff dac_bias",
             f"vdrain drain 0 {{vdd - {DRAIN_BELOW_AVDD}}}",
             "vstep step 0 0"]
    for group in range(GROUPS):
        lines += [f"xunit{group}_{unit} separate{group} vbp avdd avdd {UNIT}" for unit in range(8)]
        lines += [f"vseparate{group} separate{group} drain 0",
                  f"xmerged{group} merged{group} vbp avdd avdd {UNIT} m=8 mult=8",
                  f"vmerged{group} merged{group} drain 0"]
    currents = " ".join(f"i(v{kind}{group})" for group in range(GROUPS) for kind in ("separate", "merged"))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "dc vstep 0 0.001 0.001",
              f"wrdata currents.txt {currents}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def currents(folder):
    names = [f"i(v{kind}{group})" for group in range(GROUPS) for kind in ("separate", "merged")]
    table = read_table(folder / "currents.txt", ["v-sweep"] + names)
    return ({kind: np.array([table[f"i(v{kind}{group})"][0] for group in range(GROUPS)])
             for kind in ("separate", "merged")})


def spread_pct(values):
    """Sample standard deviation over the mean's magnitude, in percent."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.isfinite(values).all() or values.mean() == 0:
        raise MeasurementError(f"no spread of {values.size} values")
    return values.std(ddof=1) / abs(values.mean()) * 100


def main():
    signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(f"stopped by signal {number}"))
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folders = [folder / "nominal"]
    runs.write_deck(folder / "nominal", deck(), header, netlist)
    for name, seed in SEEDS.items():
        runs.write_deck(folder / name, deck(), model.mismatch_header(header, folder, seed, f"header_{name}.spice"),
                        netlist)
        folders.append(folder / name)
    runs.simulate(folders)

    nominal = currents(folder / "nominal")
    if np.ptp(nominal["separate"]) > 0 or np.ptp(nominal["merged"]) > 0:
        raise MeasurementError("the groups differ without mismatch")
    drawn = [currents(folder / name) for name in SEEDS]
    separate = np.concatenate([draw["separate"] for draw in drawn])
    merged = np.concatenate([draw["merged"] for draw in drawn])
    print(f"group_current_ua = {abs(nominal['separate'][0]) * 1e6:.4f}")
    print(f"nominal_difference_ppm = {(nominal['merged'][0] / nominal['separate'][0] - 1) * 1e6:.3f}")
    print(f"groups = {separate.size}")
    print(f"spread_separate_pct = {spread_pct(separate):.4f}")
    print(f"spread_merged_pct = {spread_pct(merged):.4f}")


if __name__ == "__main__":
    main()
