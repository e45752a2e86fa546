import os
import pathlib
import signal
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "bench"))

import numpy as np

import codes
import model
import runs
from dacmeas import MeasurementError
from dacmeas.io import read_table
from dacmeas.spectrum import bins, own_error, sfdr_dbc, spur_dbfs

DECK = ROOT / "bench" / "tone.sp"
COLUMNS = ["time", "v(voutp)", "v(voutn)", "v(dvdd)", "i(vavdd)", "i(vdvdd)"]

# peak of the square wave on dvdd in each run, 100 mVpp in the noisy one
SQUARE = {"quiet": 0.0, "noisy": 0.05}
QUIET_SWING = 0.03
NOISY_SWING = 0.08


def record_start():
    return codes.update_time(codes.LEAD_IN)


def record_codes():
    """The code before the record and the record's own codes, one a period."""
    return codes.tone()[codes.LEAD_IN - 1:]


def largest_spur(time, output, start):
    power = np.abs(bins(time, output, start, codes.PERIOD, codes.TONE_SAMPLES))[1:] ** 2
    power[codes.TONE_CYCLES - 1] = 0
    return int(np.argmax(power)) + 1


def read_records(folder):
    records = {name: read_table(folder / name / "tone.txt", COLUMNS) for name in SQUARE}
    start = record_start()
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
    return records


def output(table):
    return table["time"], table["v(voutp)"] - table["v(voutn)"]


def supply_spur(records):
    # both runs have the same stimulus and start, so their records are aligned by construction
    start = record_start()
    return spur_dbfs(*output(records["quiet"]), *output(records["noisy"]), start, start,
                     codes.PERIOD, codes.TONE_SAMPLES, codes.TONE_CYCLES)


def power(table, avdd, dvdd):
    """Mean power from the bench's avdd and dvdd sources over the record."""
    time = table["time"]
    start = record_start()
    window = (time >= start) & (time <= start + codes.TONE_SAMPLES * codes.PERIOD)
    if window.sum() < 2:
        raise MeasurementError("no samples in the record")
    total = 0.0
    for column, volts in (("i(vavdd)", avdd), ("i(vdvdd)", dvdd)):
        total += volts * _mean(time[window], -table[column][window])
    return total


def _mean(time, value):
    return float((0.5 * (value[1:] + value[:-1]) * (time[1:] - time[:-1])).sum() / (time[-1] - time[0]))


def figures(time, value):
    """SFDR, largest spur bin and the circuit's own error of one output record."""
    start = record_start()
    error, error_bin = own_error(time, value, start, codes.PERIOD, record_codes(), codes.TONE_CYCLES)
    return {"sfdr": sfdr_dbc(time, value, start, codes.PERIOD, codes.TONE_SAMPLES, codes.TONE_CYCLES),
            "spur_bin": largest_spur(time, value, start), "own_error": error, "own_error_bin": error_bin}


def main():
    signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(f"stopped by signal {number}"))
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # the quiet and the noisy tone and the model's block runs side by side
    for name, square in SQUARE.items():
        runs.write_deck(folder / name, DECK, header, netlist, [f".param square = {square}"])
    runs.simulate([folder / name for name in SQUARE] + model.nominal_decks(folder, header, netlist))
    records = read_records(folder)

    # the model with the nominal parameters of the corner, as the transistor tone has no mismatch
    parameters = model.nominal(folder)
    program = model.compile_model(folder)
    behaviour = model.run_model(program, folder / "model", parameters, model.played(codes.tone()),
                                **model.nominal_draw(parameters))

    transistor = figures(*output(records["quiet"]))
    modelled = figures(*behaviour)
    watts = power(records["quiet"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"]))
    print(f"sfdr_dbc = {transistor['sfdr']:.2f}")
    print(f"power_mw = {watts * 1e3:.3f}")
    print(f"spur_dbfs = {supply_spur(records):.2f}")
    print(f"sfdr_model_dbc = {modelled['sfdr']:.2f}")
    print(f"gap_db = {abs(transistor['sfdr'] - modelled['sfdr']):.2f}")
    print(f"spur_bin_transistor = {transistor['spur_bin']}")
    print(f"spur_bin_model = {modelled['spur_bin']}")
    print(f"own_error_transistor_dbc = {transistor['own_error']:.2f}")
    print(f"own_error_bin_transistor = {transistor['own_error_bin']}")
    print(f"own_error_model_dbc = {modelled['own_error']:.2f}")
    print(f"own_error_bin_model = {modelled['own_error_bin']}")


if __name__ == "__main__":
    main()
