import numpy as np

from dacmeas import MeasurementError

POINTS_PER_PERIOD = 64
LEAD_IN_PERIODS = 8


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasurementError(f"time and value arrays differ in shape ({t.shape}, {v.shape})")
    if t.size < 2:
        raise MeasurementError(f"{t.size} points, at least 2 needed")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise MeasurementError("waveform holds NaN or inf")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time is not increasing")
    return t, v


def _record(t, v, t_start, period, n):
    t, v = _waveform(t, v)
    if not period > 0:
        raise MeasurementError(f"period {period} is not positive")
    if n < 2 or n % 2:
        raise MeasurementError(f"record length {n} is not an even number of periods")

    slack = 1e-6 * period
    if t_start - t[0] < LEAD_IN_PERIODS * period - slack:
        raise MeasurementError(
            f"record starts {(t_start - t[0]) / period:.2f} periods after the data, "
            f"{LEAD_IN_PERIODS} needed")
    if t[-1] < t_start + n * period - slack:
        raise MeasurementError(
            f"data end {(t_start + n * period - t[-1]) / period:.2f} periods "
            f"before the end of the record")

    grid = t_start + np.arange(n * POINTS_PER_PERIOD) * (period / POINTS_PER_PERIOD)
    return np.interp(grid, t, v)


def bins(t, v, t_start, period, n):
    samples = _record(t, v, t_start, period, n)
    spectrum = np.fft.rfft(samples)[: n // 2 + 1] * (2 / samples.size)
    spectrum[0] /= 2
    return spectrum


def _check_signal_bin(n, signal_bin):
    if not 1 <= signal_bin <= n // 2:
        raise MeasurementError(f"signal bin {signal_bin} outside 1 to {n // 2}")


def sfdr_dbc(t, v, t_start, period, n, signal_bin):
    _check_signal_bin(n, signal_bin)
    power = np.abs(bins(t, v, t_start, period, n)) ** 2
    signal = power[signal_bin]
    others = np.delete(power[1:], signal_bin - 1)
    if signal == 0 or others.max() == 0:
        raise MeasurementError("no signal or no spur to compare")
    return float(10 * np.log10(signal / others.max()))


def spur_dbfs(t_quiet, v_quiet, t_noisy, v_noisy, t_start_quiet, t_start_noisy,
              period, n, signal_bin):
    _check_signal_bin(n, signal_bin)
    quiet = bins(t_quiet, v_quiet, t_start_quiet, period, n)
    noisy = bins(t_noisy, v_noisy, t_start_noisy, period, n)
    full_scale = abs(quiet[signal_bin])
    if full_scale == 0:
        raise MeasurementError("quiet record has no signal")

    # the signal bin is left out, because a steady shift of delay or gain
    # between the two runs moves the tone itself and makes no spur
    difference = np.abs(noisy - quiet)[1:]
    difference = np.delete(difference, signal_bin - 1)
    if difference.max() == 0:
        raise MeasurementError("the two records are identical")
    return float(20 * np.log10(difference.max() / full_scale))


def joined(parts, start, period, length):
    """One record from runs that each played a share of it after a lead-in of their own.

    parts is a list of (time, value) in the order of the record; each run's share of `length`
    periods starts at `start` in its own time, and is moved to follow the share before it. The
    first run keeps its lead-in and the last all that follows its share. Returns (time, value) with
    the record starting at `start`.
    """
    if not parts or length % len(parts):
        raise MeasurementError(f"{len(parts)} runs cannot share a record of {length} periods")
    share = length // len(parts) * period
    times, values = [], []
    for index, (t, v) in enumerate(parts):
        t, v = _waveform(t, v)
        if t[-1] < start + share - 1e-6 * period or (index == 0 and t[0] > start - LEAD_IN_PERIODS * period):
            raise MeasurementError(f"run {index} does not cover its share of the record")
        keep = (t < start + share) | (index == len(parts) - 1)
        if index:
            keep &= t >= start
        times.append(t[keep] + index * share)
        values.append(v[keep])
    return np.concatenate(times), np.concatenate(values)


def own_error(t, v, t_start, period, codes, signal_bin):
    """Largest spur of the output's period averages less their least-squares fit on the code and
    the code before, in dBc, and its bin.

    codes holds the code before the record and then one code for each of its periods. The fit takes
    out quantization, gain, offset and a fixed delay, so what is left is the circuit's own error.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or not np.isfinite(codes).all():
        raise MeasurementError("codes must be one finite sequence")
    n = codes.size - 1
    _check_signal_bin(n, signal_bin)
    averages = _record(t, v, t_start, period, n).reshape(n, POINTS_PER_PERIOD).mean(axis=1)

    fit = np.column_stack([np.ones(n), codes[1:], codes[:-1]])
    if np.linalg.matrix_rank(fit) < 3:
        raise MeasurementError("the codes cannot separate the code from the code before")
    coefficients = np.linalg.lstsq(fit, averages, rcond=None)[0]
    residual = averages - fit @ coefficients

    signal = abs(np.fft.rfft(averages)[signal_bin])
    if signal == 0:
        raise MeasurementError("no signal in the record")
    error = np.abs(np.fft.rfft(residual))[1: n // 2 + 1]
    largest = int(np.argmax(error))
    # an exact fit leaves rounding alone; it reads at the floor of double precision
    return float(20 * np.log10(max(error[largest], 1e-15 * signal) / signal)), largest + 1
