"""Worst-case pick tests"""

import math

import numpy as np
import pytest

from hemlock.worstcase import worst

FIGURES = {"tt": 305.0, "ss_cold": 212.5, "ss_hot": 231.0, "ff_cold": 340.0, "ff_hot": 298.0}


def test_min_and_max_in_both_orders():
    forward = dict(FIGURES)
    backward = dict(reversed(list(FIGURES.items())))
    for figures in (forward, backward):
        assert worst(figures, "min") == ("ss_cold", 212.5)
        assert worst(figures, "max") == ("ff_cold", 340.0)
    print("dict picks: min ss_cold, max ff_cold in both orders")


def test_sequence_in_both_orders():
    values = [3.1, 2.4, 2.9]
    assert worst(values, "min") == (1, 2.4)
    assert worst(values[::-1], "min") == (1, 2.4)
    assert worst(values, "max") == (0, 3.1)
    assert worst(values[::-1], "max") == (2, 3.1)
    assert worst(np.array(values), "min")[1] == 2.4


def test_two_values_both_orders():
    assert worst({"a": 1.0, "b": 2.0}, "min") == ("a", 1.0)
    assert worst({"b": 2.0, "a": 1.0}, "min") == ("a", 1.0)
    assert worst({"a": 1.0, "b": 2.0}, "max") == ("b", 2.0)
    assert worst({"b": 2.0, "a": 1.0}, "max") == ("b", 2.0)


def test_ties_do_not_depend_on_order():
    assert worst({"ss_hot": 1.0, "ss_cold": 1.0, "tt": 2.0}, "min") == ("ss_cold", 1.0)
    assert worst({"tt": 2.0, "ss_cold": 1.0, "ss_hot": 1.0}, "min") == ("ss_cold", 1.0)


def test_refused_input():
    with pytest.raises(ValueError, match="NaN|not finite"):
        worst({"tt": 1.0, "ss_cold": math.nan}, "min")
    with pytest.raises(ValueError, match="not finite"):
        worst([1.0, float("inf")], "max")
    with pytest.raises(ValueError, match="no figures"):
        worst({}, "min")
    with pytest.raises(ValueError, match="no figures"):
        worst([], "max")
    with pytest.raises(ValueError, match="sense"):
        worst([1.0], "lowest")
    with pytest.raises(ValueError, match="not a number"):
        worst({"tt": "3.5"}, "min")
    print("NaN, infinity, empty input and a bad sense are refused")
