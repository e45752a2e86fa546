"""Clock to switch gate delay and its dvdd sensitivity from the dvdd step deck."""
import os
import sys

import numpy as np

COLUMNS = ['clk', 'ck', 'ckb', 'dvdd', 'gp', 'gn', 'common_source', 'vlow', 'dvdd_current']
WINDOW = 2e-9


def load(path):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(COLUMNS) + 1 or len(data) < 100:
        raise ValueError(f'{path}: expected time and {len(COLUMNS)} columns')
    if not np.all(np.isfinite(data)):
        raise ValueError(f'{path}: values that are not numbers')
    return data[:, 0], {name: data[:, i + 1] for i, name in enumerate(COLUMNS)}


def crossings(time, signal, level, direction):
    """Times where signal crosses level, rising (+1) or falling (-1), linearly interpolated."""
    above = signal > level
    if direction > 0:
        index = np.where(~above[:-1] & above[1:])[0]
    else:
        index = np.where(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def updates(time, wave):
    """One record for each falling ck edge that moves the switch gates."""
    swing = wave['ck'].max()
    difference = wave['gp'] - wave['gn']
    gate_times = np.concatenate([crossings(time, difference, 0.0, 1), crossings(time, difference, 0.0, -1)])
    records = []
    for edge in crossings(time, wave['ck'], swing / 2, -1):
        after = gate_times[(gate_times > edge) & (gate_times < edge + WINDOW)]
        if len(after) == 0:
            continue
        cross = after.min()
        clk_edge = crossings(time, wave['clk'], swing / 2, -1)
        clk_edge = clk_edge[(clk_edge < edge) & (clk_edge > edge - WINDOW)]
        span = (time > edge - 0.2e-9) & (time < edge + WINDOW)
        before = np.interp(edge - 0.1e-9, time, wave['common_source'])
        records.append(dict(
            edge=edge, delay=cross - edge,
            clk_delay=cross - clk_edge.max() if len(clk_edge) else np.nan,
            dvdd=np.interp(edge, time, wave['dvdd']),
            cross_above_vlow=np.interp(cross, time, wave['gp']) - np.interp(cross, time, wave['vlow']),
            cs_excursion=np.abs(wave['common_source'][span] - before).max(),
            swing=np.ptp(wave['gp'][span])))
    return records


def energy_per_update(time, wave, nominal, records):
    """DVDD energy over the nominal updates, from one period before the first to the last."""
    start = records[0]['edge'] - 2.5e-9
    stop = records[len(nominal) - 1]['edge'] + 2.5e-9
    span = (time >= start) & (time <= stop)
    power = -wave['dvdd_current'][span] * wave['dvdd'][span]
    integrate = getattr(np, 'trapezoid', None) or np.trapz
    return integrate(power, time[span]) / len(nominal)


def main():
    folder = os.environ.get('SIGNOFF_DIR', '.')
    time, wave = load(os.path.join(folder, 'dvdd_step.txt'))
    records = updates(time, wave)
    if len(records) < 4:
        raise ValueError(f'{len(records)} switching events, expected at least 4')
    levels = np.array([r['dvdd'] for r in records])
    high, low = levels.max(), levels.min()
    if high - low < 0.09:
        raise ValueError('dvdd did not step')
    # the first update runs from the power-up state, so it is left out
    nominal = [r for r in records[1:] if abs(r['dvdd'] - high) < 0.01]
    stepped = [r for r in records if abs(r['dvdd'] - low) < 0.01]
    if len(nominal) < 2 or len(stepped) < 2:
        raise ValueError('too few updates at one of the two dvdd levels')
    delay = np.mean([r['delay'] for r in nominal])
    delay_low = np.mean([r['delay'] for r in stepped])
    print(f'delay_ps = {delay * 1e12:.1f}')
    print(f'delay_low_ps = {delay_low * 1e12:.1f}')
    print(f'dvdd_sensitivity_ps = {(delay_low - delay) * 1e12 * 0.1 / (high - low):.1f}')
    print(f'clk_to_gate_ps = {np.mean([r["clk_delay"] for r in nominal]) * 1e12:.1f}')
    print(f'cross_above_vlow_mv = {np.mean([r["cross_above_vlow"] for r in nominal]) * 1e3:.1f}')
    print(f'gate_swing_v = {np.mean([r["swing"] for r in nominal]):.3f}')
    print(f'cs_excursion_mv = {max(r["cs_excursion"] for r in records) * 1e3:.1f}')
    print(f'dvdd_energy_fj = {energy_per_update(time, wave, nominal, records[1:]) * 1e15:.1f}')


if __name__ == '__main__':
    try:
        main()
    except (OSError, ValueError) as error:
        print(f'dvdd_step: {error}', file=sys.stderr)
        sys.exit(1)
