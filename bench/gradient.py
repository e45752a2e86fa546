"""The real-number model with a gradient of the unit current over the cell array (design-time,
bench/design.toml, make gradient).

Each cell takes its place in layout/cell_array_places.txt, or in one of two other orders of the
same msb places (dacmeas.places), and each unit its error under a gradient of 1 % across the array
in x, in y, or a bowl of 1 % from the centre to a corner (dacmeas.gradients). The nominal cells of
the corner come from the model bench's block runs, without mismatch or skew. For each order and
gradient the bench gives the static INL of the cell currents, also with each lsb cell an eighth of
an msb cell, the SFDR, second and third harmonic of the 47.02 MHz tone played by the model in
Icarus, and the second harmonic of the static levels of the same codes, sampled and held, and
writes the table in reStructuredText to gradient.rst, which make gradient copies to
doc/gradient_table.rst.
"""

import os
import pathlib
import resource
import signal
import sys
import textwrap

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "bench"))

import numpy as np

import codes
import model
import runs
from dacmeas import MeasurementError
from dacmeas import gradients, places
from dacmeas.parameters import LSB_CELLS, MSB_CELLS, UNITS_PER_MSB
from dacmeas.spectrum import bins

PLACES = ROOT / "layout" / "cell_array_places.txt"
SAMPLES = model.TONE_SAMPLES
CYCLES = model.TONE_CYCLES
NONE = "none"
# points a period of the held static levels
POINTS = 64
ORDERS = {NONE: places.ORDERS["drawn"], **places.ORDERS}
SHAPES = {NONE: lambda points: np.zeros(len(points)), **gradients.GRADIENTS}


def harmonic_bin(order, samples=SAMPLES, cycles=CYCLES):
    """Bin of a harmonic of the tone, folded about half the clock frequency."""
    folded = order * cycles % samples
    return min(folded, samples - folded)


def tone_figures(time, output, start):
    """SFDR, second and third harmonic in dBc, and the largest spur's bin."""
    power = np.abs(bins(time, output, start, codes.PERIOD, SAMPLES)) ** 2
    signal = power[CYCLES]
    others = power.copy()
    others[[0, CYCLES]] = 0
    if signal == 0 or others.max() == 0:
        raise MeasurementError("no signal or no spur to compare")
    spur = int(np.argmax(others))
    return {"sfdr_dbc": float(10 * np.log10(signal / others[spur])),
            "hd2_dbc": float(10 * np.log10(power[harmonic_bin(2)] / signal)),
            "hd3_dbc": float(10 * np.log10(power[harmonic_bin(3)] / signal)),
            "spur_bin": spur}


