#!/usr/bin/env python3
# ==============================================================================
# step.py  load step and release at four clock phases
# ==============================================================================

import numpy as np

import assist
from common import (VOUT_TARGET, MeasureError, data_file, emit, enable_time, first_crossing,
                    level_runs, peak_to_peak, read_table, require_band, rest_level, run,
                    startup_time, time_mean, window)

COLUMNS = ["time", "vout", "vg", "vref_lo", "vref_hi", "en", "iload"]

PHASES       = 4
CLOCK_PERIOD = 100e-9
BASELINE     = 200e-9
SETTLED      = 1e-6
SETTLE_START = 1e-6
SETTLE_STOP  = 3e-6
OVERRUN_SPAN = 1e-6


# ------------------------------------------------------------------------------
# Events
# ------------------------------------------------------------------------------

def load_events(time, iload):
    """(step, release) start times of each step and its release, in time order."""
    runs = level_runs(time, iload, min_duration=50e-9)
    edges = [(before[1], after[2] > before[2]) for before, after in zip(runs, runs[1:])]
    if not edges:
        raise MeasureError("no load step in iload")
    if not edges[0][1]:
        raise MeasureError("iload falls before its first step")
    pairs = []
    for index in range(0, len(edges), 2):
        if index + 1 == len(edges) or not edges[index][1] or edges[index + 1][1]:
            raise MeasureError("iload does not alternate between a step and its release")
        pairs.append((edges[index][0], edges[index + 1][0]))
    return pairs


def clock_phase(times, what):
    """Quarter-period phase of each time, counted from the first."""
    offsets = np.mod(np.asarray(times) - times[0], CLOCK_PERIOD) / (CLOCK_PERIOD / PHASES)
    phases = np.rint(offsets).astype(int) % PHASES
    if np.any(np.abs(offsets - np.rint(offsets)) > 0.1):
        raise MeasureError(f"a {what} lies off the quarter-period grid of the clock")
    if len(times) != PHASES or sorted(phases) != list(range(PHASES)):
        raise MeasureError(f"the {what}s fall at phases {sorted(phases.tolist())}, "
                           f"one at each of {PHASES} expected")
    return phases


# ------------------------------------------------------------------------------
# One phase
# ------------------------------------------------------------------------------

def step_figures(table, step, release, following, droop_current=None):
    time, vout, vg = table["time"], table["vout"], table["vg"]

    # Both thresholds of a phase are the taps' rest levels before its step,
    # because the comparators kick the taps while the output is far off.
    zone_low = time_mean(time, table["vref_lo"], step - BASELINE, step)
    zone_high = time_mean(time, table["vref_hi"], step - BASELINE, step)

    # droop and recovery
    before = time_mean(time, vout, step - BASELINE, step)
    times, droop = window(time, vout, step, release)
    lowest = int(np.argmin(droop))
    minimum_time = times[lowest]
    reentry = first_crossing(time, vout, zone_low, +1, minimum_time, release,
                             "upward crossing of VrefL after the step")

    # gate swing and coupling
    swing = (time_mean(time, vg, step - BASELINE, step)
             - time_mean(time, vg, release - SETTLED, release))
    span = (time >= step) & (time <= minimum_time)
    if np.count_nonzero(span) < 3:
        raise MeasureError("fewer than three samples in the droop")
    eta = np.polyfit(vout[span], vg[span], 1)[0]

    # overshoot and return
    level = time_mean(time, vout, release - BASELINE, release)
    times, rise = window(time, vout, release, following)
    highest = int(np.argmax(rise))
    back = first_crossing(time, vout, zone_high, -1, times[highest], following,
                          "downward crossing of VrefH after the release")

    # Overrun toward the far threshold for a span after each return, which
    # leaves out the pump events of the settled loop later on.
    _, samples = window(time, vout, reentry, min(reentry + OVERRUN_SPAN, release))
    step_overrun = zone_high - samples.max()
    _, samples = window(time, vout, back, min(back + OVERRUN_SPAN, following))
    release_overrun = samples.min() - zone_low

    figures = {
        "undershoot": before - droop[lowest],
        "recovery": reentry - step,
        "dvg": swing,
        "eta": eta,
        "release_overshoot": rise[highest] - level,
        "release_recovery": back - release,
        "step_overrun": step_overrun,
        "release_overrun": release_overrun,
        "minimum_time": minimum_time,
    }
    if droop_current is not None:
        figures["droop_charge"] = assist.charge(time, droop_current, step, minimum_time)
        figures["droop_peak"] = assist.peak(time, droop_current, step, release)
    return figures


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------

