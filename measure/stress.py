"""Device stress and bootstrap start-up"""

from dataclasses import dataclass
from itertools import combinations

import numpy as np

from measure import MeasureError
from measure.sampling import Clock, value_at
from measure.waves import Waves


@dataclass
class Extreme:
    value: float
    where: str


def _node(waves, node, user):
    if node == "0":
        return np.zeros(len(waves))
    if not waves.has(node):
        raise MeasureError(f"{waves.source}: no vector for node {node} (needed by {user})")
    return waves.vector(node)


def terminal_voltage(waves, devices):
    """Largest voltage across any terminal pair of any device."""
    worst = None
    for device in devices:
        for first, second in combinations(device.terminals, 2):
            a = _node(waves, device.terminals[first], device.name)
            b = _node(waves, device.terminals[second], device.name)
            across = np.abs(a - b)
            index = int(np.argmax(across))
            if worst is None or across[index] > worst.value:
                worst = Extreme(float(across[index]),
                                f"{device.name} {first}-{second} at {waves.time[index] * 1e9:.3f} ns")
    if worst is None:
        raise MeasureError("the netlist holds no kit device")
    return worst


def forward_bias(waves, devices, substrate):
    """Largest forward bias of any source, drain or n-well junction."""
    worst = None
    ground = _node(waves, substrate, "the substrate")
    for device in devices:
        terms = device.terminals
        if device.kind == "pfet":
            body = _node(waves, terms["b"], device.name)
            junctions = [("d-b", _node(waves, terms["d"], device.name) - body),
                         ("s-b", _node(waves, terms["s"], device.name) - body),
                         ("sub-nwell", ground - body)]
        elif device.kind == "nfet":
            body = _node(waves, terms["b"], device.name)
            junctions = [("b-d", body - _node(waves, terms["d"], device.name)),
                         ("b-s", body - _node(waves, terms["s"], device.name))]
        else:
            continue
        for label, bias in junctions:
            index = int(np.argmax(bias))
            if worst is None or bias[index] > worst.value:
                worst = Extreme(float(bias[index]),
                                f"{device.name} {label} at {waves.time[index] * 1e9:.3f} ns")
    if worst is None:
        raise MeasureError("the netlist holds no MOS device")
    return worst


def from_instant(waves, start):
    """The record from the instant start on, its first point interpolated there."""
    time = waves.time
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"{waves.source}: {start * 1e9:g} ns lies outside the record "
                           f"({time[0] * 1e9:g} to {time[-1] * 1e9:g} ns)")
    after = time > start
    vectors = {name: np.concatenate((np.interp([start], time, values), values[after]))
               for name, values in waves.vectors.items()}
    return Waves(waves.source, np.concatenate(([start], time[after])), vectors)


def lowest_node(waves, nodes, start=None):
    """Lowest value of any node, over the whole run or from the instant start on."""
    if start is not None:
        waves = from_instant(waves, start)
    worst = None
    for node in nodes:
        values = _node(waves, node, "--gate-nodes")
        index = int(np.argmin(values))
        if worst is None or values[index] < worst.value:
            worst = Extreme(float(values[index]), f"{node} at {waves.time[index] * 1e9:.3f} ns")
    if worst is None:
        raise MeasureError("no gate node given")
    return worst


def bootstrap_error(waves, pairs, cycles, clock_name, threshold, before, log=None):
    """Worst change of each capacitor voltage between two clock cycles, in percent."""
    early, late = cycles
    clock = Clock(waves, clock_name, threshold)
    clock.require(max(cycles), waves.source)
    instants = clock.rises[[early - 1, late - 1]] - before
    worst = None
    for high, low in pairs:
        across = _node(waves, high, "--boot") - _node(waves, low, "--boot")
        start, settled = value_at(waves, across, instants)
        if abs(settled) < 1e-3:
            raise MeasureError(f"bootstrap capacitor {high}:{low} holds {settled * 1e3:.3f} mV "
                               f"at cycle {late}, too little to refer an error to")
        error = abs(start - settled) / abs(settled) * 100
        if log:
            log(f"boot {high}:{low} {start:.4f} V at cycle {early}, {settled:.4f} V at cycle {late}, "
                f"{error:.3f} %")
        if worst is None or error > worst.value:
            worst = Extreme(float(error), f"{high}:{low}")
    if worst is None:
        raise MeasureError("no bootstrap pair given")
    return worst


def lead_before(waves, node, supply, instant):
    """Time from the last rise of node through half the supply until the instant, or
    zero when the node is low there."""
    time = waves.time
    if not time[0] < instant <= time[-1]:
        raise MeasureError(f"{waves.source}: {instant * 1e9:g} ns lies outside the record "
                           f"({time[0] * 1e9:g} to {time[-1] * 1e9:g} ns)")
    level = _node(waves, node, "--hf-on") - _node(waves, supply, "--hf-on") / 2
    if value_at(waves, level, [instant])[0] <= 0:
        return Extreme(0.0, f"{node} low at {instant * 1e9:.3f} ns")
    low = np.flatnonzero((time < instant) & (level <= 0))
    if not len(low):
        return Extreme(float(instant - time[0]), f"{node} high from the start")
    last = low[-1]
    start, stop = time[last], time[last + 1]
    crossing = start + (stop - start) * -level[last] / (level[last + 1] - level[last])
    return Extreme(float(instant - crossing), f"{node} rose at {crossing * 1e9:.3f} ns")
