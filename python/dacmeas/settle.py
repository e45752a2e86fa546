import numpy as np

from dacmeas import MeasurementError
from dacmeas.spectrum import _waveform
from dacmeas.switching import crossings


def settle_time(t, v, t_edge, final, band):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasurementError(f"bad waveform shapes {t.shape} and {v.shape}")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise MeasurementError("waveform holds NaN or inf")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time is not increasing")
    if not band > 0:
        raise MeasurementError(f"band {band} is not positive")
    if t_edge < t[0] or t[-1] <= t_edge:
        raise MeasurementError(
            f"edge at {t_edge:.4g} s is not inside the record {t[0]:.4g} to {t[-1]:.4g} s")

    after = t > t_edge
    times = np.concatenate(([t_edge], t[after]))
    values = np.concatenate(([np.interp(t_edge, t, v)], v[after]))
    outside = np.flatnonzero(np.abs(values - final) > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == times.size - 1:
        return None

    # entry into the band between the last point outside and the next one
    start, end = values[last], values[last + 1]
    boundary = final + band if start > final else final - band
    fraction = (start - boundary) / (start - end)
    return float(times[last] + fraction * (times[last + 1] - times[last]) - t_edge)


def clock_step(t, v, clock, start, stop, level):
    """Largest signed departure of v from level after each rising clock edge between start and
    stop, each edge's window running to the clock's next falling edge (or to stop)."""
    t, v = _waveform(t, v)
    _, clock = _waveform(t, clock)
    if not start < stop or start < t[0] or stop > t[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is not inside the record")
    low, high = np.min(clock), np.max(clock)
    if not high > low:
        raise MeasurementError("the clock does not swing")
    middle = 0.5 * (low + high)
    rising = crossings(t, clock, middle, 1)
    falling = crossings(t, clock, middle, -1)

    edges = rising[(rising > start) & (rising < stop)]
    if edges.size == 0:
        raise MeasurementError(f"no rising clock edge between {start:.4g} and {stop:.4g} s")
    worst = 0.0
    for edge in edges:
        later = falling[(falling > edge) & (falling < stop)]
        end = later[0] if later.size else stop
        inside = (t >= edge) & (t <= end)
        if inside.sum() < 2:
            raise MeasurementError(f"fewer than two points after the clock edge at {edge:.4g} s")
        distance = v[inside] - level
        largest = float(distance[np.argmax(np.abs(distance))])
        if abs(largest) > abs(worst):
            worst = largest
    return worst
