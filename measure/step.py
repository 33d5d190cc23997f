#!/usr/bin/env python3
# ==============================================================================
# step.py  load step, release and start-up figures
# ==============================================================================

import numpy as np

from common import (STATIC_HIGH, STATIC_LOW, VOUT_TARGET, MeasureError, data_file,
                    emit, first_crossing, level_runs, peak_to_peak, read_table,
                    require_band, run, time_mean, window)

COLUMNS = ["time", "vout", "vg", "vref_lo", "vref_hi", "en", "iload"]

BASELINE     = 200e-9
SETTLED      = 1e-6
SETTLE_START = 1e-6
SETTLE_STOP  = 3e-6


def load_edges(time, iload):
    """Start times of the step and of its release, from the load staircase."""
    runs = level_runs(time, iload, min_duration=50e-9)
    for before, after, release in zip(runs, runs[1:], runs[2:]):
        if after[2] > before[2] and release[2] < after[2]:
            return before[1], after[1]
    raise MeasureError("no load step followed by a release in iload")


def enable_time(time, en):
    swing = en.max() - en.min()
    if swing < 0.1:
        raise MeasureError("en never rises")
    level = en.min() + swing / 2
    return first_crossing(time, en, level, +1, time[0], time[-1], "rise of en")


def startup_time(time, vout, vref_lo, vref_hi, enable, step):
    """First entry into the dead zone after which vout stays in the static band."""
    span = np.flatnonzero((time >= enable) & (time <= step))
    outside = np.flatnonzero((vout[span] < STATIC_LOW) | (vout[span] > STATIC_HIGH))
    if outside.size and outside[-1] == span.size - 1:
        raise MeasureError("vout is outside the static band at the end of the start-up window")
    first = span[outside[-1] + 1] if outside.size else span[0]

    in_zone = (vout[first:span[-1] + 1] >= vref_lo[first:span[-1] + 1]) & \
              (vout[first:span[-1] + 1] <= vref_hi[first:span[-1] + 1])
    if not in_zone.any():
        raise MeasureError("vout never settles into the dead zone before the step")
    entry = first + int(np.argmax(in_zone))
    if entry == span[0]:
        return time[entry]

    # interpolate on the threshold that was crossed
    previous = entry - 1
    threshold = vref_lo if vout[previous] < vref_lo[previous] else vref_hi
    fraction = (threshold[previous] - vout[previous]) / (vout[entry] - vout[previous])
    return time[previous] + fraction * (time[entry] - time[previous])


def main(arguments):
    table = read_table(data_file("step", arguments), COLUMNS)
    time, vout, vg = table["time"], table["vout"], table["vg"]
    vref_lo, vref_hi = table["vref_lo"], table["vref_hi"]

    # events
    enable = enable_time(time, table["en"])
    step, release = load_edges(time, table["iload"])
    if not enable < step - SETTLED:
        raise MeasureError("en rises less than 1 us before the load step")

    # The windows below assume a settled output before each edge.
    require_band(time, vout, step - SETTLED, step, "before the step")
    require_band(time, vout, release - SETTLED, release, "before the release")

    # step
    before_step = time_mean(time, vout, step - BASELINE, step)
    times, droop = window(time, vout, step, release)
    minimum_index = int(np.argmin(droop))
    minimum_time = times[minimum_index]
    undershoot = before_step - droop[minimum_index]
    reentry = first_crossing(time, vout, vref_lo, +1, minimum_time, release,
                             "upward crossing of vref_lo after the step")

    # gate
    dvg = (time_mean(time, vg, step - BASELINE, step)
           - time_mean(time, vg, release - SETTLED, release))
    droop_span = (time >= step) & (time <= minimum_time)
    if np.count_nonzero(droop_span) < 3:
        raise MeasureError("fewer than three samples in the droop")
    eta = np.polyfit(vout[droop_span], vg[droop_span], 1)[0]

    # release
    before_release = time_mean(time, vout, release - BASELINE, release)
    times, rise = window(time, vout, release, time[-1])
    maximum_index = int(np.argmax(rise))
    overshoot = rise[maximum_index] - before_release
    return_time = first_crossing(time, vout, vref_hi, -1, times[maximum_index], time[-1],
                                 "downward crossing of vref_hi after the release")

    # margin from re-entry to release
    _, samples = window(time, vout - vref_hi, reentry, release)
    margin = -samples.max()

    # settled output
    settled = [(step + SETTLE_START, step + SETTLE_STOP),
               (release + SETTLE_START, release + SETTLE_STOP)]
    settled_pp = max(peak_to_peak(time, vout, start, stop) for start, stop in settled)
    error = 0.0
    for start, stop in [(step - SETTLED, step)] + settled:
        _, samples = window(time, vout, start, stop)
        error = max(error, np.abs(samples - VOUT_TARGET).max())

    startup = startup_time(time, vout, vref_lo, vref_hi, enable, step)
    _, starting = window(time, vout, enable, step)

    # taps through the step and release, against their level before enable
    deviation = 0.0
    for tap in (vref_lo, vref_hi):
        rest = time_mean(time, tap, enable - BASELINE, enable)
        _, samples = window(time, tap, step - SETTLED, time[-1])
        deviation = max(deviation, np.abs(samples - rest).max())

    emit("undershoot_mv", undershoot * 1e3)
    emit("recovery_ns", (reentry - step) * 1e9)
    emit("dvg_mv", dvg * 1e3)
    emit("eta", eta)
    emit("startup_us", (startup - enable) * 1e6)
    emit("startup_min_v", starting.min())
    emit("settled_pp_mv", settled_pp * 1e3)
    emit("regulation_error_mv", error * 1e3)
    emit("release_recovery_ns", (return_time - release) * 1e9)
    emit("release_overshoot_mv", overshoot * 1e3)
    emit("reentry_margin_mv", margin * 1e3)
    emit("tap_deviation_mv", deviation * 1e3)


if __name__ == "__main__":
    run(main)
