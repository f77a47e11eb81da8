"""Worst-corner picking against a lower or an upper limit."""
import math


def worst(values, bound):
    """Return (corner, value) of the worst corner: the smallest for "min", the largest for "max"."""
    if bound not in ("min", "max"):
        raise ValueError(f"bound must be 'min' or 'max', not {bound!r}")
    if not values:
        raise ValueError("no corner values to pick from")
    numbers = {}
    for corner, value in values.items():
        try:
            numbers[corner] = float(value)
        except (TypeError, ValueError):
            raise ValueError(f"corner {corner} has no number ({value!r})") from None
        if not math.isfinite(numbers[corner]):
            raise ValueError(f"corner {corner} has no finite value ({value!r})")
    pick = min if bound == "min" else max
    corner = pick(numbers, key=numbers.get)
    return corner, numbers[corner]
