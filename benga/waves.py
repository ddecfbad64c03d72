import numpy as np

from benga import MeasureError


def real(values, what):
    if np.iscomplexobj(values):
        raise MeasureError(f"{what} must be real, the file holds it as complex")
    return np.asarray(values, dtype=float)


def increasing(values, what):
    values = real(values, what)
    if len(values) < 2:
        raise MeasureError(f"{what} needs at least two points, got {len(values)}")
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{what} is not strictly increasing")
    return values


def ordered(vin, *columns):
    """A swept input and its columns, turned round if the sweep falls."""
    vin = real(vin, "input voltage")
    columns = [real(column, "output") for column in columns]
    if len(vin) < 2:
        raise MeasureError(f"sweep has {len(vin)} points")

    step = np.diff(vin)
    if np.all(step < 0):
        return vin[::-1], [column[::-1] for column in columns]
    if not np.all(step > 0):
        raise MeasureError("input sweep is not monotonic")
    return vin, columns


def frequency_scale(freq):
    freq = increasing(freq, "frequency")
    if freq[0] <= 0:
        raise MeasureError(f"frequency must be positive, starts at {freq[0]:g}")
    return freq


def segment(x, y, low, high, what="window", slack=0.0):
    """Samples of y on [low, high], with interpolated points at both ends."""
    if not high > low:
        raise MeasureError(f"{what} [{low:g}, {high:g}] is empty")
    if low < x[0] - slack or high > x[-1] + slack:
        raise MeasureError(
            f"{what} [{low:g}, {high:g}] is not inside the data [{x[0]:g}, {x[-1]:g}]")
    low = max(low, x[0])
    high = min(high, x[-1])

    inside = (x > low) & (x < high)
    xs = np.concatenate(([low], x[inside], [high]))
    ys = np.concatenate(([np.interp(low, x, y)], y[inside], [np.interp(high, x, y)]))
    return xs, ys


def trapezoid(x, y):
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def integral(x, y, low, high, what="window", slack=0.0):
    return trapezoid(*segment(x, y, low, high, what, slack))


def mean(x, y, low, high, what="window", slack=0.0):
    return integral(x, y, low, high, what, slack) / (high - low)


def first_below(x, y, level):
    """First x, going up, at which y falls below level (linear between
    samples), or None if it never does."""
    below = np.flatnonzero(y < level)
    if len(below) == 0 or below[0] == 0:
        return None
    i = below[0]
    step = (y[i - 1] - level) / (y[i - 1] - y[i])
    return x[i - 1] + step * (x[i] - x[i - 1])
