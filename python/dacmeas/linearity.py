import numpy as np

from dacmeas import MeasurementError

CODES = 256


def transfer(levels):
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES,):
        raise MeasurementError(f"{levels.size} levels, {CODES} needed")
    if not np.isfinite(levels).all():
        raise MeasurementError(f"level of code {int(np.argmax(~np.isfinite(levels)))} is not finite")
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasurementError(f"full scale {levels[-1] - levels[0]:.4g} is not positive")

    # a non-monotonic step stays in the result as a dnl below -1
    dnl = np.diff(levels) / lsb - 1
    inl = (levels - levels[0]) / lsb - np.arange(CODES)
    return dnl, inl, lsb


def peak_errors(levels):
    dnl, inl, _ = transfer(levels)
    return float(np.abs(dnl).max()), float(np.abs(inl).max())
