# ---------------------------------------------------------------------------
# corners.py -- worst value of a row over corners
# ---------------------------------------------------------------------------

from .wrdata import MeasureError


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

    def margin(item):
        value = item[1]
        margins = []
        if minimum is not None:
            margins.append(value - minimum)
        if maximum is not None:
            margins.append(maximum - value)
        return min(margins)

    return min(values.items(), key=margin)
