import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from dacmeas import MeasurementError

RTL = ROOT / "rtl" / "dac_decoder.sv"


def figure(text, name):
    """The count that a bench prints once as "name = N"."""
    values = re.findall(rf"(?m)^{name} = (.*)$", text)
    if len(values) != 1:
        raise MeasurementError(f"{len(values)} lines of {name} in the bench output, 1 expected")
    if not re.fullmatch(r"\d+", values[0].strip()):
        raise MeasurementError(f"{name} = {values[0]} is not a count")
    return int(values[0])


def simulate(folder, bench):
    program = folder / f"{bench}.vvp"
    steps = [["iverilog", "-g2012", "-o", str(program), str(ROOT / "bench" / f"{bench}.sv"), str(RTL)],
             ["vvp", "-n", str(program)]]
    with open(folder / f"{bench}.log", "w") as log:
        for step in steps:
            run = subprocess.run(step, capture_output=True, text=True)
            log.write(run.stdout + run.stderr)
            if run.returncode != 0:
                raise MeasurementError(f"{step[0]} exited with code {run.returncode}: {run.stderr.strip()}")
    return run.stdout


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    walk = simulate(folder, "decoder_tb")
    reset = simulate(folder, "decoder_reset_tb")

    # outputs known but wrong in the reset test count as failed checks too
    failures = figure(walk, "failures") + figure(reset, "failures")
    unknown_outputs = figure(reset, "unknown_outputs")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    main()
