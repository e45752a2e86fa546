import numpy as np

from dacmeas import MeasurementError


def worst_error_lsb(t, v, update_times, codes, before=0.5e-9):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    update_times = np.asarray(update_times, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasurementError(f"bad waveform shapes {t.shape} and {v.shape}")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise MeasurementError("waveform holds NaN or inf")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time is not increasing")
    if update_times.ndim != 1 or update_times.shape != codes.shape or update_times.size < 2:
        raise MeasurementError(
            f"{update_times.size} update times for {codes.size} codes, at least 2 needed")
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > 255:
        raise MeasurementError("codes must be integers from 0 to 255")
    if codes.min() != 0 or codes.max() != 255:
        raise MeasurementError("codes must include 0 and 255 for the endpoint line")

    # updates are one clock period apart, the last one sampled a period after it too
    steps = np.diff(update_times)
    period = float(np.median(steps))
    if not period > 0 or np.abs(steps - period).max() > 1e-3 * period:
        raise MeasurementError("update times are not evenly spaced")
    if not 0 < before < period:
        raise MeasurementError(f"sampling {before} s before the update is outside the period")
    sample_times = update_times + period - before
    if sample_times[0] < t[0] or sample_times[-1] > t[-1]:
        raise MeasurementError("sampling instants fall outside the record")
    samples = np.interp(sample_times, t, v)

    zero = samples[codes == 0].mean()
    full = samples[codes == 255].mean()
    lsb = (full - zero) / 255
    if not lsb > 0:
        raise MeasurementError(f"full scale {full - zero:.4g} is not positive")
    error = (samples - zero) / lsb - codes
    return float(np.abs(error).max())
