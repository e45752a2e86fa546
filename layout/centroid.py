"""Checks the centroid order of lsb_cells' unit group, from the drawn layout.

Magic extracts build/layout/lsb_cells.gds, flattened, in a scratch folder. Each cascode (the
w 1 um lvt pfets) gives its column, 0 to 6 from the left, and its source net; the unit source
(w 5 um, l 2 um) whose drain is on that net is the unit of that column's cell. The group's
centre is the centre of its 24 devices. The units of cells 0 to k-1 must have their centroid on
the centre for even k and within half a pitch of it in each direction for odd k. Prints a table
in reStructuredText and exits 1 if the order fails, 2 if the layout cannot be read as expected.
"""

import argparse
import os
import pathlib
import re
import shlex
import subprocess
import sys
import tempfile

COLUMN_PITCH = 21.8
PITCH = (3.43, 6.66)
CELLS = 7
# magic's extraction in units of 5 nm
UNIT = 0.005
DEVICE = re.compile(r'^device msubckt (\S+) (-?\d+) (-?\d+) \S+ \S+ (l=\d+) (w=\d+) "[^"]*" "([^"]*)" \d+ \S+ '
                    r'"([^"]*)" \d+ \S+ "([^"]*)"')
TOLERANCE = 1e-6


def extract(gds, folder):
    script = folder / "extract.tcl"
    script.write_text(f"gds read {shlex.quote(str(gds))}\nload lsb_cells\nflatten lsb_cells_flat\n"
                      "load lsb_cells_flat\nextract all\nquit -noprompt\n")
    rc = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                         cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    ext = folder / "lsb_cells_flat.ext"
    if run.returncode != 0 or not ext.exists():
        raise SystemExit(f"magic did not extract {gds}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return ext.read_text().splitlines()


def devices(lines):
    found = []
    for line in lines:
        if not line.startswith("device msubckt sky130_fd_pr__pfet"):
            continue
        match = DEVICE.match(line)
        if not match:
            raise ValueError(f"unparsed device line: {line}")
        model, x, y, l, w, gate, first, second = match.groups()
        found.append({"model": model, "x": int(x) * UNIT, "y": int(y) * UNIT, "l": int(l[2:]) * UNIT,
                      "w": int(w[2:]) * UNIT, "gate": gate, "terminals": (first, second)})
    return found


def order(found):
    """Unit centre of each cell k, and the group's centre."""
    group = [d for d in found if d["model"] == "sky130_fd_pr__pfet_01v8" and abs(d["w"] - 5) < 0.01
             and abs(d["l"] - 2) < 0.01]
    cascodes = [d for d in found if d["model"] == "sky130_fd_pr__pfet_01v8_lvt" and abs(d["w"] - 1) < 0.01]
    if len(group) != 24 or len(cascodes) != CELLS:
        raise ValueError(f"{len(group)} devices of w 5 um and l 2 um and {len(cascodes)} cascodes; "
                         f"24 and {CELLS} expected")
    # a unit's reported point is its gate's lower left corner; l runs along x and w along y
    for d in group:
        d["centre"] = (d["x"] + d["l"] / 2, d["y"] + d["w"] / 2)
    centre = tuple(sum(d["centre"][i] for d in group) / len(group) for i in range(2))
    units = {}
    for cascode in cascodes:
        column = round(cascode["x"] / COLUMN_PITCH + (CELLS - 1) / 2)
        drains = [d for d in group if set(d["terminals"]) & set(cascode["terminals"])]
        if len(drains) != 1 or column in units:
            raise ValueError(f"the cascode at x = {cascode['x']:.3f} um reaches {len(drains)} units")
        units[column] = drains[0]["centre"]
    if sorted(units) != list(range(CELLS)):
        raise ValueError(f"cascodes in columns {sorted(units)}")
    return [units[k] for k in range(CELLS)], centre


def table(units, centre):
    rows, failed = [], []
    for k in range(1, CELLS + 1):
        offset = [sum(u[i] for u in units[:k]) / k - centre[i] for i in range(2)]
        pitches = [offset[i] / PITCH[i] for i in range(2)]
        if k % 2 == 0:
            good = all(abs(o) < TOLERANCE for o in offset)
        else:
            good = all(abs(p) <= 0.5 + TOLERANCE for p in pitches)
        if not good:
            failed.append(k)
        x, y = units[k - 1]
        rows.append([str(k), f"{x - centre[0]:.3f}, {y - centre[1]:.3f}", f"{offset[0]:.3f}, {offset[1]:.3f}",
                     f"{pitches[0]:.3f}, {pitches[1]:.3f}", "yes" if good else "no"])
    head = ["k", "unit of cell k-1 from the centre, um", "centroid of units 0 to k-1, um",
            "in pitches (3.43, 6.66 um)", "within bound"]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [head] + rows:
        lines.append("   * - " + row[0])
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines), failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=pathlib.Path)
    arguments = parser.parse_args()
    if not arguments.gds.exists():
        sys.exit(f"{arguments.gds}: no such layout")
    with tempfile.TemporaryDirectory() as folder:
        lines = extract(arguments.gds.resolve(), pathlib.Path(folder))
    try:
        units, centre = order(devices(lines))
    except ValueError as error:
        print(f"{arguments.gds}: {error}", file=sys.stderr)
        sys.exit(2)
    text, failed = table(units, centre)
    print(f"group centre at ({centre[0] + 0.0:.3f}, {centre[1] + 0.0:.3f}) um\n")
    print(text)
    if failed:
        print(f"\nthe centroid of units 0 to k-1 is out of bound for k = {failed}")
        sys.exit(1)


if __name__ == "__main__":
    main()
