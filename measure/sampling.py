"""Clock edges and held samples"""

import numpy as np

from measure import MeasureError


def crossings(time, values, threshold, rising=True):
    """Return the interpolated times at which values cross threshold."""
    below = values < threshold
    if rising:
        starts = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        starts = np.flatnonzero(~below[:-1] & below[1:])
    t0, t1 = time[starts], time[starts + 1]
    v0, v1 = values[starts], values[starts + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def value_at(waves, values, instants):
    """Interpolate values linearly at instants inside the run."""
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    outside = (instants < waves.time[0]) | (instants > waves.time[-1])
    if outside.any():
        raise MeasureError(f"{waves.source}: instant {instants[outside][0]:.4e} s "
                           "lies outside the run")
    return np.interp(instants, waves.time, values)


class Clock:
    """Rising and falling edges of a clock vector."""

    def __init__(self, waves, name, threshold):
        self.name = name
        values = waves.vector(name)
        self.rises = crossings(waves.time, values, threshold, rising=True)
        self.falls = crossings(waves.time, values, threshold, rising=False)

    def require(self, count, source):
        if len(self.rises) < count:
            raise MeasureError(f"{source}: clock {self.name} has {len(self.rises)} rising edges, "
                               f"{count} are needed")

    def check_period(self, first, count, fs=None, source=""):
        """Check that the edges first..first+count-1 (0-based) are evenly spaced."""
        edges = self.rises[first:first + count]
        if len(edges) < 2:
            return None
        periods = np.diff(edges)
        median = float(np.median(periods))
        if np.any(np.abs(periods - median) > 0.01 * median):
            worst = periods[np.argmax(np.abs(periods - median))]
            raise MeasureError(f"{source}: clock {self.name} is irregular "
                               f"(period {worst * 1e9:.3f} ns against {median * 1e9:.3f} ns)")
        if fs is not None and abs(median * fs - 1) > 0.01:
            raise MeasureError(f"{source}: clock period {median * 1e9:.3f} ns does not match "
                               f"--fs {fs:g} Hz")
        return median

    def fall_before(self, rise_index):
        """Return the last falling edge before rising edge rise_index (0-based)."""
        rise = self.rises[rise_index]
        earlier = self.falls[self.falls < rise]
        if len(earlier) == 0:
            raise MeasureError(f"clock {self.name} has no falling edge before "
                               f"rising edge {rise_index + 1}")
        if rise_index > 0 and earlier[-1] <= self.rises[rise_index - 1]:
            raise MeasureError(f"clock {self.name} has no falling edge between "
                               f"rising edges {rise_index} and {rise_index + 1}")
        return earlier[-1]


def differential(waves, outp, outn):
    return waves.vector(outp) - waves.vector(outn)


def held_at_edges(waves, clock, held, indices, before):
    """Held values at `before` seconds ahead of the given rising edges (0-based)."""
    indices = np.asarray(indices, dtype=int)
    clock.require(int(indices.max()) + 1, waves.source)
    return value_at(waves, held, clock.rises[indices] - before)
