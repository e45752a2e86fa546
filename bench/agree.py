import os
import pathlib
import re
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
from dacmeas.spectrum import bins, joined, sfdr_dbc

# the transistor tone plays its record in four runs side by side, each a quarter of it after the
# same lead-in of eight periods as the whole, so that this bench, which starts after most others
# in a sign-off, ends with them
PARTS = 4


def largest_spur(time, output, start):
    power = np.abs(bins(time, output, start, codes.PERIOD, codes.TONE_SAMPLES))[1:] ** 2
    power[codes.TONE_CYCLES - 1] = 0
    return int(np.argmax(power)) + 1


def part_decks(folder, header, netlist):
    """The tone deck once for each quarter of the record, with its own codes and a shorter run."""
    record = codes.tone()[codes.LEAD_IN:]
    share = len(record) // PARTS
    text = (ROOT / "bench" / "tone.sp").read_text()
    folders = []
    for part in range(PARTS):
        sequence = [record[(part * share + index) % len(record)] for index in range(-codes.LEAD_IN, share)]
        stop = codes.update_time(len(sequence)) + codes.PERIOD
        deck, vectors = re.subn(r"\$ROOT/build/bench/tone\.vec", "part.vec", text)
        deck, runs_found = re.subn(r"(?m)^tran 10p \S+ 0 (\S+)$", rf"tran 10p {stop * 1e9:.0f}n 0 \1", deck)
        if vectors != 1 or runs_found != 1:
            raise MeasurementError("bench/tone.sp no longer holds one tone.vec and one tran line")
        place = folder / f"transistor_{part}"
        runs.write_deck(place, deck, header, netlist)
        (place / "part.vec").write_text(codes.vector_file(sequence))
        folders.append(place)
    return folders


def main():
    signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(f"stopped by signal {number}"))
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # the transistor tone and the model's block runs side by side
    parts = part_decks(folder, header, netlist)
    runs.simulate(parts + model.nominal_decks(folder, header, netlist))
    start = codes.update_time(codes.LEAD_IN)

    records = []
    for place in parts:
        table = read_table(place / "tone.txt", ["time", "v(voutp)", "v(voutn)"])
        records.append((table["time"], table["v(voutp)"] - table["v(voutn)"]))
    transistor = joined(records, start, codes.PERIOD, codes.TONE_SAMPLES)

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
