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
from dacmeas.io import read_table
from dacmeas.spectrum import bins, sfdr_dbc


def largest_spur(time, output, start):
    power = np.abs(bins(time, output, start, codes.PERIOD, codes.TONE_SAMPLES))[1:] ** 2
    power[codes.TONE_CYCLES - 1] = 0
    return int(np.argmax(power)) + 1


def main():
    signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(f"stopped by signal {number}"))
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # the transistor tone and the model's block runs side by side
    runs.write_deck(folder / "transistor", ROOT / "bench" / "tone.sp", header, netlist)
    runs.simulate([folder / "transistor"] + model.nominal_decks(folder, header, netlist))
    start = codes.update_time(codes.LEAD_IN)

    table = read_table(folder / "transistor" / "tone.txt", ["time", "v(voutp)", "v(voutn)"])
    transistor = (table["time"], table["v(voutp)"] - table["v(voutn)"])

    # the model with the nominal parameters of the corner, as the transistor tone has no mismatch
    parameters = model.nominal(folder)
    program = model.compile_model(folder)
    behaviour = model.run_model(program, folder / "model", parameters, codes.tone(),
                                **model.nominal_draw(parameters))

    figures = {name: sfdr_dbc(*record, start, codes.PERIOD, codes.TONE_SAMPLES, codes.TONE_CYCLES)
               for name, record in (("transistor", transistor), ("model", behaviour))}
    print(f"sfdr_transistor_dbc = {figures['transistor']:.2f}")
    print(f"sfdr_model_dbc = {figures['model']:.2f}")
    print(f"spur_bin_transistor = {largest_spur(*transistor, start)}")
    print(f"spur_bin_model = {largest_spur(*behaviour, start)}")
    print(f"gap_db = {abs(figures['transistor'] - figures['model']):.2f}")


if __name__ == "__main__":
    main()
