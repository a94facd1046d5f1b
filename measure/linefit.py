"""Least-squares line and the largest departure from it."""


def fit_line(x, y):
    """Gain and offset of the least-squares line through the points."""
    if len(x) != len(y):
        raise ValueError(f"{len(x)} x values for {len(y)} y values")
    if len(x) < 2:
        raise ValueError("a line needs at least two points")
    n = len(x)
    mean_x = sum(x) / n
    mean_y = sum(y) / n
    sxx = sum((a - mean_x) ** 2 for a in x)
    if sxx == 0:
        raise ValueError("all x values are equal")
    sxy = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y))
    gain = sxy / sxx
    return gain, mean_y - gain * mean_x


def departures(x, y):
    """Each point's departure from the best-fit line."""
    gain, offset = fit_line(x, y)
    return [b - (gain * a + offset) for a, b in zip(x, y)]


def max_departure(x, y):
    """Largest absolute departure from the best-fit line."""
    return max(abs(d) for d in departures(x, y))
