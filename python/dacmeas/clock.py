import numpy as np

from dacmeas import MeasurementError
from dacmeas.switching import crossings


def _middle(v):
    return 0.5 * (np.max(v) + np.min(v))


def _next_after(edges, start, stop):
    later = edges[(edges > start) & (edges < stop)]
    if later.size == 0:
        raise MeasurementError(f"no edge between {start:.4g} and {stop:.4g} s")
    return float(later[0])


def clock_delay(t, source, buffered, after):
    """Mean rise and fall delay from source to buffered, and the buffered clock's high time
    less half the period, over the source's whole periods that start after the given time.
    Both clocks cross their own mid-swing; buffered must follow source without inversion."""
    rising = crossings(t, source, _middle(source), 1)
    falling = crossings(t, source, _middle(source), -1)
    out_rising = crossings(t, buffered, _middle(buffered), 1)
    out_falling = crossings(t, buffered, _middle(buffered), -1)
    if np.ptp(buffered) < 0.5 * np.ptp(source):
        raise MeasurementError("the buffered clock does not swing")

    starts = rising[rising >= after]
    if starts.size < 2:
        raise MeasurementError(f"{starts.size} rising source edges after {after:.4g} s, at least 2 needed")
    period = float(np.mean(np.diff(starts)))
    rise, fall, duty = [], [], []
    for start, stop in zip(starts[:-1], starts[1:]):
        middle = _next_after(falling, start, stop)
        up = _next_after(out_rising, start, middle)
        down = _next_after(out_falling, middle, stop)
        rise.append(up - start)
        fall.append(down - middle)
        duty.append(down - up - 0.5 * period)
    return float(np.mean(rise)), float(np.mean(fall)), float(np.mean(duty))


def transition_times(t, v, after):
    """Mean 10 to 90 % rise and 90 to 10 % fall time of a clock's edges after the given time."""
    low, high = np.min(v), np.max(v)
    if not high > low:
        raise MeasurementError("the clock does not swing")
    times = {}
    for direction, first, last in ((1, 0.1, 0.9), (-1, 0.9, 0.1)):
        starts = crossings(t, v, low + first * (high - low), direction)
        ends = crossings(t, v, low + last * (high - low), direction)
        widths = []
        for start in starts[starts >= after]:
            later = ends[ends > start]
            if later.size:
                widths.append(later[0] - start)
        if not widths:
            raise MeasurementError(f"no whole {'rising' if direction > 0 else 'falling'} edge after {after:.4g} s")
        times[direction] = float(np.mean(widths))
    return times[1], times[-1]
