#!/usr/bin/env python3
# ==============================================================================
# offset.py  comparator trip points from the offset bench
# ==============================================================================

import os
import sys

import numpy as np

# sample each decision this long before its own phase rises
SAMPLE_BEFORE = 1e-9


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: garbled waveform table")
    return {name: data[:, index] for index, name in enumerate(names)}


def rising_edges(time, signal, level):
    high = signal > level
    index = np.nonzero(~high[:-1] & high[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def trip_point(time, vin, ref, decision, phase, supply):
    """Signed trip point (V) of one comparator, in minus ref, read at the end of every live window."""
    level = supply / 2
    ends = rising_edges(time, phase, level)[1:] - SAMPLE_BEFORE
    if len(ends) < 4:
        raise ValueError("too few live windows")
    difference = np.interp(ends, time, vin - ref)
    above = np.interp(ends, time, decision) > level
    if above.all() or not above.any():
        raise ValueError("input ramp does not cross the threshold")

    # bracket the last low-to-high change; the ramp must not cross back
    change = np.nonzero(~above[:-1] & above[1:])[0]
    if len(change) == 0:
        raise ValueError("decision falls while the input rises")
    last = change[-1]
    if not above[last + 1:].all():
        raise ValueError("decision falls while the input rises")
    return 0.5 * (difference[last] + difference[last + 1])


def measure(path):
    wave = load(path)
    for name in ("time", "in", "ref", "phi1", "phi2", "outa", "outb"):
        if name not in wave:
            raise ValueError(f"{path}: no column {name}")
    supply = max(wave["phi1"].max(), wave["phi2"].max())
    if supply < 1.0:
        raise ValueError("phases never ran")

    # A is masked while phi1 is high, so its window ends at phi1 rising
    time = wave["time"]
    threshold_a = trip_point(time, wave["in"], wave["ref"], wave["outa"], wave["phi1"], supply)
    threshold_b = trip_point(time, wave["in"], wave["ref"], wave["outb"], wave["phi2"], supply)
    worst = threshold_a if abs(threshold_a) >= abs(threshold_b) else threshold_b
    return 1e3 * threshold_a, 1e3 * threshold_b, 1e3 * worst


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(folder, "offset.dat")
    threshold_a, threshold_b, worst = measure(path)
    print(f"threshold_a_mv = {threshold_a:.3f}")
    print(f"threshold_b_mv = {threshold_b:.3f}")
    print(f"threshold_error_mv = {worst:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"offset: {error}")
