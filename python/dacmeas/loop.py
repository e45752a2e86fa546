import numpy as np

from dacmeas import MeasurementError


def return_ratio(voltage_in, voltage_out, current_through):
    """Return ratio by Tian's double injection at one break point.

    voltage_in and voltage_out are the voltages on the load side and on the
    driving side of a series source of 1 V from driver to load. current_through
    is the current through that source, from load side to driver side, while
    1 A is injected into the load side and the source is at 0 V.
    """
    voltage_in = np.asarray(voltage_in, dtype=complex)
    voltage_out = np.asarray(voltage_out, dtype=complex)
    current_through = np.asarray(current_through, dtype=complex)
    voltage_ratio = -voltage_out / voltage_in
    current_ratio = current_through / (1 - current_through)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margins(frequency, ratio):
    """DC gain, unity-gain frequency and phase margin of a return ratio.

    The unity-gain frequency and the margin are None where the magnitude does
    not fall through 1 above the lowest frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != ratio.shape or len(frequency) < 2:
        raise MeasurementError("frequency and return ratio must be equal 1-d records")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("frequencies must be positive and rising")
    if not np.all(np.isfinite(ratio)):
        raise MeasurementError("the return ratio is not finite")

    gain_db = 20 * np.log10(np.abs(ratio))

    # negative feedback has a return ratio near +1 in phase at dc; the start
    # is wrapped into (-270, 90] so that positive feedback gives no margin
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    start = phase[0] - 360 * np.ceil((phase[0] - 90) / 360)
    phase = phase - phase[0] + start

    result = {"dc_gain_db": float(gain_db[0]), "unity_gain_hz": None, "phase_margin_deg": None}
    below = np.nonzero(gain_db <= 0)[0]
    if gain_db[0] <= 0 or len(below) == 0:
        return result
    k = below[0]
    log_f = np.log10(frequency[k - 1:k + 1])
    fraction = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
    result["unity_gain_hz"] = float(10 ** (log_f[0] + fraction * (log_f[1] - log_f[0])))
    crossing_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    result["phase_margin_deg"] = float(180 + crossing_phase)
    return result
