import numpy as np

from dacmeas import MeasurementError
from dacmeas.spectrum import _waveform
from dacmeas.switching import crossings

MSB_CELLS = 31
LSB_CELLS = 7
UNITS_PER_MSB = 8
TYPES = ("msb", "lsb")
DIRECTIONS = ("on", "off")
SIDES = ("p", "n")

# an edge is over once every table stays this close to its settled value, as a share of the cell,
# and a skew of SKEW_BOUND ps moves it by less than that; the clock's own feedthrough moves a settled
# msb cell by about 1e-3
SETTLED = 2e-3
SKEW_BOUND = 10.0

# the settled levels around an edge are averaged over this long, ending this long before the edge
LEVEL_AVERAGE = 0.3e-9
LEVEL_GUARD = 0.1e-9


def _level(t, v, end):
    return float(np.interp(np.linspace(end - LEVEL_AVERAGE, end, 61), t, v).mean())


def edges(t, clock, current_p, current_n, period, steps):
    """Shapes of one cell's output currents after each falling clock edge, by direction.

    Each side's current is scaled so that it is 0 where that side is off and 1 where it carries
    the cell. Returns {direction: {"shape": array [side, step], "slope": array [side, step],
    "current": amps, "delay": seconds, "count": edges}}, where shape is the average over each of
    the period's steps and slope is the change over each step per picosecond, averaged over the
    edges of that direction after the first update.
    """
    t, clock = _waveform(t, clock)
    _, current_p = _waveform(t, current_p)
    _, current_n = _waveform(t, current_n)
    if steps < 1:
        raise MeasurementError(f"{steps} steps a period")
    middle = 0.5 * (clock.max() + clock.min())
    opening = crossings(t, clock, middle, -1)
    opening = opening[(opening - LEVEL_AVERAGE - LEVEL_GUARD > t[0]) & (opening + period <= t[-1])]

    # each step's average is the trapezoid rule over points a few picoseconds apart
    step = period / steps
    points = 200
    fine = np.arange(steps * points + 1) * (step / points)
    found = {direction: [] for direction in DIRECTIONS}
    for edge in opening[1:]:
        before_p = _level(t, current_p, edge - LEVEL_GUARD)
        before_n = _level(t, current_n, edge - LEVEL_GUARD)
        after_p = _level(t, current_p, edge + period - LEVEL_GUARD)
        after_n = _level(t, current_n, edge + period - LEVEL_GUARD)
        moved = after_p - before_p
        if abs(moved) < 0.5 * max(abs(before_p), abs(after_p)):
            raise MeasurementError(f"the cell does not switch at {edge * 1e9:.2f} ns")
        direction = "on" if moved > 0 else "off"
        low_p, high_p = sorted((before_p, after_p))
        low_n, high_n = sorted((before_n, after_n))
        shares = []
        for current, low, high in ((current_p, low_p, high_p), (current_n, low_n, high_n)):
            shares.append((np.interp(edge + fine, t, current) - low) / (high - low))
        shares = np.array(shares)
        boundary = shares[:, ::points]
        shape = (shares[:, :-1].reshape(2, steps, points).sum(axis=2)
                 + 0.5 * (boundary[:, 1:] - boundary[:, :-1])) / points
        slope = np.diff(boundary, axis=1) / (step * 1e12)
        difference = shares[0] - shares[1]
        half = crossings(edge + fine, difference if direction == "on" else -difference, 0.0, 1)
        if half.size == 0:
            raise MeasurementError(f"the output never crosses halfway after {edge * 1e9:.2f} ns")
        found[direction].append((shape, slope, high_p - low_p, half[0] - edge))

    result = {}
    for direction, records in found.items():
        if not records:
            raise MeasurementError(f"no {direction} edge after the first update")
        result[direction] = {
            "shape": np.mean([record[0] for record in records], axis=0),
            "slope": np.mean([record[1] for record in records], axis=0),
            "current": float(np.mean([record[2] for record in records])),
            "delay": float(np.mean([record[3] for record in records])),
            "count": len(records),
        }
    return result


def settled_steps(tables):
    """Steps until every shape has settled, from {name: {direction: edges() entry}}."""
    last = 0
    for by_direction in tables.values():
        for direction, entry in by_direction.items():
            final = np.array([1.0, 0.0]) if direction == "on" else np.array([0.0, 1.0])
            away = np.abs(entry["shape"] - final[:, None]).max(axis=0) > SETTLED
            moving = np.abs(entry["slope"]).max(axis=0) * SKEW_BOUND > SETTLED
            busy = np.flatnonzero(away | moving)
            if busy.size:
                last = max(last, int(busy[-1]) + 1)
    return max(last, 1)


