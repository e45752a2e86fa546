import os
import pathlib
import re
import signal
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "bench"))

import numpy as np

import codes
from dacmeas import MeasurementError
from dacmeas.io import read_table
from dacmeas.spectrum import spur_dbfs

DECK = ROOT / "bench" / "supply.sp"
COLUMNS = ["time", "v(voutp)", "v(voutn)", "v(dvdd)"]

# peak of the square wave on dvdd in each run, 100 mVpp in the noisy one
SQUARE = {"quiet": 0.0, "noisy": 0.05}
QUIET_SWING = 0.03
NOISY_SWING = 0.08

FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b.*$|^.*(timestep too small|simulation\(s\) aborted).*$")


def inlined(path):
    # ngspice does not expand $ROOT, so the project's own files are read in here
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).split("\n"):
        match = re.match(r"(?i)\.include\s+(\S+)", line)
        if match and pathlib.Path(match[1]).is_relative_to(ROOT):
            lines += inlined(pathlib.Path(match[1])).split("\n")
        else:
            lines.append(line)
    return "\n".join(lines)


def linked(text, folder):
    # ngspice lowers the case of a sim_args path, so each such file is linked into the run's folder
    def link(match):
        target = pathlib.Path(match[2])
        if not target.exists():
            raise MeasurementError(f"{target} does not exist; run make build first")
        place = folder / target.name
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f'{match[1]}./{target.name}"'

    return re.sub(r'(sim_args\s*=\s*\[\s*")([^"]+)"', link, text)


def write_deck(folder, square, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    title, body = inlined(DECK).split("\n", 1)
    text = "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', f".param square = {square}", body])
    (folder / "run.sp").write_text(linked(text, folder))


def failure(log, returncode):
    """Why an ngspice run failed, or "" when it did not."""
    if returncode != 0:
        return f"ngspice exited with code {returncode}"
    match = FAILURE.search(log)
    return match[0].strip() if match else ""


def simulate(folders):
    # the runs go side by side, and the first that fails stops the others
    running = {}
    try:
        for folder in folders:
            with open(folder / "run.log", "w") as log:
                running[folder] = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                                   stderr=subprocess.STDOUT)
        while running:
            for folder, process in list(running.items()):
                if process.poll() is None:
                    continue
                del running[folder]
                reason = failure((folder / "run.log").read_text(errors="replace"), process.returncode)
                if reason:
                    raise MeasurementError(f"{folder / 'run.log'}: {reason}")
            time.sleep(1)
    finally:
        for process in running.values():
            process.terminate()
            process.wait()


def measure(folder):
    records = {name: read_table(folder / name / "supply.txt", COLUMNS) for name in SQUARE}
    start = codes.update_time(codes.LEAD_IN)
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

    # both runs have the same stimulus and start, so their records are aligned by construction
    quiet, noisy = records["quiet"], records["noisy"]
    return spur_dbfs(quiet["time"], quiet["v(voutp)"] - quiet["v(voutn)"],
                     noisy["time"], noisy["v(voutp)"] - noisy["v(voutn)"], start, start,
                     codes.PERIOD, codes.TONE_SAMPLES, codes.TONE_CYCLES)


def main():
    signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(f"stopped by signal {number}"))
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    for name, square in SQUARE.items():
        write_deck(folder / name, square, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    simulate([folder / name for name in SQUARE])
    print(f"spur_dbfs = {measure(folder):.2f}")


if __name__ == "__main__":
    main()
