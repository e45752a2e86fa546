"""Hand calculations of the drawn cell array, which the capacitance-only extraction cannot give.

The geometry is layout/cell_array.tcl's and the cells' (layout/bottom.tcl, layout/column.tcl); the
sheet and via resistances are the kit's, from the extraction section of Magic's sky130A tech file
(metal1 and metal2 125, metal3 and metal4 47, metal5 29 mohm per square; via1 4.5, via2 and via3
3.41, via4 0.38 ohm a cut). Prints two tables in reStructuredText:

- the AVDD drop to each cell's unit sources at full scale (255 units of 8 uA), with the band fed
  at both of its ends: the band's own drop by superposition of each place's current along a line
  held at AVDD at both ends, and the drop inside a cell from the band to its farthest unit;
- the Elmore delay of CK and CKB from the feed point to each row's near and far cell, with each
  latch's load from its gate area and the extracted wiring of the array.
"""

import argparse
import pathlib
import re

PITCH = 21.8
LEFT_END, RIGHT_END = -9.5 * PITCH - 12.0, 9.5 * PITCH + 40.0
BAND_WIDTH = 2 * (3.595 + 2.9)
M1 = M2 = 0.125
M3 = M4 = 0.047
M5 = 0.029
VIA1, VIA2, VIA3, VIA4 = 4.5, 3.41, 3.41, 0.38
UNIT = 8e-6
# gate capacitance per um2 (tox about 4.1 nm) and overlap per um of width, both sides
COX = 8.4e-15
OVERLAP = 0.5e-15
# the latch's clock loads: pass pfets 2 x w 3 l 0.15 on CK, pass nfets 2 x w 0.6 l 0.15 on CKB
GATES = {"CK": (2, 3.0, 0.15), "CKB": (2, 0.6, 0.15)}
# the clock lines: row track metal4 0.3 um; trunk and stub metal5 1.6 um; rows' tracks at y
ROW_TRACK = 0.3
TRACK_Y = {"CK": 3.595 + 47.81, "CKB": 3.595 + 41.365}
TRUNK_X = {"CK": -9.5 * PITCH - 9.0, "CKB": -9.5 * PITCH - 5.0}


def places(path):
    found = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise SystemExit(f"{path}: unparsed line {line!r}")
        found[fields[0]] = (fields[1], int(fields[2]))
    return found


def in_cell_drop(current):
    """Band to the farthest unit of one cell's group, for the group's current."""
    per_side = current / 2
    stacks = (VIA2 + VIA3) / 6 * current            # six stacks onto the bottom row's metal2 line
    along = 5.0 / 1.0 * M2 * per_side                # about 5 um of that line to each ring side
    down = VIA1 / 2 * per_side                       # two via1 to the metal1 ring side
    up = 6.66 / 0.4 * M1 * per_side + 6.66 / 0.4 * M1 * per_side / 2   # to rows 1 and 2
    into = VIA1 / 2 * per_side / 2                   # two via1 into row 2's line
    row = 7.4 / 1.0 * M2 * per_side / 2 * 0.75       # along row 2's line, current falling off
    source = VIA1 / 2 * UNIT                         # the unit's own two source vias
    return stacks + along + down + up + into + row + source


def avdd(cells):
    """Drop at each place: the band's, with both ends held, and the cell's own."""
    length = RIGHT_END - LEFT_END
    per_um = M4 / BAND_WIDTH
    loads = {}
    for cell, (row, slot) in cells.items():
        current = 7 * UNIT if cell == "lsb_cells" else 8 * UNIT
        x = slot * PITCH - LEFT_END
        loads[(row, slot)] = (x, current)
    rows = []
    for (row, slot), (x, current) in sorted(loads.items(), key=lambda item: (item[0][0], item[0][1])):
        band = 0.0
        for x_load, i_load in loads.values():
            a = x_load
            band += i_load * per_um * (x * (length - a) if x <= a else a * (length - x)) / length
        rows.append((row, slot, band, in_cell_drop(current)))
    return rows


def extracted_wiring(netlist, net):
    total = 0.0
    for line in pathlib.Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Cc" and len(fields) >= 4 and net in fields[1:3]:
            total += float(re.sub("[fF]$", "e-15", fields[3]))
    if total == 0:
        raise SystemExit(f"{netlist}: no capacitance on {net}")
    return total


def clock(netlist):
    rows = []
    for net in ("CK", "CKB"):
        count, w, l = GATES[net]
        latch = count * (COX * w * l + OVERLAP * w)
        wiring = extracted_wiring(netlist, net) / 2      # each row's half, with its half of the trunk
        load = 19 * latch + wiring
        track = 19 * PITCH / ROW_TRACK * M4
        feed = TRACK_Y[net] / 1.6 * M5 + (-9.5 * PITCH + 0.7 - TRUNK_X[net]) / 1.6 * M5 + VIA4
        near = feed * load
        far = near + track * load / 2
        rows.append((net, latch, load, feed, track, near, far))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("places")
    parser.add_argument("netlist", help="the array's extraction, for its wiring on CK and CKB")
    arguments = parser.parse_args()
    cells = places(arguments.places)
    if len(cells) != 32:
        raise SystemExit(f"{arguments.places}: {len(cells)} cells, 32 expected")

    drops = avdd(cells)
    worst = max(drops, key=lambda item: item[2] + item[3])
    print("AVDD drop at full scale, band fed at both ends, in mV")
    print()
    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - row\n     - slots\n     - band, least to most\n     - in the cell\n     - total, most")
    for row in ("a", "b"):
        mine = [d for d in drops if d[0] == row]
        bands = [d[2] * 1e3 for d in mine]
        totals = [(d[2] + d[3]) * 1e3 for d in mine]
        cell = sorted({round(d[3] * 1e3, 3) for d in mine})
        print(f"   * - {row}\n     - {min(d[1] for d in mine)} to {max(d[1] for d in mine)}\n"
              f"     - {min(bands):.3f} to {max(bands):.3f}\n     - {', '.join(f'{c:.3f}' for c in cell)}\n"
              f"     - {max(totals):.3f}")
    print()
    print(f"worst: row {worst[0]} slot {worst[1]}, {(worst[2] + worst[3]) * 1e3:.3f} mV")
    print()
    print("CK and CKB from the feed point, Elmore delay in ps, each row alike")
    print()
    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - line\n     - latch load, fF\n     - row's load, fF\n     - feed, ohm\n     - row track, ohm"
          "\n     - near cell, ps\n     - far cell, ps")
    for net, latch, load, feed, track, near, far in clock(arguments.netlist):
        print(f"   * - {net}\n     - {latch * 1e15:.2f}\n     - {load * 1e15:.1f}\n     - {feed:.2f}\n"
              f"     - {track:.1f}\n     - {near * 1e12:.2f}\n     - {far * 1e12:.2f}")


if __name__ == "__main__":
    main()
