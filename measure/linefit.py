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



def fit_groups(x, group, y):
    """Least-squares lines of one common gain and an offset for each group, as (gain, {group: offset})."""
    if not len(x) == len(group) == len(y):
        raise ValueError(f"{len(x)} x values, {len(group)} group labels and {len(y)} y values")
    members = {}
    for a, g, b in zip(x, group, y):
        members.setdefault(g, []).append((a, b))
    means = {g: (sum(a for a, _ in pts) / len(pts), sum(b for _, b in pts) / len(pts)) for g, pts in members.items()}
    sxx = sum((a - means[g][0]) ** 2 for a, g in zip(x, group))
    if sxx == 0:
        raise ValueError("no group has two different x values")
    sxy = sum((a - means[g][0]) * (b - means[g][1]) for a, g, b in zip(x, group, y))
    gain = sxy / sxx
    return gain, {g: mean_y - gain * mean_x for g, (mean_x, mean_y) in means.items()}


def group_departures(x, group, y):
    """Each point's departure from its group's line of the common gain."""
    gain, offsets = fit_groups(x, group, y)
    return [b - (gain * a + offsets[g]) for a, g, b in zip(x, group, y)]
