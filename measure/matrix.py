#!/usr/bin/env python3
# ==============================================================================
# matrix.py  light-load start-up and the load-edge matrix
# ==============================================================================

import sys

import numpy as np

import assist
from common import (MeasureError, data_file, emit, enable_time, level_runs, read_table,
                    rest_level, run, startup_time, time_mean, window)

COLUMNS = ["time", "vout", "vref_lo", "vref_hi", "en", "iload"]

BASELINE = 200e-9
MARGIN_AT = 3e-6

# The edges that the matrix must hold, as (from, to, edge time). Edge times
# are told apart within a factor of two.
REQUIRED = [(50e-6, 0.5e-3, 10e-9), (0.5e-3, 10e-3, 1e-9), (10e-3, 0.5e-3, 10e-9),
            (0.5e-3, 10e-3, 100e-9), (10e-3, 50e-6, 10e-9), (0.5e-3, 50e-6, 10e-9)]
RELEASE = (10e-3, 50e-6)


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def load_tag(current):
    if current < 1e-3:
        return f"{current * 1e6:.0f}u"
    return f"{current * 1e3:.0f}m"


def same(first, second):
    return abs(first - second) <= 0.05 * max(abs(first), abs(second))


def load_edges(time, iload):
    """Each edge of the load as a dict, with a name unique within the run."""
    runs = level_runs(time, iload, min_duration=50e-9)
    edges = []
    for before, after in zip(runs, runs[1:]):
        edges.append({"start": before[1], "duration": after[0] - before[1],
                      "from": before[2], "to": after[2]})
    if not edges:
        raise MeasureError("no load edge in iload")

    for wanted, duration in [((source, target), edge) for source, target, edge in REQUIRED]:
        if not any(same(edge["from"], wanted[0]) and same(edge["to"], wanted[1])
                   and wanted_time(edge["duration"], duration) for edge in edges):
            raise MeasureError(f"no {load_tag(wanted[0])}A to {load_tag(wanted[1])}A edge "
                               f"of {duration * 1e9:.0f} ns in iload")

    # names from the levels, the edge time where it is not 10 ns, and a count
    # where the same edge comes twice
    for edge in edges:
        name = f"{load_tag(edge['from'])}_{load_tag(edge['to'])}"
        if not wanted_time(edge["duration"], 10e-9):
            name += f"_{edge['duration'] * 1e9:.0f}ns"
        edge["name"] = name
    names = [edge["name"] for edge in edges]
    for name in set(names):
        if names.count(name) > 1:
            for count, edge in enumerate([edge for edge in edges if edge["name"] == name], 1):
                edge["name"] = f"{name}_{count}"
    return edges


def wanted_time(duration, nominal):
    return nominal / 2 <= duration <= nominal * 2


# ------------------------------------------------------------------------------
# Dead-zone measures
# ------------------------------------------------------------------------------

def zone_crossings(vout, zone_low, zone_high):
    """Passages from above the zone to below it or back, time inside ignored."""
    state = np.where(vout > zone_high, 1, np.where(vout < zone_low, -1, 0))
    outside = state[state != 0]
    return int(np.count_nonzero(outside[1:] != outside[:-1]))


def edge_figures(time, vout, edge, stop, zone_low, zone_high):
    start = edge["start"]
    rising = edge["to"] > edge["from"]
    level = time_mean(time, vout, start - BASELINE, start)

    times, samples = window(time, vout, start, stop)
    extreme = int(np.argmin(samples) if rising else np.argmax(samples))
    inside = (samples >= zone_low) & (samples <= zone_high)

    # first time back inside the zone after the extreme, which is the edge
    # itself where the extreme stays inside
    back = None
    if inside[extreme]:
        back = 0.0
    else:
        later = np.flatnonzero(inside[extreme:])
        if later.size:
            entry = extreme + later[0]
            threshold = zone_low if rising else zone_high
            fraction = ((threshold - samples[entry - 1])
                        / (samples[entry] - samples[entry - 1]))
            back = times[entry - 1] + fraction * (times[entry] - times[entry - 1]) - start

    return {
        "extreme": samples[extreme],
        "excursion": abs(samples[extreme] - level),
        "back": back,
        "crossings": zone_crossings(samples, zone_low, zone_high),
        "settled": bool(inside[-1]),
    }


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------

def main(arguments):
    table = read_table(data_file("matrix", arguments), COLUMNS, optional=assist.columns())
    time, vout = table["time"], table["vout"]

    enable = enable_time(time, table["en"])
    edges = load_edges(time, table["iload"])
    if not enable < edges[0]["start"]:
        raise MeasureError("en rises after the first load edge")
    zone_low = rest_level(time, table["vref_lo"], enable, "vref_lo")
    zone_high = rest_level(time, table["vref_hi"], enable, "vref_hi")

    # start-up at the first load
    first = edges[0]["start"]
    _, starting = window(time, vout, enable, first)
    unsettled = []
    try:
        startup = startup_time(time, vout, table["vref_lo"], table["vref_hi"], enable, first)
    except MeasureError as error:
        startup = None
        unsettled.append(f"start-up ({error})")
    else:
        if not zone_low <= np.interp(first, time, vout) <= zone_high:
            unsettled.append("start-up (vout outside the dead zone at the first edge)")

    # each edge up to the next
    stops = [edge["start"] for edge in edges[1:]] + [time[-1]]
    results = []
    for edge, stop in zip(edges, stops):
        figures = edge_figures(time, vout, edge, stop, zone_low, zone_high)
        if figures["back"] is None or not figures["settled"]:
            unsettled.append(f"{edge['name']} (vout outside the dead zone at "
                             f"{stop * 1e6:.4g} us)")
        results.append((edge, figures))

    # release to the minimum load
    releases = [(edge, figures, stop) for (edge, figures), stop in zip(results, stops)
                if same(edge["from"], RELEASE[0]) and same(edge["to"], RELEASE[1])]
    release, release_figures, release_stop = releases[0]
    if release["start"] + MARGIN_AT > release_stop:
        raise MeasureError(f"the {release['name']} edge is followed within "
                           f"{MARGIN_AT * 1e6:.0f} us by the next edge or the end of the run")
    margin = zone_high - np.interp(release["start"] + MARGIN_AT, time, vout)

    for what in unsettled:
        print(f"matrix.py: not back in the dead zone before the next edge: {what}",
              file=sys.stderr)

    # figures
    if startup is not None:
        emit("startup_us", (startup - enable) * 1e6)
    emit("startup_max_v", starting.max())
    for edge, figures in results:
        name = edge["name"]
        emit(f"extreme_{name}_v", figures["extreme"])
        emit(f"excursion_{name}_mv", figures["excursion"] * 1e3)
        if figures["back"] is not None:
            emit(f"back_{name}_ns", figures["back"] * 1e9)
        emit(f"crossings_{name}", figures["crossings"])
    emit("crossings", max(figures["crossings"] for _, figures in results))
    emit("unsettled", len(unsettled))
    emit("release_overshoot_mv", release_figures["excursion"] * 1e3)
    emit("release_margin_mv", margin * 1e3)
    emit("release_crossings", release_figures["crossings"])

    # actions of each assist half after each edge
    if assist.available(table, "matrix.py"):
        for half, column in assist.CURRENTS.items():
            for (edge, _), stop in zip(results, stops):
                emit(f"assist_{half}_{edge['name']}",
                     assist.actions(time, table[column], edge["start"], stop))


if __name__ == "__main__":
    run(main)
