import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from dacmeas import MeasurementError

FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b.*$|^.*(timestep too small|simulation\(s\) aborted).*$")


def inlined(text):
    # ngspice does not expand $ROOT, so the project's own files are read in here
    lines = []
    for line in text.replace("$ROOT", str(ROOT)).split("\n"):
        match = re.match(r"(?i)\.include\s+(\S+)", line)
        if match and pathlib.Path(match[1]).is_relative_to(ROOT):
            lines += inlined(pathlib.Path(match[1]).read_text()).split("\n")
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


def write_deck(folder, deck, header, netlist, lines=()):
    """A deck from the project, with the header and netlist that signoff gives and lines of its own."""
    folder.mkdir(parents=True, exist_ok=True)
    text = deck.read_text() if isinstance(deck, pathlib.Path) else deck
    title, body = text.split("\n", 1)
    text = "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', *lines, body])
    (folder / "run.sp").write_text(linked(inlined(text), folder))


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
