"""Gradients of the unit current over the cell array, and the cells' currents and static levels
under them.

Each gradient gives a unit at (x, y) um from the array's centre its relative current error:

    x:     e = SIZE * x / (2 * HALF_WIDTH)                          +-SIZE / 2 at the two ends
    y:     e = SIZE * y / (2 * HALF_HEIGHT)
    bowl:  e = SIZE * (x^2 + y^2) / (HALF_WIDTH^2 + HALF_HEIGHT^2)   0 at the centre, SIZE at a corner

A cell's current is the sum of its units' currents, and code c puts out msb cells 0 to c // 8 - 1
and lsb cells 0 to c % 8 - 1, as the decoder's thermometer stages do.
"""

import numpy as np

from dacmeas import MeasurementError
from dacmeas.linearity import CODES, peak_errors
from dacmeas.parameters import LSB_CELLS, MSB_CELLS, UNITS_PER_MSB
from dacmeas.places import HALF_HEIGHT, HALF_WIDTH

SIZE = 0.01


def linear_x(points):
    return SIZE * points[:, 0] / (2 * HALF_WIDTH)


def linear_y(points):
    return SIZE * points[:, 1] / (2 * HALF_HEIGHT)


def bowl(points):
    return SIZE * (points ** 2).sum(axis=1) / (HALF_WIDTH ** 2 + HALF_HEIGHT ** 2)


GRADIENTS = {"x": linear_x, "y": linear_y, "bowl": bowl}


def unit_errors(units, gradient):
    """Relative current error of each unit of each cell, as units() of dacmeas.places gives them."""
    if len(units) != MSB_CELLS + LSB_CELLS:
        raise MeasurementError(f"{len(units)} cells, {MSB_CELLS + LSB_CELLS} needed")
    return [gradient(np.asarray(points, dtype=float)) for points in units]


def cell_currents(msb_current, lsb_current, units, gradient):
    """Each cell's current: the sum of its units' currents, each unit nominally msb_current / 8 in an
    msb cell and lsb_current in an lsb cell."""
    unit = [msb_current / UNITS_PER_MSB] * MSB_CELLS + [lsb_current] * LSB_CELLS
    errors = unit_errors(units, gradient)
    counts = [UNITS_PER_MSB] * MSB_CELLS + [1] * LSB_CELLS
    if [error.size for error in errors] != counts:
        raise MeasurementError("an msb cell needs eight units and an lsb cell one")
    return np.array([current * (1 + error).sum() for current, error in zip(unit, errors)])


def static_levels(currents):
    """Output current of codes 0 to 255 from the 38 cell currents."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (MSB_CELLS + LSB_CELLS,):
        raise MeasurementError(f"{currents.size} cell currents, {MSB_CELLS + LSB_CELLS} needed")
    msb = np.concatenate(([0.0], np.cumsum(currents[:MSB_CELLS])))
    lsb = np.concatenate(([0.0], np.cumsum(currents[MSB_CELLS:])))
    code = np.arange(CODES)
    return msb[code // (LSB_CELLS + 1)] + lsb[code % (LSB_CELLS + 1)]


def static_inl(currents):
    """Peak INL against the endpoint line, in LSB."""
    return peak_errors(static_levels(currents))[1]
