import pathlib

import numpy as np
import pytest

from dacmeas import MeasurementError
from dacmeas.io import read_table

CASES = pathlib.Path(__file__).parent / "cases"


def test_reads_requested_columns():
    table = read_table(CASES / "io_tran.txt", ["time", "v(voutp)", "i(vload)"])

    assert sorted(table) == ["i(vload)", "time", "v(voutp)"]
    assert table["time"].size == 26
    assert table["time"][0] == 0 and table["time"][-1] == pytest.approx(3e-9)
    assert table["v(voutp)"][14] == pytest.approx(1.33333333e-2)
    assert table["v(voutp)"][-1] == pytest.approx(0.133333333)
    assert np.all(table["i(vload)"] == pytest.approx(5e-4))


def test_complex_vector_from_two_columns():
    table = read_table(CASES / "io_ac.txt", ["frequency", "v(out)"])

    assert table["frequency"].dtype.kind == "f"
    assert table["v(out)"][2] == pytest.approx(0.7169568 - 0.45047724j)


@pytest.mark.parametrize("name", [
    "io_empty.txt", "io_one_row.txt", "io_short_row.txt", "io_text_value.txt",
    "io_nan.txt", "io_inf.txt", "io_absent.txt",
])
def test_garbled_file_fails(name):
    with pytest.raises(MeasurementError):
        read_table(CASES / name, ["time", "v(voutp)", "v(voutn)", "i(vload)"])


def test_missing_column_fails():
    with pytest.raises(MeasurementError, match="v\\(vout\\)"):
        read_table(CASES / "io_tran.txt", ["time", "v(vout)"])
