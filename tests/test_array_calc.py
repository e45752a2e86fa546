import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import array_calc  # noqa: E402


def test_one_load_drops_as_a_line_held_at_both_ends():
    # 64 uA at slot 0: a(L - a)/L of the band's resistance per um, at its own place
    rows = array_calc.avdd({"msb0": ("a", 0)})
    ((row, slot, band, cell),) = rows
    length = array_calc.RIGHT_END - array_calc.LEFT_END
    a = -array_calc.LEFT_END
    expected = 64e-6 * array_calc.M4 / array_calc.BAND_WIDTH * a * (length - a) / length
    assert (row, slot) == ("a", 0)
    assert band == pytest.approx(expected, rel=1e-12)
    assert cell == pytest.approx(array_calc.in_cell_drop(64e-6), rel=1e-12)


def test_loads_add_and_the_far_place_drops_least():
    rows = array_calc.avdd({"msb0": ("a", -9), "msb1": ("a", 0), "msb2": ("a", 9)})
    bands = {slot: band for _, slot, band, _ in rows}
    alone = {slot: array_calc.avdd({"m": ("a", slot)})[0][2] for slot in (-9, 0, 9)}
    assert bands[0] > alone[0]
    assert bands[-9] < bands[0] and bands[9] < bands[0]


def test_an_unread_places_line_fails(tmp_path):
    path = tmp_path / "places.txt"
    path.write_text("# cell row slot\nmsb0 b\n")
    with pytest.raises(SystemExit):
        array_calc.places(path)


def test_a_net_without_capacitance_fails(tmp_path):
    path = tmp_path / "array.spice"
    path.write_text(".subckt cell_array CK CKB\nC0 CK VSS 1f\n.ends\n")
    with pytest.raises(SystemExit):
        array_calc.extracted_wiring(path, "CKB")
