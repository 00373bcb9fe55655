"""Mode change against runs that stay in one mode"""

from dataclasses import dataclass

import numpy as np

from measure import MeasureError
from measure.sampling import Clock, differential, held_at_edges
from measure.waves import read_table

# Edges of runs driven by the same clock source agree to the solver's breakpoints.
EDGE_TOLERANCE = 10e-12


@dataclass
class Window:
    toggle: float
    edges: np.ndarray
    errors: np.ndarray

    @property
    def worst(self):
        index = int(np.argmax(self.errors))
        return float(self.errors[index]), int(self.edges[index])


class Record:
    """Clock and differential output of one run."""

    def __init__(self, path, clock_name, threshold, outp, outn):
        self.waves = read_table(path)
        self.clock = Clock(self.waves, clock_name, threshold)
        self.held = differential(self.waves, outp, outn)

    def covers(self, instant):
        return self.waves.time[0] <= instant <= self.waves.time[-1]

    def samples(self, edges, before):
        return held_at_edges(self.waves, self.clock, self.held, edges, before)


def check_clocks(record, others):
    """Refuse runs whose rising clock edges do not coincide with those of record."""
    rises = record.clock.rises
    for other in others:
        source = other.waves.source
        if len(other.clock.rises) != len(rises):
            raise MeasureError(f"{source} has {len(other.clock.rises)} rising clock edges, "
                               f"{record.waves.source} has {len(rises)}")
        apart = np.abs(other.clock.rises - rises)
        if len(apart) and apart.max() > EDGE_TOLERANCE:
            edge = int(np.argmax(apart))
            raise MeasureError(f"{source}: rising clock edge {edge + 1} lies "
                               f"{apart[edge] * 1e12:.1f} ps from that of {record.waves.source}")


def window(record, reference, toggle, end, after, before, minimum):
    """Errors against the reference from the after-th rising edge past the toggle, over
    every sample read before end."""
    rises = record.clock.rises
    start = int(np.searchsorted(rises, toggle, side="right")) + after - 1
    edges = np.arange(start, len(rises))
    edges = edges[rises[edges] - before < end] if end is not None else edges
    edges = edges[rises[edges] - before >= record.waves.time[0]]
    limit = "the next toggle" if end is not None else "the end of the record"
    if len(edges) < minimum:
        raise MeasureError(f"{record.waves.source}: {len(edges)} samples from rising edge {after} "
                           f"after the toggle at {toggle * 1e9:g} ns until {limit}, "
                           f"{minimum} are needed")
    errors = np.abs(record.samples(edges, before) - reference.samples(edges, before))
    return Window(toggle, edges, errors)


def mode_change(record, high, base, toggles, after, before, minimum):
    """Windows after the rising toggle (against high) and the falling one (against base)."""
    up, down = toggles
    if not up < down:
        raise MeasureError(f"the toggles must rise then fall, got {up * 1e9:g} ns and {down * 1e9:g} ns")
    if after < 1 or minimum < 1:
        raise MeasureError("--after and --min-samples count from 1")
    check_clocks(record, (high, base))
    for toggle in toggles:
        for run in (record, high, base):
            if not run.covers(toggle):
                raise MeasureError(f"{run.waves.source}: the toggle at {toggle * 1e9:g} ns lies "
                                   "outside the record")
    return (window(record, high, up, down, after, before, minimum),
            window(record, base, down, None, after, before, minimum))
