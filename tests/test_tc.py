import json
import math
from pathlib import Path

import pytest

from desgap import tc

EXAMPLE = json.loads((Path(__file__).parent / "fixtures" / "course_notes_tc_example.json").read_text())


def test_course_notes_example():
    value = tc.box(EXAMPLE["vmax"], EXAMPLE["vmin"], EXAMPLE["vmid"], EXAMPLE["span"])
    assert round(value, 3) == EXAMPLE["tc_ppm"]


def test_curve_reproduces_example():
    # a bowl with the example's extremes and its mid-range value at 62.5 C, over a 125 C span
    temperatures = [0, 30, 62.5, 100, 125]
    outputs = [EXAMPLE["vmin"], 1.2105, EXAMPLE["vmid"], EXAMPLE["vmax"], 1.2103]
    assert tc.box_curve(temperatures, outputs) == pytest.approx(EXAMPLE["tc_ppm"], abs=5e-4)


def test_middle_is_interpolated():
    value = tc.box_curve([-40, 0, 100, 125], [1.0, 1.01, 1.03, 1.0])
    vmid = 1.01 + 0.02 * (42.5 / 100)
    assert value == pytest.approx(0.03 / vmid / 165 * 1e6)


@pytest.mark.parametrize("outputs", [[1.00, 1.02, 1.01, 1.05], [1.05, 1.01, 1.02, 1.00]])
def test_extremes_in_both_orders(outputs):
    temperatures = [-40, 15, 70, 125]
    vmid = outputs[1] + (outputs[2] - outputs[1]) * (42.5 - 15) / 55
    assert tc.box_curve(temperatures, outputs) == pytest.approx(0.05 / vmid / 165 * 1e6)


def test_unsorted_axis_is_sorted():
    up = tc.box_curve([-40, 42.5, 125], [1.0, 1.02, 1.01])
    assert tc.box_curve([125, -40, 42.5], [1.01, 1.0, 1.02]) == up


def test_span_is_the_whole_range():
    # taking the half range instead would double the figure
    assert tc.box_curve([-40, 42.5, 125], [1.0, 1.0, 1.00165]) == pytest.approx(10.0, rel=1e-3)


@pytest.mark.parametrize(
    "temperatures, outputs",
    [
        ([-40, 125], [1.0, 1.0]),
        ([-40, 0, 125], [1.0, 1.0]),
        ([-40, 0, 125], [1.0, math.nan, 1.0]),
        ([-40, math.inf, 125], [1.0, 1.0, 1.0]),
        ([-40, 0, 0, 125], [1.0, 1.0, 1.0, 1.0]),
        ([-40, 42.5, 125], [-1.0, 0.0, -1.0]),
        ([-40, 42.5, 125], [1.0, "1.0", 1.0]),
    ],
)
def test_bad_curves_fail(temperatures, outputs):
    with pytest.raises(tc.TcError):
        tc.box_curve(temperatures, outputs)


def test_bad_points_fail():
    with pytest.raises(tc.TcError):
        tc.box(1.0, 1.1, 1.05, 165)
    with pytest.raises(tc.TcError):
        tc.box(1.1, 1.0, 0.0, 165)
    with pytest.raises(tc.TcError):
        tc.box(1.1, 1.0, 1.05, 0)
