"""Worst-case pick"""

import math
import numbers
from collections.abc import Mapping


def worst(values, sense):
    """(key, value) of the worst figure of a dict, or (index, value) of a sequence.

    sense "min" means the lowest figure is the worst, "max" the highest. Ties
    go to the lowest key, so the answer does not depend on the input order.
    """
    if sense not in ("min", "max"):
        raise ValueError(f"sense must be 'min' or 'max', not {sense!r}")
    items = list(values.items()) if isinstance(values, Mapping) else list(enumerate(values))
    if not items:
        raise ValueError("no figures to pick the worst from")

    # Refuse anything that is not a finite number
    for key, value in items:
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise ValueError(f"figure {key!r} is not a number: {value!r}")
        if not math.isfinite(value):
            raise ValueError(f"figure {key!r} is not finite: {value!r}")

    # Pick the worst value, then the lowest key among its ties
    pick = min if sense == "min" else max
    worst_value = pick(float(value) for _, value in items)
    tied = [key for key, value in items if float(value) == worst_value]
    try:
        key = min(tied)
    except TypeError:
        key = min(tied, key=repr)
    return key, dict(items)[key]