def main(arguments):
    table = read_table(data_file("step", arguments), COLUMNS, optional=assist.columns())
    time, vout = table["time"], table["vout"]
    vref_lo, vref_hi = table["vref_lo"], table["vref_hi"]

    # events and thresholds
    enable = enable_time(time, table["en"])
    pairs = load_events(time, table["iload"])
    steps = [step for step, _ in pairs]
    releases = [release for _, release in pairs]
    step_phases = clock_phase(steps, "step")
    release_phases = clock_phase(releases, "release")
    if not enable < steps[0] - SETTLED:
        raise MeasureError("en rises less than 1 us before the first load step")
    rest_low = rest_level(time, vref_lo, enable, "vref_lo")
    rest_high = rest_level(time, vref_hi, enable, "vref_hi")

    # each edge starts from a settled output and keeps its settled window
    edges = sorted(steps + releases)
    for edge, following in zip(edges, edges[1:] + [time[-1]]):
        what = "step" if edge in steps else "release"
        require_band(time, vout, edge - SETTLED, edge, f"before the {what} at {edge * 1e6:.4g} us")
        if edge + SETTLE_STOP > following + 1e-12:
            raise MeasureError(f"the settled window after the {what} at {edge * 1e6:.4g} us "
                               f"runs past the next edge or the end of the run")

    # phases
    droop_current = None
    if assist.available(table, "step.py"):
        droop_current = table[assist.CURRENTS["droop"]]
    phases = []
    followers = steps[1:] + [time[-1]]
    for (step, release), following in zip(pairs, followers):
        phases.append(step_figures(table, step, release, following, droop_current))

    # settled output and regulation
    settled = [(edge + SETTLE_START, edge + SETTLE_STOP) for edge in edges]
    settled_pp = max(peak_to_peak(time, vout, start, stop) for start, stop in settled)
    error = 0.0
    for start, stop in [(steps[0] - SETTLED, steps[0])] + settled:
        _, samples = window(time, vout, start, stop)
        error = max(error, np.abs(samples - VOUT_TARGET).max())

    # start-up
    startup = startup_time(time, vout, vref_lo, vref_hi, enable, steps[0])
    _, starting = window(time, vout, enable, steps[0])

    # taps through the steps and releases, against their rest levels
    deviation = 0.0
    for tap, rest in ((vref_lo, rest_low), (vref_hi, rest_high)):
        _, samples = window(time, tap, steps[0] - SETTLED, time[-1])
        deviation = max(deviation, np.abs(samples - rest).max())

    # each phase
    for phase, figures in sorted(zip(step_phases, phases), key=lambda item: item[0]):
        emit(f"undershoot_p{phase}_mv", figures["undershoot"] * 1e3)
        emit(f"recovery_p{phase}_ns", figures["recovery"] * 1e9)
        emit(f"step_overrun_p{phase}_mv", figures["step_overrun"] * 1e3)
    for phase, figures in sorted(zip(release_phases, phases), key=lambda item: item[0]):
        emit(f"release_overshoot_p{phase}_mv", figures["release_overshoot"] * 1e3)
        emit(f"release_recovery_p{phase}_ns", figures["release_recovery"] * 1e9)
        emit(f"release_overrun_p{phase}_mv", figures["release_overrun"] * 1e3)

    # worst over the phases
    def worst(name, pick):
        return pick(figures[name] for figures in phases)

    emit("undershoot_mv", worst("undershoot", max) * 1e3)
    emit("recovery_ns", worst("recovery", max) * 1e9)
    emit("dvg_mv", worst("dvg", max) * 1e3)
    emit("eta", worst("eta", min))
    emit("startup_us", (startup - enable) * 1e6)
    emit("startup_min_v", starting.min())
    emit("settled_pp_mv", settled_pp * 1e3)
    emit("regulation_error_mv", error * 1e3)
    emit("release_recovery_ns", worst("release_recovery", max) * 1e9)
    emit("release_overshoot_mv", worst("release_overshoot", max) * 1e3)
    emit("overrun_margin_mv",
         min(worst("step_overrun", min), worst("release_overrun", min)) * 1e3)
    emit("tap_deviation_mv", deviation * 1e3)

    # droop half of the assist
    if droop_current is not None:
        for phase, figures in sorted(zip(step_phases, phases), key=lambda item: item[0]):
            emit(f"droop_charge_p{phase}_pc", figures["droop_charge"] * 1e12)
        emit("droop_charge_pc", worst("droop_charge", min) * 1e12)
        emit("droop_peak_ma", worst("droop_peak", max) * 1e3)


if __name__ == "__main__":
    run(main)
