"""Charge of a switching cell's common-source node against the output levels (design-time,
bench/design.toml).

The glitch bench's cells toggle at 200 MS/s with the rest of the array's current added to their
outputs, so that the outputs sit where codes 0, 128 and 255 put them. The lsb cell is cell 0 of the
lsb block, whose other six cells are held on outn, and their current is taken out of outn's. A
cell's common-source node sits at the on switch's gate plus its source-gate voltage, which grows
with its drain's voltage, so the node moves by kappa times the difference of the two outputs
whenever the cell switches. The charge for that move comes from the output the cell switches to,
and the period average of the cell's differential current falls by C kappa (vp - vn) / period in
both directions. The bench prints kappa, the slope of the period averages against vp - vn and the
capacitance C that they give, for each cell type. The real-number model leaves this charge out
(doc/model.rst)."""

import os
import pathlib
import signal
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "bench"))

import numpy as np

import codes
import glitch
import runs
from dacmeas import MeasurementError
from dacmeas.io import read_table
from dacmeas.spectrum import _waveform
from dacmeas.switching import crossings

DECK = ROOT / "bench" / "glitch.sp"
TYPES = ("msb", "lsb")
# the rest of the array's current, 255 units of 8 uA, steered to outp in each run's share
FULL_SCALE = 2.04e-3
LEVELS = {"code_0": 0.0, "code_128": 0.5, "code_255": 1.0}
# the common-source level before an edge is averaged over this long, ending this long before it
LEVEL_AVERAGE = 0.3e-9
LEVEL_GUARD = 0.1e-9
COLUMNS = ["time", "v(ck)"] + [name for kind in TYPES for name in (
    f"i(vsense_{kind}p)", f"i(vsense_{kind}n)", glitch.COMMON_SOURCE[kind], f"v({kind}_outp)", f"v({kind}_outn)")]
# cells held on outn beside the switching one: the lsb block's other six
HELD = {"msb": False, "lsb": True}


def deck(share):
    """The glitch bench with share of the full scale added to each cell's outp and the rest to its
    outn, and a control section that also writes the output voltages."""
    text = DECK.read_text()
    circuit, control = text.split("\n.control", 1)
    if "tran " not in control:
        raise MeasurementError(f"{DECK}: no transient in its control section")
    lines = [circuit, "* the rest of the array's current, so that the outputs sit at a code's levels"]
    for kind in TYPES:
        lines += [f"iarray_{kind}p 0 {kind}_outp dc {FULL_SCALE * share:.6e}",
                  f"iarray_{kind}n 0 {kind}_outn dc {FULL_SCALE * (1 - share):.6e}"]
    vectors = " ".join(COLUMNS[1:])
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {vectors}", "tran 5p 41n 0 10p",
              f"wrdata levels.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _level(time, value, edge):
    stop = edge - LEVEL_GUARD
    return float(np.interp(np.linspace(stop - LEVEL_AVERAGE, stop, 31), time, value).mean())


def _average(time, value, start, stop):
    """Mean of value from start to stop by the trapezoid rule over the points of the run."""
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, value)
    return float(np.trapezoid(values, points) / (stop - start))


def _openings(time, clock, period):
    """Falling clock edges with a level before them and a whole period after them."""
    middle = 0.5 * (clock.max() + clock.min())
    opening = crossings(time, clock, middle, -1)
    return opening[(opening - LEVEL_AVERAGE - LEVEL_GUARD > time[0]) & (opening + period <= time[-1])]


def held_current(time, clock, current_p, current_n, period):
    """Current of the cells held on outn beside a switching cell: the mean level of outn before
    the edges after the first that find the switching cell on outp."""
    time, clock = _waveform(time, clock)
    for value in (current_p, current_n):
        _waveform(time, value)
    opening = _openings(time, clock, period)[1:]
    on_p = np.array([_level(time, current_p, edge) for edge in opening])
    if on_p.size == 0 or on_p.max() <= 0:
        raise MeasurementError("the cell is never on outp before an edge")
    return float(np.mean([_level(time, current_n, edge) for edge in opening[on_p > 0.5 * on_p.max()]]))


