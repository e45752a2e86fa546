import numpy as np

from dacmeas import MeasurementError


def read_table(path, columns):
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from error
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=1):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}, row {number}: {len(fields)} values for {len(names)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}, row {number}: {error}") from error
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least 2 needed")
    table = np.array(rows)

    # wrdata writes a complex vector as two columns under the same name
    result = {}
    for column in columns:
        positions = [index for index, name in enumerate(names) if name == column]
        if not positions:
            raise MeasurementError(f"{path}: no column {column} in {' '.join(names)}")
        if len(positions) == 1:
            values = table[:, positions[0]]
        elif len(positions) == 2 and positions[1] == positions[0] + 1:
            values = table[:, positions[0]] + 1j * table[:, positions[1]]
        else:
            raise MeasurementError(f"{path}: column {column} appears {len(positions)} times")
        bad = ~np.isfinite(values)
        if bad.any():
            row = int(np.argmax(bad)) + 1
            raise MeasurementError(f"{path}, row {row}: {column} is not finite")
        result[column] = values
    return result
