import math

import pytest

from desgap import loop
from desgap.sizing import core, stability


def margin_of(pf):
    return 90.0 - 900.0 / pf


@pytest.mark.parametrize("start", [1.0, 5.0, 29.0, 30.0, 31.0, 64.0])
def test_least_capacitor_from_any_start(start):
    found, history = stability.size_compensation(margin_of, start)
    assert found == 30.0
    assert margin_of(found) >= 60.0 > margin_of(found - 1)
    assert len(history) == len({pf for pf, _ in history}) <= 12


@pytest.mark.parametrize("target, expected", [(60.0, 30.0), (60.01, 31.0)])
def test_target_just_past(target, expected):
    assert stability.size_compensation(margin_of, 5.0, target=target)[0] == expected


def test_unreachable_margin_fails():
    with pytest.raises(core.SizingError, match="80 pF gives 78.8 degrees"):
        stability.size_compensation(margin_of, 5.0, target=80.0)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_margin_that_is_no_number_fails(value):
    with pytest.raises(core.SizingError, match="not a number"):
        stability.size_compensation(lambda pf: value, 5.0)


def margins(first, second):
    return {("tt", 27): loop.Margins(first, 10, 1e5, 56, True, True),
            ("ff_hv", 125): loop.Margins(second, 10, 1e5, 54, True, True)}


@pytest.mark.parametrize("first, second, where", [(62.0, 58.0, ("ff_hv", 125)), (58.0, 62.0, ("tt", 27))])
def test_worst_margin_in_either_order(first, second, where):
    assert stability.worst(margins(first, second)) == (58.0, where)


def test_no_margins_fail():
    with pytest.raises(core.SizingError):
        stability.worst({})