def cell_edges(time, clock, current_p, current_n, common_source, period):
    """Period averages of one cell's differential current after each falling clock edge but the
    first, by direction, and its common-source level before the edges, by the side it is on.

    Returns {"on": amps, "off": amps, "p": volts, "n": volts, "edges": count}: the mean period
    average after the edges that turn the cell on (to outp) and off, and the mean common-source
    level while the cell is on outp and on outn."""
    time, clock = _waveform(time, clock)
    for value in (current_p, current_n, common_source):
        _waveform(time, value)
    if not period > 0:
        raise MeasurementError(f"period {period} is not positive")
    difference = np.asarray(current_p, dtype=float) - np.asarray(current_n, dtype=float)
    opening = _openings(time, clock, period)
    found = {"on": [], "off": [], "p": [], "n": []}
    for edge in opening[1:]:
        # a switching cell's settled level changes sign, by at least the larger of the two levels;
        # the spikes of the edge itself can exceed the step at a fast corner
        before = _level(time, difference, edge)
        after = _level(time, difference, edge + period)
        if abs(after - before) < max(abs(after), abs(before)) or np.sign(after) == np.sign(before) \
                or after == before:
            raise MeasurementError(f"the cell does not switch at {edge * 1e9:.2f} ns")
        found["on" if after > 0 else "off"].append(_average(time, difference, edge, edge + period))
        found["p" if before > 0 else "n"].append(_level(time, common_source, edge))
    if any(not values for values in found.values()):
        raise MeasurementError("the cell needs an edge each way after the first update")
    return {**{name: float(np.mean(values)) for name, values in found.items()}, "edges": len(opening) - 1}


def charge_figures(differences, edges, period):
    """kappa, slopes and capacitance of one cell type from runs at several output levels.

    differences holds vp - vn of each run in volts and edges the cell_edges result of the same run.
    kappa is the change of the common-source level between the two sides per volt of vp - vn,
    the slopes are those of the period averages against vp - vn in A/V, and the capacitance is
    minus their mean times the period over kappa, in farads."""
    differences = np.asarray(differences, dtype=float)
    if differences.size < 2 or differences.size != len(edges) or not np.isfinite(differences).all():
        raise MeasurementError(f"{differences.size} levels for {len(edges)} runs, two or more of each needed")
    if np.ptp(differences) < 0.05:
        raise MeasurementError(f"the runs' outputs differ by {np.ptp(differences) * 1e3:.1f} mV, 50 mV needed")
    split = [entry["p"] - entry["n"] for entry in edges]
    kappa = float(np.polyfit(differences, split, 1)[0])
    slopes = {direction: float(np.polyfit(differences, [entry[direction] for entry in edges], 1)[0])
              for direction in ("on", "off")}
    if not np.isfinite(kappa) or kappa <= 0:
        raise MeasurementError(f"the common-source node moves {kappa:.4g} V per volt of its output")
    capacitance = -0.5 * (slopes["on"] + slopes["off"]) * period / kappa
    return {"kappa": kappa, "slope_on": slopes["on"], "slope_off": slopes["off"], "capacitance": capacitance}


def main():
    signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(f"stopped by signal {number}"))
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    for name, share in LEVELS.items():
        runs.write_deck(folder / name, deck(share), header, netlist)
    runs.simulate([folder / name for name in LEVELS])

    tables = {name: read_table(folder / name / "levels.txt", COLUMNS) for name in LEVELS}
    for kind in TYPES:
        differences, edges = [], []
        for name, table in tables.items():
            differences.append(float(np.mean(table[f"v({kind}_outp)"] - table[f"v({kind}_outn)"])))
            current_p, current_n = table[f"i(vsense_{kind}p)"], table[f"i(vsense_{kind}n)"]
            if HELD[kind]:
                current_n = current_n - held_current(table["time"], table["v(ck)"], current_p, current_n,
                                                     codes.PERIOD)
            edges.append(cell_edges(table["time"], table["v(ck)"], current_p, current_n,
                                    table[glitch.COMMON_SOURCE[kind]], codes.PERIOD))
        figures = charge_figures(differences, edges, codes.PERIOD)
        print(f"{kind}_kappa = {figures['kappa']:.4f}")
        print(f"{kind}_slope_on_na_per_v = {figures['slope_on'] * 1e9:.1f}")
        print(f"{kind}_slope_off_na_per_v = {figures['slope_off'] * 1e9:.1f}")
        print(f"{kind}_cs_capacitance_ff = {figures['capacitance'] * 1e15:.1f}")


if __name__ == "__main__":
    main()
