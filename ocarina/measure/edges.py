"""Level crossings of sampled waveforms, linearly interpolated."""

import numpy as np


def crossings(time, values, level, direction="either", start=None, stop=None):
    """Times at which values cross level ("rise", "fall" or "either") within [start, stop]."""
    if direction not in ("rise", "fall", "either"):
        raise ValueError(f"unknown direction {direction!r}")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)

    # keep one sample either side of the window
    first = 0 if start is None else max(int(np.searchsorted(time, start, side="left")) - 1, 0)
    last = len(time) if stop is None else min(int(np.searchsorted(time, stop, side="right")) + 1, len(time))
    time = time[first:last]
    values = values[first:last]

    # a sample exactly on the level counts as above, so a touch gives a rise and a fall
    above = values >= level
    changes = np.flatnonzero(above[1:] != above[:-1])
    if direction == "rise":
        changes = changes[above[changes + 1]]
    elif direction == "fall":
        changes = changes[~above[changes + 1]]

    before, after = changes, changes + 1
    fraction = (level - values[before]) / (values[after] - values[before])
    times = time[before] + fraction * (time[after] - time[before])
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times <= stop]
    return times


def first_crossing(time, values, level, direction="either", start=None, stop=None):
    """The earliest crossing within the window, or None."""
    found = crossings(time, values, level, direction, start, stop)
    return float(found[0]) if found.size else None


def last_crossing(time, values, level, direction="either", start=None, stop=None):
    """The latest crossing within the window, or None."""
    found = crossings(time, values, level, direction, start, stop)
    return float(found[-1]) if found.size else None
