# ---------------------------------------------------------------------------
# corners.py -- worst value of a row over corners
# ---------------------------------------------------------------------------

from .wrdata import MeasureError


def margin(value, minimum=None, maximum=None):
    """(distance to the nearest limit, that limit); negative past the limit."""
    distances = []
    if minimum is not None:
        distances.append((value - minimum, minimum))
    if maximum is not None:
        distances.append((maximum - value, maximum))
    if not distances:
        raise MeasureError("a row needs a minimum or a maximum to have a margin")
    return min(distances, key=lambda item: item[0])


def worst(values, minimum=None, maximum=None):
    """Return (corner, value) of the corner nearest to failing its limits.

    values maps corner names to figures.  With only a maximum the largest figure is
    worst, with only a minimum the smallest; with both, the one with the least margin
    to either limit.
    """
    if not values:
        raise MeasureError("no corner values to pick from")
    if minimum is None and maximum is None:
        raise MeasureError("a row needs a minimum or a maximum to have a worst corner")

    return min(values.items(), key=lambda item: margin(item[1], minimum, maximum)[0])
