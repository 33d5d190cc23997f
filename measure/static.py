#!/usr/bin/env python3
# ==============================================================================
# static.py  mean output and ripple at each static load
# ==============================================================================

import assist
from common import (MeasureError, data_file, emit, level_runs, peak_to_peak,
                    read_table, require_band, run, time_mean)

COLUMNS = ["time", "vout", "vg", "iload"]

# Each window closes at the end of its level, so the staircase in the deck
# sets how long each load has to settle after its edge.
MEASURE = 1.0e-6
SETTLED = 0.5e-6


def load_tag(current):
    if current < 1e-3:
        return f"{current * 1e6:.0f}u"
    return f"{current * 1e3:.0f}m"


def measuring_windows(time, iload):
    """(load, start, stop) for each level of the staircase."""
    runs = level_runs(time, iload, min_duration=MEASURE)
    if len(runs) < 2:
        raise MeasureError(f"iload shows {len(runs)} load level(s) of at least "
                           f"{MEASURE * 1e6:.3g} us")

    windows = []
    for first, last, level in runs:
        if last - first < MEASURE + SETTLED and windows:
            raise MeasureError(f"the {load_tag(level)}A level lasts {(last - first) * 1e6:.3g} us, "
                               f"less than its window and {SETTLED * 1e6:.3g} us of settling")
        windows.append((level, last - MEASURE, last))
    return windows


def main(arguments):
    table = read_table(data_file("static", arguments), COLUMNS, optional=assist.columns())
    time, vout, vg = table["time"], table["vout"], table["vg"]

    windows = measuring_windows(time, table["iload"])
    tags = [load_tag(load) for load, _, _ in windows]
    if len(set(tags)) != len(tags):
        raise MeasureError(f"repeated load levels {tags}")

    # Only the last 0.5 us of the skip is checked, because the droop at a
    # load step leaves the band by design.
    for tag, (_, start, _) in zip(tags, windows):
        require_band(time, vout, start - SETTLED, start, f"before the {tag}A window")

    means = [time_mean(time, vout, start, stop) for _, start, stop in windows]
    ripples = [peak_to_peak(time, vout, start, stop) for _, start, stop in windows]

    emit("vout_min_v", min(means))
    emit("vout_max_v", max(means))
    emit("ripple_mv", max(ripples) * 1e3)
    for tag, mean, ripple in zip(tags, means, ripples):
        emit(f"mean_{tag}_v", mean)
        emit(f"ripple_{tag}_mv", ripple * 1e3)

    lightest = min(range(len(windows)), key=lambda index: windows[index][0])
    _, start, stop = windows[lightest]
    emit(f"vg_{tags[lightest]}_v", time_mean(time, vg, start, stop))

    # assist actions in each window
    if assist.available(table, "static.py"):
        total = 0
        for half, column in assist.CURRENTS.items():
            for tag, (_, start, stop) in zip(tags, windows):
                count = assist.actions(time, table[column], start, stop)
                emit(f"assist_{half}_{tag}", count)
                total += count
        emit("assist_events", total)


if __name__ == "__main__":
    run(main)
