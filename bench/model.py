import os
import pathlib
import re
import shutil
import signal
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "bench"))

import numpy as np

import codes
import runs
from dacmeas import MeasurementError
from dacmeas import parameters as extraction
from dacmeas.io import read_table
from dacmeas.spectrum import sfdr_dbc

# the model's output holds its average over each eighth of a period, which scales the spectrum up to
# half the clock frequency by sinc(1/16) at most, 0.06 dB
STEPS = 8

# mismatch: fixed seeds for the kit's draws in the block runs and for the model's draws
KIT_MISMATCH_SEED = 7
MODEL_DRAW_SEED = 47021
DRAWS = 100
# the draws go four at a time, each worker in a folder of its own, in the order of the seed's stream
WORKERS = 4
UNIT_SAMPLES = 256
# the delay run's operating point grows with the square of its cells: 50 cells took 80 s, 100
# took 270 s, so the delay spread comes from five lsb blocks, 35 cells, with a sampling error of
# about 12 % (four blocks, 28 cells, would give 14 %)
DELAY_BLOCKS = 5
# the dc run turns on all seven cells of the lsb block, so each lsb figure is the block's seventh
SWEPT_CELLS = {"msb": 1, "lsb": extraction.LSB_CELLS}

TONE_SAMPLES = 4096
TONE_CYCLES = 963

SOURCES = [ROOT / "model" / "model_tb.sv", ROOT / "model" / "bhadac_model.sv", ROOT / "rtl" / "dac_decoder.sv"]


