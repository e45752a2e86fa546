import numpy as np

from dacmeas import MeasurementError
from dacmeas.spectrum import _waveform

# the level before a switch is read this long before the opening clock edge
BEFORE = 0.1e-9


def crossings(t, v, level, direction):
    t, v = _waveform(t, v)
    above = v > level
    if direction > 0:
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif direction < 0:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise MeasurementError("direction must be rising (+1) or falling (-1)")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def excursion(t, v, start, stop):
    """Largest signed distance of v from its level just before start, within start to stop."""
    t, v = _waveform(t, v)
    if start - BEFORE < t[0] or stop > t[-1] or stop <= start:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is not inside the record")
    level = np.interp(start - BEFORE, t, v)
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        raise MeasurementError(f"fewer than two points between {start:.4g} and {stop:.4g} s")
    distance = v[inside] - level
    return float(distance[np.argmax(np.abs(distance))])


def glitch_charge(t, current, cross, start, stop, average=0.3e-9):
    """Charge beyond an ideal step at cross, from the level before start to the level at stop."""
    t, current = _waveform(t, current)
    if not start <= cross <= stop - average:
        raise MeasurementError(f"step at {cross:.4g} s is not inside {start:.4g} to {stop:.4g} s")
    if start - average < t[0] or stop > t[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is not inside the record")
    grid = np.linspace(start, stop, int(round((stop - start) / 1e-12)) + 1)
    sampled = np.interp(grid, t, current)
    initial = np.interp(np.linspace(start - average, start, 301), t, current).mean()
    final = sampled[grid >= stop - average].mean()
    ideal = np.where(grid < cross, initial, final)
    integrate = getattr(np, "trapezoid", None) or np.trapz
    return float(integrate(sampled - ideal, grid)), float(final - initial)


def glitch_area(t, v, edge, stop, initial, final):
    """Net area between v and its final level after v first crosses halfway, in volt seconds."""
    t, v = _waveform(t, v)
    if edge < t[0] or stop > t[-1] or stop <= edge:
        raise MeasurementError(f"window {edge:.4g} to {stop:.4g} s is not inside the record")
    middle = 0.5 * (initial + final)
    direction = 1 if final > initial else -1
    inside = (t >= edge) & (t <= stop)
    crossed = crossings(t[inside], v[inside], middle, direction)
    if crossed.size == 0:
        raise MeasurementError("the output never crosses halfway to its final level")
    grid = np.linspace(crossed[0], stop, int(round((stop - crossed[0]) / 1e-12)) + 1)
    integrate = getattr(np, "trapezoid", None) or np.trapz
    return float(integrate(np.interp(grid, t, v) - final, grid))
