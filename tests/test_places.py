import pathlib

import numpy as np
import pytest

from dacmeas import MeasurementError, places

ROOT = pathlib.Path(__file__).resolve().parent.parent
DRAWN = ROOT / "layout" / "cell_array_places.txt"

# row a from the left, then row b's msb places, lsb_cells in the middle of row b
ROW_BY_ROW = [f"msb{k} a {k - 9}" for k in range(19)] + \
             [f"msb{19 + k} b {slot}" for k, slot in enumerate([-9, -8, -7, -6, -5, -4, 4, 5, 6, 7, 8, 9])] + \
             ["lsb_cells b 0"]


def write(tmp_path, lines):
    path = tmp_path / "places.txt"
    path.write_text("# cell row slot\n" + "\n".join(lines) + "\n")
    return path


def test_drawn_places():
    drawn = places.read(DRAWN)
    assert list(drawn) == places.NAMES
    assert drawn["msb0"] == ("b", 4)
    assert drawn["msb30"] == ("a", 0)
    units = places.units(drawn)
    assert len(units) == 38
    assert [len(points) for points in units] == [8] * 31 + [1] * 7


def test_msb_group_centred_on_its_place():
    drawn = places.read(DRAWN)
    units = places.units(drawn)
    assert np.allclose(units[0].mean(axis=0), [21.8 * 4, 13.585])
    assert np.allclose(units[1].mean(axis=0), [-21.8 * 4, -13.585])
    # every unit within the array's outline, and no two units on one point
    points = np.concatenate(units)
    assert np.all(np.abs(points[:, 0]) < places.HALF_WIDTH)
    assert np.all(np.abs(points[:, 1]) < places.HALF_HEIGHT)
    assert len({tuple(np.round(point, 3)) for point in points}) == 255


def test_row_a_is_mirrored():
    drawn = places.read(DRAWN)
    a = places.group(("a", 2), places.MSB_UNITS)
    b = places.group(("b", 2), places.MSB_UNITS)
    assert np.allclose(a * [1, -1], b)
    lsb = places.group(("a", 0), places.LSB_UNITS)
    assert np.allclose(lsb[0], [-1.715, -13.585 + 3.33])
    assert drawn["lsb_cells"] == ("b", 0)


def test_lsb_units_in_one_group():
    units = places.units(places.read(DRAWN))
    lsb = np.concatenate(units[31:])
    assert np.allclose(lsb[0], [-1.715, 13.585 - 3.33])
    assert np.allclose(lsb[6], [-5.145, 13.585 - 3.33])
    # cells 0 to k - 1 have their centroid on the group's centre for even k
    for k in (2, 4, 6):
        assert np.allclose(lsb[:k].mean(axis=0), [0, 13.585])


def test_row_by_row_order(tmp_path):
    expected = places.read(write(tmp_path, ROW_BY_ROW))
    assert places.row_by_row(places.read(DRAWN)) == expected
    assert places.row_by_row(expected) == expected


def test_nearest_first_order():
    order = places.nearest_first(places.read(DRAWN))
    assert order["msb0"] == ("a", 0)
    assert [order[f"msb{k}"] for k in range(1, 9)] == [("a", -1), ("a", 1), ("a", -2), ("a", 2), ("a", -3),
                                                        ("a", 3), ("a", -4), ("b", -4)]
    assert order["msb30"] == ("b", 9)
    assert order["lsb_cells"] == ("b", 0)
    distance = [np.hypot(*places.centre(order[f"msb{k}"])) for k in range(31)]
    assert distance == sorted(distance)


def test_orders_keep_the_places():
    drawn = places.read(DRAWN)
    for reorder in places.ORDERS.values():
        assert sorted(reorder(drawn).values()) == sorted(drawn.values())


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-2] + lines[-1:], "no place for msb30"),
    (lambda lines: lines + ["msb3 b 1"], "placed twice"),
    (lambda lines: [line.replace("msb5 a 1", "msb5 a 0") for line in lines], "the place of msb"),
    (lambda lines: [line.replace("msb5 a 1", "msb5 b 2") for line in lines], "lsb_cells takes b 2, the place of msb5"),
    (lambda lines: [line.replace("msb5 a 1", "msb5 a 10") for line in lines], "out of the array"),
    (lambda lines: [line.replace("msb5 a 1", "msb5 c 1") for line in lines], "out of the array"),
    (lambda lines: [line.replace("lsb_cells b 0", "lsb_cells b 7") for line in lines], "out of the array"),
    (lambda lines: [line.replace("msb5 a 1", "msb5 a 1.5") for line in lines], "unparsed"),
    (lambda lines: [line.replace("msb5 a 1", "msb5 a") for line in lines], "unparsed"),
    (lambda lines: [line.replace("msb5 a 1", "msb31 a 1") for line in lines], "unparsed"),
    (lambda lines: lines + ["lsb0 b 0"], "unparsed"),
])
def test_bad_places(tmp_path, change, message):
    lines = [line for line in DRAWN.read_text().splitlines() if line and not line.startswith("#")]
    with pytest.raises(MeasurementError, match=message):
        places.read(write(tmp_path, change(lines)))


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        places.read(tmp_path / "none.txt")
