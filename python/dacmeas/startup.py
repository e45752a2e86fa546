import numpy as np

from dacmeas import MeasurementError


def supply_final_time(time, supply):
    """First time that a supply ramp reaches its final value."""
    time, supply = _record(time, supply)
    final = supply[-1]
    if final <= 0:
        raise MeasurementError("the supply never rises")
    reached = np.nonzero(supply >= final * (1 - 1e-6))[0]
    return float(time[reached[0]])


def settle_time(time, value, start, band=0.01, hold=5e-6):
    """Time from start until value stays within band of its final value.

    The final value is the last sample. The record must hold within the band
    for at least hold seconds at its end, otherwise it never settled and the
    result is None. A value already settled at start gives 0.
    """
    time, value = _record(time, value)
    final = value[-1]
    if final == 0:
        return None
    outside = np.abs(value - final) > band * abs(final)
    if time[-1] - start < hold:
        raise MeasurementError("the record ends less than the hold time after the start")
    late = np.nonzero(outside)[0]
    if len(late) == 0:
        return 0.0
    last = late[-1]
    if last == len(time) - 1 or time[-1] - time[last + 1] < hold:
        return None

    # interpolate the band edge between the last sample outside and the next
    edge = final + np.sign(value[last] - final) * band * abs(final)
    fraction = (value[last] - edge) / (value[last] - value[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return float(max(crossing - start, 0.0))


def _record(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasurementError("time and value must be equal 1-d records")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time must not run backwards")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("the record is not finite")
    return time, value
