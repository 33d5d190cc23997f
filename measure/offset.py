#!/usr/bin/env python3
# ==============================================================================
# offset.py  comparator trip points and auto-zero residuals
# ==============================================================================

import numpy as np

from common import MeasureError, crossings, data_file, emit, read_table, run

COLUMNS = ["time", "in", "ref", "phi1", "phi2", "outa", "outb",
           "az1", "az2", "out1_a", "gate_a", "out1_b", "gate_b"]

# each decision is read this long before its own phase rises, and each
# residual this long before its auto-zero pulse falls
SAMPLE_BEFORE = 1e-9

# the first auto-zeroes after enable start from a far-off state
SKIPPED_ZEROES = 3


def supply_level(table):
    supply = max(table["phi1"].max(), table["phi2"].max())
    if supply < 1.0:
        raise MeasureError("phases never ran")
    return supply


def trip_point(time, difference, decision, phase, level):
    """Signed trip point (V) of one comparator, read at the end of every live window."""
    ends = crossings(time, phase, level, +1)[1:] - SAMPLE_BEFORE
    if len(ends) < 4:
        raise MeasureError("too few live windows")
    offsets = np.interp(ends, time, difference)
    above = np.interp(ends, time, decision) > level
    if above.all() or not above.any():
        raise MeasureError("input ramp does not cross the threshold")

    # bracket the last low-to-high change; the ramp must not cross back
    change = np.flatnonzero(~above[:-1] & above[1:])
    if len(change) == 0 or not above[change[-1] + 1:].all():
        raise MeasureError("decision falls while the input rises")
    last = change[-1]
    return 0.5 * (offsets[last] + offsets[last + 1])


def residual(time, out1, gate, pulse, level):
    """Largest |out1 - gate| (V) at the end of auto-zero, after the first pulses."""
    ends = crossings(time, pulse, level, -1)[SKIPPED_ZEROES:] - SAMPLE_BEFORE
    if len(ends) < 4:
        raise MeasureError("too few auto-zero pulses")
    return np.abs(np.interp(ends, time, out1 - gate)).max()


def measure(path):
    table = read_table(path, COLUMNS)
    time = table["time"]
    level = supply_level(table) / 2
    difference = table["in"] - table["ref"]

    # A is masked while phi1 is high, so its window ends at phi1 rising
    threshold_a = trip_point(time, difference, table["outa"], table["phi1"], level)
    threshold_b = trip_point(time, difference, table["outb"], table["phi2"], level)
    worst = threshold_a if abs(threshold_a) >= abs(threshold_b) else threshold_b

    residual_a = residual(time, table["out1_a"], table["gate_a"], table["az1"], level)
    residual_b = residual(time, table["out1_b"], table["gate_b"], table["az2"], level)
    return {"threshold_a_mv": 1e3 * threshold_a,
            "threshold_b_mv": 1e3 * threshold_b,
            "threshold_error_mv": 1e3 * worst,
            "residual_a_mv": 1e3 * residual_a,
            "residual_b_mv": 1e3 * residual_b}


def main(arguments):
    for name, value in measure(data_file("offset", arguments)).items():
        emit(name, value)


if __name__ == "__main__":
    run(main)
