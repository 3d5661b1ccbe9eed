"""Largest terminal-pair voltage of every 1.8 V device, in steady and peak windows."""

from dataclasses import dataclass
from itertools import combinations

import numpy as np

from .raw import signal
from .waves import crossings

PAIRS = tuple(combinations("dgsb", 2))


@dataclass
class StressResult:
    volts: float
    device: str
    pair: str
    time: float


def settled_mask(time, events, guard):
    """True for samples more than guard after the last event before them."""
    events = np.sort(np.asarray(events, dtype=float))
    if events.size == 0:
        return np.ones_like(time, dtype=bool)
    index = np.searchsorted(events, time, side="right") - 1
    since = np.where(index >= 0, time - events[np.clip(index, 0, None)], np.inf)
    return since > guard


def worst_pair(waves, devices, mask):
    if not np.any(mask):
        raise ValueError("the stress window holds no sample")
    time = np.real(waves["time"])
    best = None
    cache = {}

    def voltage(node):
        if node not in cache:
            cache[node] = np.real(signal(waves, node))[mask]
        return cache[node]

    for device in devices:
        terminals = device.terminals()
        for first, second in PAIRS:
            difference = np.abs(voltage(terminals[first]) - voltage(terminals[second]))
            position = int(np.argmax(difference))
            value = float(difference[position])
            if best is None or value > best.volts:
                best = StressResult(value, device.name, first + second, float(time[mask][position]))
    return best


def transition_times(waves, names_and_levels, start, stop):
    events = []
    time = np.real(waves["time"])
    for name, level in names_and_levels:
        values = np.real(signal(waves, name))
        events.extend(crossings(time, values, level))
    return [event for event in events if start - 1e-9 <= event <= stop]
