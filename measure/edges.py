"""Threshold crossings and window minima of sampled waveforms."""


def crossings(time, value, level, rising=True):
    """Times at which the waveform crosses level in one direction, linearly interpolated."""
    if len(time) != len(value):
        raise ValueError(f"{len(time)} times for {len(value)} values")
    found = []
    for k in range(1, len(time)):
        before, after = value[k - 1], value[k]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(time[k - 1] + share * (time[k] - time[k - 1]))
    return found


def first_after(times, start, stop=None):
    """First time in the sorted list at or after start and before stop, or None."""
    for moment in times:
        if moment >= start and (stop is None or moment < stop):
            return moment
    return None


def minimum_between(time, value, start, stop):
    """Lowest sample in the window [start, stop]."""
    inside = [v for t, v in zip(time, value) if start <= t <= stop]
    if not inside:
        raise ValueError(f"no samples between {start} and {stop}")
    return min(inside)
