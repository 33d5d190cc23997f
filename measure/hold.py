#!/usr/bin/env python3
# ==============================================================================
# hold.py  false comparator pulses from the hold bench
# ==============================================================================

import numpy as np

from common import MeasureError, data_file, emit, read_table, run

COLUMNS = ["time", "in", "above", "below"]

# input levels of the holds (V) and the band that counts as held; the inside
# holds sit in the middle of the zone and near each threshold, 5 mV inside it
# or 7.5 mV at 125 C, where the pairs' own trip lies further inside
MIDDLE = 1.200
NEAR = ((1.195, 1.1975), (1.205, 1.2025))
ABOVE = 1.220
BELOW = 1.180
BAND = 0.001

# logic threshold, half the lowest supply
LOGIC = 0.81

# time for the pair to settle after the input moves, and the shortest hold
SETTLE = 150e-9
MINIMUM_HOLD = 500e-9

# The first decisions after enable come while the bias chain still charges its
# decoupling, so the first hold is counted from this time on.
FIRST = 1e-6


def windows(time, held):
    """Settled start and end times of each hold, skipping the ramps that pass through a level."""
    edges = np.diff(held.astype(int))
    starts = list(time[1:][edges == 1])
    ends = list(time[1:][edges == -1])
    if held[0]:
        starts.insert(0, time[0])
    if held[-1]:
        ends.append(time[-1])
    spans = []
    for start, end in zip(starts, ends):
        if end - start < MINIMUM_HOLD:
            continue
        spans.append((max(start, FIRST) if start == time[0] else start + SETTLE, end))
    return spans


def rises(time, high, start, end):
    """Rising edges inside [start, end], counting a high level at start as one."""
    inside = (time >= start) & (time <= end)
    level = high[inside]
    if len(level) == 0:
        return 0
    return int(level[0]) + int(np.count_nonzero(~level[:-1] & level[1:]))


def count(wave):
    time = wave["time"]
    above = wave["above"] > LOGIC
    below = wave["below"] > LOGIC
    vin = wave["in"]

    parts = {"inside_pulses": 0, "above_drops": 0, "below_drops": 0, "other_pulses": 0}
    levels = [("inside", (MIDDLE,))] + [("inside", near) for near in NEAR]
    levels += [("above", (ABOVE,)), ("below", (BELOW,))]
    spans = {"inside": [], "above": [], "below": []}
    for name, values in levels:
        held = [span for value in values for span in windows(time, np.abs(vin - value) < BAND)]
        if not held:
            choices = " or ".join(f"{value:.4f}" for value in values)
            raise MeasureError(f"input never holds {choices} V")
        spans[name] += held

    for start, end in spans["inside"]:
        parts["inside_pulses"] += rises(time, above, start, end) + rises(time, below, start, end)

    # the asserted output must be high once settled and never fall
    for name, asserted, other in (("above", above, below), ("below", below, above)):
        for start, end in spans[name]:
            parts["other_pulses"] += rises(time, other, start, end)
            parts[f"{name}_drops"] += rises(time, ~asserted, start, end)
    return parts


def main(arguments):
    parts = count(read_table(data_file("hold", arguments), COLUMNS))
    emit("false_pulses", sum(parts.values()))
    for name, value in parts.items():
        emit(name, value)


if __name__ == "__main__":
    run(main)
