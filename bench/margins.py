"""Saturation margins of one msb and one lsb cell from the margins deck."""
import math
import os
import sys


def read_values(paths):
    values = {}
    for path in paths:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
        if len(lines) != 2 or len(lines[0]) != len(lines[1]):
            raise ValueError(f'{path}: expected one header and one row of values')
        for name, text in zip(*lines):
            value = float(text)
            if not math.isfinite(value):
                raise ValueError(f'{path}: {name} is not a number')
            values[name] = value
    return values


def margins(values):
    """Worst vds - vdsat in volts for each cell and device kind, over both codes."""
    worst = {}
    for name, vds in values.items():
        if not name.startswith('vds_'):
            continue
        key = name[len('vds_'):]
        vdsat = values['vdsat_' + key]
        cell, device = key.split('_')[:2]
        kind = device.rstrip('0123456789')
        group = f'{cell}_{kind}'
        margin = abs(vds) - abs(vdsat)
        worst[group] = min(margin, worst.get(group, math.inf))
    return worst


def main():
    folder = os.environ.get('SIGNOFF_DIR', '.')
    paths = [os.path.join(folder, 'margins.txt'), os.path.join(folder, 'margins_2.txt')]
    values = read_values(paths)
    worst = margins(values)
    expected = [f'{cell}_{kind}' for cell in ('msb', 'lsb') for kind in ('unit', 'cascode', 'switch')]
    missing = [group for group in expected if group not in worst]
    if missing:
        raise ValueError('no margin for ' + ', '.join(missing))
    for group in expected:
        print(f'{group}_margin_v = {worst[group]:.4f}')
    for cell in ('msb', 'lsb'):
        for code, label in (('high', '255'), ('low', '0')):
            print(f'{cell}_cs_code{label}_v = {values[f"cs_{cell}_{code}"]:.4f}')
    print(f'min_margin_v = {min(worst[group] for group in expected):.4f}')


if __name__ == '__main__':
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f'margins: {error}', file=sys.stderr)
        sys.exit(1)
