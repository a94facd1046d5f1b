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


def fit_with_step(x, step, y):
    """Least-squares y = gain * x + step_gain * step + offset, as (gain, step_gain, offset).

    The step term is left out (step_gain 0) when every step is equal.
    """
    if not len(x) == len(step) == len(y):
        raise ValueError(f"{len(x)} x values, {len(step)} steps and {len(y)} y values")
    if len(set(step)) < 2:
        gain, offset = fit_line(x, y)
        return gain, 0.0, offset
    if len(x) < 3:
        raise ValueError("a line with a step needs at least three points")
    columns = [x, step, [1.0] * len(x)]
    normal = [[sum(a * b for a, b in zip(p, q)) for q in columns] for p in columns]
    right = [sum(a * b for a, b in zip(p, y)) for p in columns]
    return tuple(solve(normal, right))


def step_departures(x, step, y):
    """Each point's departure from the best-fit line with a step."""
    gain, step_gain, offset = fit_with_step(x, step, y)
    return [c - (gain * a + step_gain * b + offset) for a, b, c in zip(x, step, y)]


def solve(matrix, right):
    """Solution of a small linear system by Gaussian elimination with partial pivoting."""
    size = len(right)
    rows = [list(row) + [value] for row, value in zip(matrix, right)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        if abs(rows[pivot][column]) < 1e-12:
            raise ValueError("the points do not fix every term of the fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for r in range(column + 1, size):
            share = rows[r][column] / rows[column][column]
            rows[r] = [a - share * b for a, b in zip(rows[r], rows[column])]
    result = [0.0] * size
    for r in reversed(range(size)):
        known = sum(rows[r][c] * result[c] for c in range(r + 1, size))
        result[r] = (rows[r][size] - known) / rows[r][r]
    return result
