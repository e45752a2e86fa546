import numpy as np

from dacmeas import MeasurementError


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