def static_hd2(levels, sequence):
    """Second harmonic in dBc of the static levels, sampled once a code and held for each period."""
    codes_played = np.asarray(sequence)
    record = np.fft.rfft(levels[codes_played[codes.LEAD_IN:codes.LEAD_IN + SAMPLES]])
    sampled = 20 * np.log10(abs(record[harmonic_bin(2)]) / abs(record[CYCLES]))
    points = np.arange(codes_played.size * POINTS)
    time = codes.update_time(0) + points * (codes.PERIOD / POINTS)
    spectrum = np.abs(bins(time, levels[codes_played[points // POINTS]], codes.update_time(codes.LEAD_IN),
                           codes.PERIOD, SAMPLES))
    held = 20 * np.log10(spectrum[harmonic_bin(2)] / spectrum[CYCLES])
    return float(sampled), float(held)


COLUMNS = [("inl_lsb", "INL (LSB)", "{:.3f}"), ("inl_equal_lsb", "INL, equal units (LSB)", "{:.3f}"),
           ("sfdr_dbc", "SFDR (dBc)", "{:.2f}"), ("hd2_dbc", "HD2 (dBc)", "{:.2f}"), ("hd3_dbc", "HD3 (dBc)", "{:.2f}"),
           ("spur_bin", "largest spur bin", "{}"), ("hd2_sampled_dbc", "HD2, static levels sampled (dBc)", "{:.2f}"),
           ("hd2_held_dbc", "HD2, static levels held (dBc)", "{:.2f}")]


def table_rst(rows, parameters, cpu_s):
    lines = ["Gradients over the cell array", "=============================", "",
             "Written by ``make gradient`` (bench/gradient.py, doc/model.rst, Gradients over the array): the",
             "real-number model at tt with the nominal cells of its block runs, no mismatch and no skew, each",
             "unit's current changed by a gradient of 1 % across the array in x or in y, or by a bowl of 1 % from",
             "the centre to a corner, with the msb cells in their drawn places, row by row, or nearest first.",
             "INL is static, the cells summed per code, against the endpoint line; equal units puts each lsb",
             "cell at an eighth of an msb cell. SFDR, HD2 and HD3 are of the 47.02 MHz tone in Icarus; the",
             "static levels' HD2 is that of the same codes without the model's edges, sampled once a code or",
             "held for each period.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    table = [["order", "gradient"] + [title for _, title, _ in COLUMNS]]
    table += [[order, gradient] + [form.format(figures[name]) for name, _, form in COLUMNS]
              for (order, gradient), figures in rows.items()]
    for row in table:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    lines += [""] + textwrap.wrap(
        f"Nominal cells: msb {parameters['current']['msb'] * 1e6:.3f} uA, lsb {parameters['current']['lsb'] * 1e6:.4f} "
        f"uA. Tone of {CYCLES} cycles in {SAMPLES} samples, its second harmonic in bin {harmonic_bin(2)} and its "
        f"third in bin {harmonic_bin(3)}. The bench took {cpu_s:.0f} s of CPU, its block runs included.", 100)
    return "\n".join(lines) + "\n"


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(f"stopped by signal {number}"))
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    runs.simulate(model.nominal_decks(folder, header, netlist))
    parameters = model.nominal(folder)
    model.print_parameters(parameters)

    drawn = places.read(PLACES)
    program = model.compile_model(folder)
    sequence = model.played(codes.tone(SAMPLES, CYCLES))
    start = codes.update_time(codes.LEAD_IN)
    skews = np.zeros((MSB_CELLS + LSB_CELLS, 2))

    msb, lsb = parameters["current"]["msb"], parameters["current"]["lsb"]
    cases = [(NONE, NONE)] + [(order, gradient) for order in places.ORDERS for gradient in gradients.GRADIENTS]
    rows = {}
    for order, gradient in cases:
        units = places.units(ORDERS[order](drawn))
        currents = gradients.cell_currents(msb, lsb, units, SHAPES[gradient])
        equal = gradients.cell_currents(msb, msb / UNITS_PER_MSB, units, SHAPES[gradient])
        time, output = model.run_model(program, folder / f"{order}_{gradient}", parameters, sequence,
                                       currents=currents, skews=skews)
        sampled, held = static_hd2(gradients.static_levels(currents), sequence)
        figures = {"inl_lsb": gradients.static_inl(currents), "inl_equal_lsb": gradients.static_inl(equal),
                   **tone_figures(time, output, start), "hd2_sampled_dbc": sampled, "hd2_held_dbc": held}
        rows[order, gradient] = figures
        for name, value in figures.items():
            print(f"{order}_{gradient}_{name} = {value:.4f}" if name != "spur_bin" else
                  f"{order}_{gradient}_{name} = {value}")

    print(f"\n{'order':<14} {'gradient':<9} " + " ".join(f"{name:>13}" for name, _, _ in COLUMNS))
    for (order, gradient), figures in rows.items():
        cells = [f"{form.format(figures[name]):>13}" for name, _, form in COLUMNS]
        print(f"{order:<14} {gradient:<9} " + " ".join(cells))
    cpu_s = cpu_seconds()
    (folder / "gradient.rst").write_text(table_rst(rows, parameters, cpu_s))
    print(f"\ncpu_s = {cpu_s:.1f}")


if __name__ == "__main__":
    main()