def mismatch_header(header, folder, seed=KIT_MISMATCH_SEED, name="header_mismatch.spice"):
    """The corner's header with the kit's mismatch turned on and a fixed seed."""
    text = pathlib.Path(header).read_text()
    text, switched = re.subn(r"(?im)^\.param\s+mc_mm_switch\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text)
    text, seeded = re.subn(r"(?im)^(\.option.*\bseed\s*=\s*)\d+", rf"\g<1>{seed}", text)
    if switched != 1 or seeded != 1:
        raise MeasurementError(f"{header}: no MC_MM_SWITCH=0 line or no seed option to set")
    path = folder / name
    path.write_text(text)
    return path


def units_deck(drain_voltage):
    lines = ["bhadac model units, unit sources with their own mismatch, drains held at the cell's level",
             "vavdd avdd 0 {vdd}",
             "vref_source vref_source 0 {vref}",
             "rvref vref_source vref 1k",
             "xbias avdd 0 vref vbp vbc vlow voff dac_bias",
             f"vdrain drain 0 {drain_voltage:.6f}"]
    for unit in range(UNIT_SAMPLES):
        lines += [f"xunit{unit} source{unit} vbp avdd avdd sky130_fd_pr__pfet_01v8 w=5 l=2 "
                  "ad=1.45 as=1.45 pd=10.58 ps=10.58",
                  f"vsense{unit} source{unit} drain 0"]
    currents = " ".join(f"i(vsense{unit})" for unit in range(UNIT_SAMPLES))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vdrain {drain_voltage:.6f} {drain_voltage + 0.002:.6f} 0.001",
              f"wrdata units.txt {currents}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def delay_gates():
    """The outp switch gate of each cell of the delay run, block by block."""
    return [f"v(xcells{block}.gp{cell})" for block in range(DELAY_BLOCKS) for cell in range(extraction.LSB_CELLS)]


def delays_deck():
    lines = ["bhadac model delays, lsb blocks whose cells have their own mismatch, toggled at 200 MS/s",
             "vavdd avdd 0 {vdd}",
             "vdvdd dvdd 0 {vddd}",
             "vref_source vref_source 0 {vref}",
             "rvref vref_source vref 1k",
             "xbias avdd 0 vref vbp vbc vlow voff dac_bias",
             "* the latches open as ck falls at 5 and 10 ns; data turns the cells on, then off",
             "vck ck_source 0 pulse(0 {vddd} 2.5n 80p 80p 2.42n 5n)",
             "rck ck_source ck 10",
             "vckb ckb_source 0 pulse({vddd} 0 2.5n 80p 80p 2.42n 5n)",
             "rckb ckb_source ckb 10",
             "vdata data_source 0 pulse(0 {vddd} 3n 60p 60p 4.94n 10n)",
             "rdata data_source data 20",
             "voutp outp 0 0.1",
             "voutn outn 0 0.1"]
    data = " ".join(["data"] * extraction.LSB_CELLS)
    for block in range(DELAY_BLOCKS):
        lines.append(f"xcells{block} avdd dvdd 0 ck ckb {data} vbp vbc vlow voff outp outn lsb_cells")
    gates = " ".join(delay_gates())
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"save v(ck) v(vlow) v(voff) {gates}",
              "tran 10p 13n 0 20p",
              f"wrdata delays.txt v(ck) v(vlow) v(voff) {gates}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed(log, name):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if not match:
        raise MeasurementError(f"no {name} in the dc run's log")
    return float(match[1])


def nominal_decks(folder, header, netlist):
    """The block runs of the nominal parameters: edges of one cell of each type, and dc."""
    runs.write_deck(folder / "edges", ROOT / "bench" / "glitch.sp", header, netlist)
    runs.write_deck(folder / "dc", ROOT / "bench" / "model_dc.sp", header, netlist)
    return [folder / "edges", folder / "dc"]


def nominal(folder):
    """Cell currents, conductances, load and edges at the corner, no mismatch, from the block runs."""
    log = (folder / "dc" / "run.log").read_text(errors="replace")
    result = {"load_ohm": printed(log, "load_ohm"), "unit_drain_v": printed(log, "lsb_unit_drain"),
              "current": {}, "conductance": {}}
    for kind in extraction.TYPES:
        on = read_table(folder / "dc" / f"{kind}_on.txt", ["v-sweep", f"i(v{kind}p)"])
        off = read_table(folder / "dc" / f"{kind}_off.txt", ["v-sweep", f"i(v{kind}n)"])
        window = on["v-sweep"] <= 0.21
        current, conductance_on = extraction.line_fit(on["v-sweep"][window], on[f"i(v{kind}p)"][window])
        _, conductance_off = extraction.line_fit(off["v-sweep"][window], off[f"i(v{kind}n)"][window])
        if current <= 0:
            raise MeasurementError(f"the {kind} cell drives {current:.3g} A into its outp")
        cells = SWEPT_CELLS[kind]
        result["current"][kind] = current / cells
        result["conductance"][kind] = (conductance_on / cells, conductance_off / cells)

    columns = ["time", "v(ck)"]
    for kind in extraction.TYPES:
        columns += [f"i(vsense_{kind}p)", f"i(vsense_{kind}n)"]
    table = read_table(folder / "edges" / "glitch.txt", columns)
    result["edges"] = {kind: extraction.edges(table["time"], table["v(ck)"], table[f"i(vsense_{kind}p)"],
                                         table[f"i(vsense_{kind}n)"], codes.PERIOD, STEPS)
                       for kind in extraction.TYPES}
    result["edge_steps"] = extraction.settled_steps(result["edges"])
    return result


def spreads(folder):
    """Spread of the unit current and of the latch and driver delay, from the kit's mismatch."""
    names = [f"i(vsense{unit})" for unit in range(UNIT_SAMPLES)]
    units = read_table(folder / "units" / "units.txt", names)
    unit_spread = extraction.spread([units[name][0] for name in names])

    names = delay_gates()
    table = read_table(folder / "delays" / "delays.txt", ["time", "v(ck)", "v(vlow)", "v(voff)"] + names)
    delays = extraction.gate_delays(table["time"], table["v(ck)"], table["v(vlow)"], table["v(voff)"],
                                    [table[name] for name in names])
    return unit_spread, {direction: extraction.spread_ps(values) for direction, values in delays.items()}


def played(sequence, lead_in=codes.LEAD_IN, after=4):
    """The sequence with the record's first codes played again after it. The model's output is
    read between its samples, so the record's last period takes in a little of the next code,
    which must be the one that the repeated tone would play."""
    if len(sequence) < lead_in + after:
        raise MeasurementError(f"{len(sequence)} codes hold no record of {after} codes after a lead-in of {lead_in}")
    return list(sequence) + list(sequence[lead_in:lead_in + after])


def compile_model(folder):
    program = folder / "model.vvp"
    command = ["iverilog", "-g2012", f"-Pmodel_tb.STEPS={STEPS}", "-o", str(program)] + [str(s) for s in SOURCES]
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0:
        raise MeasurementError(f"iverilog exited with code {run.returncode}: {run.stderr.strip()}")
    return program


def run_model(program, folder, parameters, sequence, **draw):
    """The model's differential output over a code sequence, for one set of currents and skews."""
    folder.mkdir(parents=True, exist_ok=True)
    extraction.write_parameters(folder / "model_parameters.txt", codes.PERIOD, STEPS, parameters["edge_steps"],
                           parameters["load_ohm"], parameters["conductance"], draw["currents"],
                           draw["skews"], parameters["edges"])
    (folder / "codes.txt").write_text("\n".join(str(code) for code in sequence) + "\n")
    run = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise MeasurementError(f"vvp exited with code {run.returncode}: {(run.stdout + run.stderr).strip()}")
    samples = np.loadtxt(folder / "samples.txt", ndmin=2)
    if samples.shape[1] != 2 or samples.shape[0] < 2:
        raise MeasurementError(f"{folder / 'samples.txt'}: no samples")
    return samples[:, 0], samples[:, 1]


def nominal_draw(parameters):
    currents = np.array([parameters["current"]["msb"]] * extraction.MSB_CELLS
                        + [parameters["current"]["lsb"]] * extraction.LSB_CELLS)
    return {"currents": currents, "skews": np.zeros((extraction.MSB_CELLS + extraction.LSB_CELLS, 2))}


def print_parameters(parameters):
    print(f"msb_current_ua = {parameters['current']['msb'] * 1e6:.3f}")
    print(f"lsb_current_ua = {parameters['current']['lsb'] * 1e6:.4f}")
    for kind in extraction.TYPES:
        on, off = parameters["conductance"][kind]
        print(f"{kind}_conductance_on_ns = {on * 1e9:.4g}")
        print(f"{kind}_conductance_off_ns = {off * 1e9:.4g}")
        for direction in extraction.DIRECTIONS:
            print(f"{kind}_delay_{direction}_ps = {parameters['edges'][kind][direction]['delay'] * 1e12:.1f}")
    print(f"load_ohm = {parameters['load_ohm']:.3f}")
    print(f"edge_steps = {parameters['edge_steps']}")


def parallel_draws(count, workers, run, keep):
    """Figures of draws 0 to count - 1 in their order, and the index of the lowest, the first of
    equals. Worker k runs draws k, k + workers, ...; run(index, worker) returns a draw's figure, and
    keep(index, worker) is called at once for each new lowest, while the worker's folder holds it."""
    figures = [None] * count
    worst = [None]
    lock = threading.Lock()
    failed = threading.Event()

    def work(worker):
        try:
            for index in range(worker, count, workers):
                if failed.is_set():
                    return
                figure = run(index, worker)
                with lock:
                    figures[index] = figure
                    if worst[0] is None or (figure, index) < worst[0]:
                        worst[0] = (figure, index)
                        keep(index, worker)
        except BaseException:
            failed.set()
            raise

    with ThreadPoolExecutor(workers) as pool:
        for done in [pool.submit(work, worker) for worker in range(workers)]:
            done.result()
    if any(figure is None or not np.isfinite(figure) for figure in figures):
        raise MeasurementError("a model draw gave no figure")
    return figures, worst[0][1]


def main():
    signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(f"stopped by signal {number}"))
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # the block runs side by side; the units hold their drains at the level that the dc run finds
    mismatched = mismatch_header(header, folder)
    runs.write_deck(folder / "delays", delays_deck(), mismatched, netlist)
    runs.simulate(nominal_decks(folder, header, netlist) + [folder / "delays"])
    parameters = nominal(folder)
    runs.write_deck(folder / "units", units_deck(parameters["unit_drain_v"]), mismatched, netlist)
    runs.simulate([folder / "units"])
    unit_spread, delay_spread = spreads(folder)
    print_parameters(parameters)
    print(f"unit_spread_pct = {unit_spread * 100:.3f}")
    for direction in extraction.DIRECTIONS:
        print(f"delay_spread_{direction}_ps = {delay_spread[direction]:.3f}")

    program = compile_model(folder)
    sequence = played(codes.tone(TONE_SAMPLES, TONE_CYCLES))
    start = codes.update_time(codes.LEAD_IN)
    unit_current = {"msb": parameters["current"]["msb"] / extraction.UNITS_PER_MSB,
                    "lsb": parameters["current"]["lsb"]}

    time, output = run_model(program, folder / "nominal", parameters, sequence, **nominal_draw(parameters))
    print(f"sfdr_nominal_dbc = {sfdr_dbc(time, output, start, codes.PERIOD, TONE_SAMPLES, TONE_CYCLES):.2f}")

    rng = np.random.default_rng(MODEL_DRAW_SEED)
    draws = [extraction.draw(rng, unit_current, unit_spread, delay_spread) for _ in range(DRAWS)]

    def run(index, worker):
        currents, skews = draws[index]
        time, output = run_model(program, folder / f"draw{worker}", parameters, sequence,
                                 currents=currents, skews=skews)
        return sfdr_dbc(time, output, start, codes.PERIOD, TONE_SAMPLES, TONE_CYCLES)

    def keep(index, worker):
        shutil.copy(folder / f"draw{worker}" / "model_parameters.txt", folder / "worst_parameters.txt")
        shutil.copy(folder / f"draw{worker}" / "samples.txt", folder / "worst_samples.txt")

    figures, _ = parallel_draws(DRAWS, WORKERS, run, keep)
    for worker in range(WORKERS):
        (folder / f"draw{worker}" / "samples.txt").unlink(missing_ok=True)
    print(f"draws = {len(figures)}")
    print(f"sfdr_median_dbc = {np.median(figures):.2f}")
    print(f"sfdr_dbc = {min(figures):.2f}")


if __name__ == "__main__":
    main()
