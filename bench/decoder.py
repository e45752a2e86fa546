import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import numpy as np

from dacmeas import MeasurementError
from dacmeas import parameters as extraction

RTL = ROOT / "rtl" / "dac_decoder.sv"
MODEL = ROOT / "model" / "bhadac_model.sv"

# ideal cells for the model in the decoder bench: 8 ua units, 100 ohm loads, no output conductance,
# and a step edge, so that its settled output is the code exactly
UNIT_AMPS = 8e-6
LOAD_OHMS = 100.0


def figure(text, name):
    """The count that a bench prints once as "name = N"."""
    values = re.findall(rf"(?m)^{name} = (.*)$", text)
    if len(values) != 1:
        raise MeasurementError(f"{len(values)} lines of {name} in the bench output, 1 expected")
    if not re.fullmatch(r"\d+", values[0].strip()):
        raise MeasurementError(f"{name} = {values[0]} is not a count")
    return int(values[0])


def ideal_parameters(path):
    steps = 8
    step = {"on": np.array([[1.0] * steps, [0.0] * steps]), "off": np.array([[0.0] * steps, [1.0] * steps])}
    tables = {kind: {direction: {"shape": shape, "slope": 0 * shape} for direction, shape in step.items()}
              for kind in extraction.TYPES}
    currents = [extraction.UNITS_PER_MSB * UNIT_AMPS] * extraction.MSB_CELLS + [UNIT_AMPS] * extraction.LSB_CELLS
    extraction.write_parameters(path, 5e-9, steps, 1, LOAD_OHMS, {kind: (0.0, 0.0) for kind in extraction.TYPES},
                                currents, np.zeros((len(currents), 2)), tables)


def simulate(folder, bench, sources, parameters=()):
    program = folder / f"{bench}.vvp"
    steps = [["iverilog", "-g2012", *(f"-P{bench}.{name}={value}" for name, value in parameters),
              "-o", str(program), str(ROOT / "bench" / f"{bench}.sv")] + [str(source) for source in sources],
             ["vvp", "-n", str(program)]]
    with open(folder / f"{bench}.log", "w") as log:
        for step in steps:
            run = subprocess.run(step, capture_output=True, text=True, cwd=folder)
            log.write(run.stdout + run.stderr)
            if run.returncode != 0:
                raise MeasurementError(f"{step[0]} exited with code {run.returncode}: {run.stderr.strip()}")
    return run.stdout


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    ideal_parameters(folder / "ideal_parameters.txt")
    walk = simulate(folder, "decoder_tb", [RTL, MODEL], [("UNIT_AMPS", UNIT_AMPS), ("LOAD_OHMS", LOAD_OHMS)])
    reset = simulate(folder, "decoder_reset_tb", [RTL])

    # outputs known but wrong in the reset test count as failed checks too
    failures = figure(walk, "failures") + figure(reset, "failures")
    unknown_outputs = figure(reset, "unknown_outputs")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    main()
