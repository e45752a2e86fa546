import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import centroid  # noqa: E402

PX, PY = centroid.PITCH
# the group's eight unit places about its centre, in pitches
PLACES = [(c - 1.5, r - 0.5) for r in range(2) for c in range(4)]


def places(order):
    return [(x * PX, y * PY) for x, y in order]


def test_point_pairs_pass():
    order = [(-0.5, -0.5), (0.5, 0.5), (-1.5, 0.5), (1.5, -0.5), (-0.5, 0.5), (0.5, -0.5), (-1.5, -0.5)]
    _, failed = centroid.table(places(order), (0.0, 0.0))
    assert failed == []


def test_row_by_row_fails():
    # the first row left to right, then the second: the running centroid leaves the centre
    order = PLACES[:7]
    _, failed = centroid.table(places(order), (0.0, 0.0))
    assert 2 in failed and 4 in failed


def test_an_odd_count_far_off_fails():
    order = [(-1.5, -0.5), (1.5, 0.5), (-1.5, 0.5), (1.5, -0.5), (-0.5, 0.5), (0.5, -0.5), (-0.5, -0.5)]
    _, failed = centroid.table(places(order), (0.0, 0.0))
    assert failed == [1]


def test_device_lines_are_read():
    line = ('device msubckt sky130_fd_pr__pfet_01v8 143 -500 144 -499 l=400 w=1000 "label0x" "label0x" 800 0 '
            '"a_1#" 0 0 "label0x" 2000 58000,2116')
    (device,) = centroid.devices([line, "node x"])
    assert device["l"] == pytest.approx(2.0) and device["w"] == pytest.approx(5.0)
    assert device["x"] == pytest.approx(0.715) and device["terminals"] == ("a_1#", "label0x")


def test_an_unread_device_line_fails():
    with pytest.raises(ValueError):
        centroid.devices(["device msubckt sky130_fd_pr__pfet_01v8 garbled"])


def test_a_group_of_the_wrong_size_fails():
    with pytest.raises(ValueError):
        centroid.order([])
