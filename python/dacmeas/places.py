"""Places of the cell array's cells and the positions of their unit sources, in um from the
array's centre.

layout/cell_array_places.txt gives each msb cell and lsb_cells a row, a (the lower row, mirrored)
or b, and a slot s at x = PITCH * s. An msb cell's eight units form a 2 x 4 group centred on its x
and on the row's y; lsb_cells covers its slot and three on each side, and its seven units share one
2 x 4 group under its slot. Row a is mirrored in y, its units too.
"""

import re

import numpy as np

from dacmeas import MeasurementError
from dacmeas.parameters import LSB_CELLS, MSB_CELLS

PITCH = 21.8
SLOTS = 9
ROWS = {"a": -1, "b": 1}
ROW_Y = 13.585
# unit pitch within a group: columns 3.43 apart, rows 6.66 apart
UNIT_X = (-5.145, -1.715, 1.715, 5.145)
UNIT_Y = (-3.33, 3.33)
MSB_UNITS = tuple((x, y) for y in UNIT_Y for x in UNIT_X)
# lsb cell k's unit about its group's centre, in row b
LSB_UNITS = ((-1.715, -3.33), (1.715, 3.33), (-5.145, 3.33), (5.145, -3.33), (-1.715, 3.33), (1.715, -3.33),
             (-5.145, -3.33))
LSB_SPAN = 3
# the array's outline
HALF_WIDTH = 207.0
HALF_HEIGHT = 52.7

LSB_BLOCK = "lsb_cells"
NAMES = [f"msb{k}" for k in range(MSB_CELLS)] + [LSB_BLOCK]
LINE = re.compile(r"^(\S+)\s+(\S+)\s+([+-]?\d+)$")


def parse(text, source="places"):
    """{name: (row, slot)} for the 31 msb cells and lsb_cells, from the places file's text."""
    places = {}
    taken = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        where = f"{source}, line {number}"
        match = LINE.match(line)
        if not match or match[1] not in NAMES:
            raise MeasurementError(f"{where}: unparsed: {line}")
        name, row, slot = match[1], match[2], int(match[3])
        if name in places:
            raise MeasurementError(f"{where}: {name} placed twice")
        span = LSB_SPAN if name == LSB_BLOCK else 0
        if row not in ROWS or abs(slot) + span > SLOTS:
            raise MeasurementError(f"{where}: {name} at {row} {slot} lies out of the array")
        for covered in range(slot - span, slot + span + 1):
            if (row, covered) in taken:
                raise MeasurementError(f"{where}: {name} takes {row} {covered}, the place of {taken[row, covered]}")
            taken[row, covered] = name
        places[name] = (row, slot)
    missing = [name for name in NAMES if name not in places]
    if missing:
        raise MeasurementError(f"{source}: no place for {', '.join(missing)}")
    return {name: places[name] for name in NAMES}


def read(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from error
    return parse(text, str(path))


def centre(place):
    """Centre of the unit group of a place."""
    row, slot = place
    return np.array([PITCH * slot, ROWS[row] * ROW_Y])


def group(place, offsets):
    row, _ = place
    return centre(place) + np.array(offsets) * [1, ROWS[row]]


def units(places):
    """Unit positions of the model's 38 cells, msb0 to msb30 then lsb0 to lsb6: an array of 8 x 2
    for each msb cell and of 1 x 2 for each lsb cell."""
    msb = [group(places[f"msb{k}"], MSB_UNITS) for k in range(MSB_CELLS)]
    lsb = group(places[LSB_BLOCK], LSB_UNITS)
    return msb + [lsb[k:k + 1] for k in range(LSB_CELLS)]


def reordered(places, key):
    """The msb cells put in the msb places in the order of key(place); lsb_cells stays."""
    free = sorted((places[f"msb{k}"] for k in range(MSB_CELLS)), key=key)
    result = {f"msb{k}": place for k, place in enumerate(free)}
    result[LSB_BLOCK] = places[LSB_BLOCK]
    return result


def row_by_row(places):
    """msb cells fill row a from left to right, then row b."""
    return reordered(places, lambda place: (ROWS[place[0]], place[1]))


def nearest_first(places):
    """msb cells by the distance of their group's centre from the array's centre, then x, then y."""
    def key(place):
        x, y = centre(place)
        return (float(np.hypot(x, y)), float(x), float(y))
    return reordered(places, key)


ORDERS = {"drawn": lambda places: places, "row_by_row": row_by_row, "nearest_first": nearest_first}
