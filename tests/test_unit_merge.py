import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import unit_merge
from dacmeas import MeasurementError


def write_currents(folder, separate, merged, drop=None):
    names = [f"i(v{kind}{group})" for group in range(unit_merge.GROUPS) for kind in ("separate", "merged")]
    values = [value for pair in zip(separate, merged) for value in pair]
    header = ["v-sweep"] + names
    rows = [[0.0] + values, [0.001] + values]
    if drop is not None:
        rows[1] = rows[1][:-1]
    lines = [" ".join(header)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    (folder / "currents.txt").write_text("\n".join(lines) + "\n")


def test_currents_by_kind_and_group(tmp_path):
    separate = -64e-6 - np.arange(unit_merge.GROUPS) * 1e-9
    merged = -65e-6 - np.arange(unit_merge.GROUPS) * 2e-9
    write_currents(tmp_path, separate, merged)
    found = unit_merge.currents(tmp_path)
    assert np.allclose(found["separate"], separate, rtol=1e-6)
    assert np.allclose(found["merged"], merged, rtol=1e-6)


def test_missing_or_garbled_currents_fail(tmp_path):
    with pytest.raises(MeasurementError):
        unit_merge.currents(tmp_path)
    write_currents(tmp_path, np.ones(unit_merge.GROUPS), np.ones(unit_merge.GROUPS), drop=True)
    with pytest.raises(MeasurementError):
        unit_merge.currents(tmp_path)


def test_spread_known_answer_and_sign():
    # 1, 2 and 3 have a sample deviation of 1 about a mean of 2
    assert unit_merge.spread_pct([1.0, 2.0, 3.0]) == pytest.approx(50.0)
    assert unit_merge.spread_pct([-1.0, -2.0, -3.0]) == pytest.approx(50.0)
    with pytest.raises(MeasurementError):
        unit_merge.spread_pct([1.0])
