#!/usr/bin/env python3
# ==============================================================================
# release.py  release from full load to the minimum load
# ==============================================================================

import sys

import numpy as np

from common import (MeasureError, data_file, emit, first_crossing, level_runs, read_table,
                    require_band, run, time_mean, window)

COLUMNS = ["time", "vout", "vref_lo", "vref_hi", "iload"]

BASELINE = 200e-9
SETTLED  = 0.5e-6
LIMIT    = 3e-6


def release_edge(time, iload):
    """Start of the last fall of the load staircase."""
    runs = level_runs(time, iload, min_duration=50e-9)
    for before, after in zip(runs[-2::-1], runs[:0:-1]):
        if after[2] < before[2]:
            return before[1]
    raise MeasureError("no fall of the load in iload")


def main(arguments):
    table = read_table(data_file("release", arguments), COLUMNS)
    time, vout = table["time"], table["vout"]

    release = release_edge(time, table["iload"])
    require_band(time, vout, release - SETTLED, release, "before the release")

    before = time_mean(time, vout, release - BASELINE, release)
    times, rise = window(time, vout, release, release + LIMIT)
    peak = int(np.argmax(rise))
    margin = np.interp(release + LIMIT, time, table["vref_hi"] - vout)

    emit("overshoot_mv", (rise[peak] - before) * 1e3)
    emit("margin_mv", margin * 1e3)

    # the return time itself only where the run holds it
    try:
        back = first_crossing(time, vout, table["vref_hi"], -1, times[peak], time[-1],
                              "downward crossing of vref_hi after the release")
    except MeasureError as error:
        print(f"release.py: {error}, so recovery_ns is not printed", file=sys.stderr)
        return
    emit("recovery_ns", (back - release) * 1e9)


if __name__ == "__main__":
    run(main)
