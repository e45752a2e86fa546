import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import decoder
from dacmeas import MeasurementError

CASES = ROOT / "tests" / "cases"


def test_counts_of_a_good_output():
    text = (CASES / "decoder_good.txt").read_text()
    assert decoder.figure(text, "failures") == 12
    assert decoder.figure(text, "unknown_outputs") == 3


@pytest.mark.parametrize("case", ["decoder_missing.txt", "decoder_garbled.txt"])
def test_bad_output_raises(case):
    with pytest.raises(MeasurementError):
        decoder.figure((CASES / case).read_text(), "failures")


def test_repeated_line_raises():
    with pytest.raises(MeasurementError):
        decoder.figure("failures = 0\nfailures = 0\n", "failures")


def test_bench_that_does_not_compile_raises(tmp_path):
    with pytest.raises(MeasurementError):
        decoder.simulate(tmp_path, "missing_tb", [decoder.RTL])