def line_fit(voltage, current):
    """Norton current at 0 V and conductance of a current that falls with its output voltage."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.size < 3 or voltage.shape != current.shape or np.ptp(voltage) == 0:
        raise MeasurementError("a conductance fit needs three or more points at distinct voltages")
    slope, intercept = np.polyfit(voltage, current, 1)
    return float(intercept), float(-slope)


def spread(values):
    """Standard deviation over the mean of a set of mismatch samples."""
    values = np.asarray(values, dtype=float)
    if values.size < 10:
        raise MeasurementError(f"{values.size} samples, at least 10 needed for a spread")
    if not np.isfinite(values).all() or values.mean() == 0:
        raise MeasurementError("samples hold NaN, inf or a zero mean")
    return float(values.std(ddof=1) / abs(values.mean()))


def draw(rng, unit_current, unit_spread, delay_spread):
    """Cell currents (amps, 38) and skews (ps, 38 by direction) of one mismatch draw.

    Each msb cell sums eight units and each lsb cell holds one, each unit with its own draw;
    delay_spread is the standard deviation of the latch and driver delay in ps, by direction.
    """
    units = unit_current["msb"] * (1 + unit_spread * rng.standard_normal((MSB_CELLS, UNITS_PER_MSB)))
    msb = units.sum(axis=1)
    lsb = unit_current["lsb"] * (1 + unit_spread * rng.standard_normal(LSB_CELLS))
    skew = np.column_stack([delay_spread[direction] * rng.standard_normal(MSB_CELLS + LSB_CELLS)
                            for direction in DIRECTIONS])
    return np.concatenate([msb, lsb]), skew


def write_parameters(path, period, steps, edge_steps, load_ohm, conductance, currents, skews, tables):
    """The model's parameter file: conductance {type: (on, off)}, tables {type: edges() result}."""
    currents = np.asarray(currents, dtype=float)
    skews = np.asarray(skews, dtype=float)
    if currents.shape != (MSB_CELLS + LSB_CELLS,) or skews.shape != (MSB_CELLS + LSB_CELLS, 2):
        raise MeasurementError("38 currents and 38 pairs of skews needed")
    if not 1 <= edge_steps <= steps:
        raise MeasurementError(f"{edge_steps} edge steps for {steps} steps")
    lines = [f"period_ps {period * 1e12:.6f}", f"steps {steps}", f"edge_steps {edge_steps}",
             f"load_ohm {load_ohm:.9g}"]
    for kind in TYPES:
        on, off = conductance[kind]
        lines += [f"conductance_on_s {on:.9g}", f"conductance_off_s {off:.9g}"]
    lines += [f"current_a {current:.9g}" for current in currents]
    lines += [f"skew_ps {skew:.6f}" for skew in skews.reshape(-1)]
    for kind in TYPES:
        for direction in DIRECTIONS:
            entry = tables[kind][direction]
            for side in range(2):
                for step in range(edge_steps):
                    lines.append(f"shape {entry['shape'][side, step]:.9g} "
                                 f"slope_per_ps {entry['slope'][side, step]:.9g}")
    lines.append("end")
    path.write_text("\n".join(lines) + "\n")


def gate_delays(t, clock, low, high, gates):
    """Each cell's delay from the falling clock edge to its outp switch gate crossing halfway
    between the on level (low) and the off level (high), in seconds, by direction."""
    t, clock = _waveform(t, clock)
    middle = 0.5 * (clock.max() + clock.min())
    opening = crossings(t, clock, middle, -1)
    if opening.size < 2:
        raise MeasurementError(f"{opening.size} falling clock edges, at least 2 needed")
    delays = {direction: [] for direction in DIRECTIONS}
    for number, gate in enumerate(gates):
        _, gate = _waveform(t, gate)
        level = 0.5 * (np.asarray(low, dtype=float) + np.asarray(high, dtype=float))
        found = {direction: [] for direction in DIRECTIONS}
        for index, edge in enumerate(opening):
            stop = opening[index + 1] if index + 1 < opening.size else t[-1]
            inside = (t >= edge) & (t <= stop)
            for direction, sign in (("on", -1), ("off", 1)):
                crossed = crossings(t[inside], gate[inside] - level[inside], 0.0, sign)
                if crossed.size:
                    found[direction].append(crossed[0] - edge)
        for direction in DIRECTIONS:
            if not found[direction]:
                raise MeasurementError(f"gate {number} never turns {direction}")
            delays[direction].append(float(np.mean(found[direction])))
    return delays


def spread_ps(delays):
    """Standard deviation of a set of delays in seconds, in picoseconds."""
    delays = np.asarray(delays, dtype=float)
    if delays.size < 10 or not np.isfinite(delays).all():
        raise MeasurementError(f"{delays.size} delays, at least 10 finite ones needed for a spread")
    return float(delays.std(ddof=1) * 1e12)
