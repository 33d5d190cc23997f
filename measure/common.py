# ==============================================================================
# common.py  waveform reading and measuring helpers
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

STATIC_LOW  = 1.17
STATIC_HIGH = 1.23
VOUT_TARGET = 1.20


class MeasureError(Exception):
    pass


def run(main):
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"{Path(sys.argv[0]).name}: {error}", file=sys.stderr)
        sys.exit(1)


def emit(name, value):
    print(f"{name} = {value:.6g}")


# ------------------------------------------------------------------------------
# Table input
# ------------------------------------------------------------------------------

def data_file(bench, arguments):
    if len(arguments) > 1:
        raise MeasureError(f"expected at most one argument, got {len(arguments)}")
    if arguments:
        return Path(arguments[0])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no data file given and SIGNOFF_DIR is not set")
    return Path(folder) / f"{bench}.dat"


def column_name(header):
    # wrdata heads node vectors as v(name) and plain vectors as name
    name = header.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_table(path, columns, min_rows=20, scale="time", optional=()):
    """Named columns of a wrdata file; optional columns only where the file has them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    with path.open() as stream:
        lines = [line.split() for line in stream if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = [column_name(name) for name in lines[0]]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing column(s) {', '.join(missing)}")

    rows = lines[1:]
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(row)} fields, "
                               f"header has {len(header)}")
    try:
        values = np.array(rows, dtype=float)
    except ValueError:
        for number, row in enumerate(rows, start=2):
            try:
                [float(field) for field in row]
            except ValueError:
                raise MeasureError(f"{path}: line {number} is not numeric: "
                                   f"{' '.join(row)!r}") from None
    finite = np.isfinite(values).all(axis=1)
    if not finite.all():
        number = int(np.argmin(finite)) + 2
        raise MeasureError(f"{path}: line {number} holds NaN or infinite values")

    present = list(columns) + [name for name in optional if name in header]
    table = {name: values[:, header.index(name)] for name in present}
    if np.any(np.diff(table[scale]) < 0):
        raise MeasureError(f"{path}: {scale} is not monotonic")
    return table


# ------------------------------------------------------------------------------
# Waveform measures
# ------------------------------------------------------------------------------

def crossings(time, values, level, direction):
    """Interpolated times where values cross level (an array or a number)."""
    difference = np.asarray(values) - level
    before, after = difference[:-1], difference[1:]
    if direction > 0:
        index = np.flatnonzero((before < 0) & (after >= 0))
    else:
        index = np.flatnonzero((before > 0) & (after <= 0))
    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_crossing(time, values, level, direction, after, before, what):
    times = crossings(time, values, level, direction)
    times = times[(times >= after) & (times <= before)]
    if times.size == 0:
        raise MeasureError(f"no {what} between {after * 1e6:.4g} and {before * 1e6:.4g} us")
    return times[0]


def window(time, values, start, stop):
    """Samples in [start, stop] with interpolated end points."""
    tolerance = 1e-12
    if start < time[0] - tolerance or stop > time[-1] + tolerance or stop <= start:
        raise MeasureError(f"window {start * 1e6:.4g} to {stop * 1e6:.4g} us "
                           f"is outside the data")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    return times, samples


def time_mean(time, values, start, stop):
    times, samples = window(time, values, start, stop)
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(times))
    return area / (stop - start)


def peak_to_peak(time, values, start, stop):
    _, samples = window(time, values, start, stop)
    return samples.max() - samples.min()


def level_runs(time, values, min_duration):
    """Flat stretches of a staircase as (first time, last time, level)."""
    scale = np.maximum(np.abs(values[:-1]), np.abs(values[1:]))
    step = np.abs(np.diff(values)) > 1e-4 * scale + 1e-15
    runs = []
    first = 0
    for index in np.append(np.flatnonzero(step), len(values) - 1):
        if time[index] - time[first] >= min_duration:
            runs.append((time[first], time[index], float(np.mean(values[first:index + 1]))))
        first = index + 1
    return runs


def require_band(time, values, start, stop, what):
    _, samples = window(time, values, start, stop)
    if samples.min() < STATIC_LOW or samples.max() > STATIC_HIGH:
        raise MeasureError(f"vout left the static band {STATIC_LOW} to {STATIC_HIGH} V "
                           f"between {start * 1e6:.4g} and {stop * 1e6:.4g} us ({what}), "
                           f"range {samples.min():.4f} to {samples.max():.4f} V")


# ------------------------------------------------------------------------------
# Enable and start-up
# ------------------------------------------------------------------------------

def enable_time(time, en):
    swing = en.max() - en.min()
    if swing < 0.1:
        raise MeasureError("en never rises")
    level = en.min() + swing / 2
    return first_crossing(time, en, level, +1, time[0], time[-1], "rise of en")


def rest_level(time, values, enable, what, span=200e-9):
    """Mean of a tap over the span before enable, before anything draws on it."""
    if enable - span < time[0]:
        raise MeasureError(f"en rises less than {span * 1e9:.0f} ns into the run, "
                           f"so {what} has no rest level")
    return time_mean(time, values, enable - span, enable)


def startup_time(time, vout, vref_lo, vref_hi, enable, stop):
    """First entry into the dead zone after which vout stays in the static band."""
    span = np.flatnonzero((time >= enable) & (time <= stop))
    outside = np.flatnonzero((vout[span] < STATIC_LOW) | (vout[span] > STATIC_HIGH))
    if outside.size and outside[-1] == span.size - 1:
        raise MeasureError("vout is outside the static band at the end of the start-up window")
    first = span[outside[-1] + 1] if outside.size else span[0]

    in_zone = (vout[first:span[-1] + 1] >= vref_lo[first:span[-1] + 1]) & \
              (vout[first:span[-1] + 1] <= vref_hi[first:span[-1] + 1])
    if not in_zone.any():
        raise MeasureError("vout never settles into the dead zone after enable")
    entry = first + int(np.argmax(in_zone))
    if entry == span[0]:
        return time[entry]

    # interpolate on the threshold that was crossed
    previous = entry - 1
    threshold = vref_lo if vout[previous] < vref_lo[previous] else vref_hi
    fraction = (threshold[previous] - vout[previous]) / (vout[entry] - vout[previous])
    return time[previous] + fraction * (time[entry] - time[previous])
