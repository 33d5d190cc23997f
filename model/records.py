#!/usr/bin/env python3
# ==============================================================================
# records.py  long ripple, spectrum and supply records on the model
# ==============================================================================

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

from common import STATIC_HIGH, STATIC_LOW, MeasureError, read_table, window  # noqa: E402

SOURCES = [ROOT / "model" / "vashi_tb.sv", ROOT / "model" / "vashi_model.sv"]
COLUMNS = ["time", "vout", "vg", "en", "above", "below"]

# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

RIPPLE_LIMIT = 30e-3
LOADS        = [50e-6, 0.1e-3, 0.2e-3, 0.5e-3, 2e-3, 5e-3, 10e-3]
SETTLE       = 20e-6
RECORD       = 5e-3
SAMPLE       = 10e-9
SWEEP_LOADS  = [50e-6, 10e-3]
SUPPLY_LOW   = 1.62
SUPPLY_HIGH  = 1.98
LINES        = 5
LINE_FLOOR   = 1e-6
MIN_EVENTS   = 2
LOW_LINES    = 3

# Integration step of the records, coarser than the bench's 0.1 ns to keep a
# 5 ms record to minutes. Every run checks it against 0.1 ns on a shorter
# record at CHECK_LOAD.
RECORD_STEP  = 0.5e-9
BENCH_STEP   = 0.1e-9
CHECK_LOAD   = 2e-3
CHECK_RECORD = 1.5e-3
CHECK_SHARE  = 0.02


class RecordError(Exception):
    pass


def simulate(binary, folder, name, load, vin_start, vin_stop, stop, sweep_from):
    output = folder / f"{name}.dat"
    arguments = [f"+out={output}", f"+stop_ns={stop * 1e9:.6g}", "+step_ns=1e12",
                 f"+load_low={load:.6g}", f"+load_high={load:.6g}",
                 f"+vin_start={vin_start:.6g}", f"+vin_stop={vin_stop:.6g}",
                 f"+sweep_from_ns={sweep_from * 1e9:.6g}", f"+record_ns={SETTLE * 1e9:.6g}",
                 f"+sample_ns={SAMPLE * 1e9:.6g}"]
    ran = subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=folder,
                         capture_output=True, text=True)
    if ran.returncode != 0 or not output.is_file():
        raise RecordError(f"{name}: vvp failed: {ran.stdout.strip()} {ran.stderr.strip()}")
    return read_record(output)


def compile_model(parameters, folder, step):
    binary = folder / f"vashi_model_{step * 1e12:.0f}ps.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", f"-Pvashi_tb.STEP_NS={step * 1e9:g}",
                               "-I", str(parameters.resolve().parent), "-o", str(binary),
                               *map(str, SOURCES)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RecordError(f"iverilog failed: {compiled.stderr.strip()}")
    return binary


def read_record(path):
    return read_table(path, COLUMNS, min_rows=1000)


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

def event_times(data, start, stop):
    """Times of the pump events in the window, each a rise of above or below."""
    inside = (data["time"] >= start) & (data["time"] <= stop)
    time = data["time"][inside]
    rises = []
    for name in ("above", "below"):
        level = data[name][inside] > 0.5
        rises.append(time[1:][level[1:] & ~level[:-1]])
    return np.sort(np.concatenate(rises))


def summary(data, start, stop):
    _, vout = window(data["time"], data["vout"], start, stop)
    times = event_times(data, start, stop)
    return {"mean": vout.mean(), "low": vout.min(), "high": vout.max(),
            "ripple": vout.max() - vout.min(), "events": times.size,
            "period": float(np.mean(np.diff(times))) if times.size > 1 else float("nan")}


def step_check(coarse, fine):
    """Relative changes of ripple and event period from the fine to the coarse step."""
    changes = {name: abs(coarse[name] / fine[name] - 1) for name in ("ripple", "period")}
    if not all(np.isfinite(change) for change in changes.values()):
        raise RecordError("the step check record holds fewer than two pump events")
    return changes


def verdict(figures):
    failed = []
    if figures["events"] < MIN_EVENTS:
        failed.append(f"{figures['events']} pump events")
    if figures["ripple"] > RIPPLE_LIMIT:
        failed.append("ripple")
    if figures["low"] < STATIC_LOW or figures["high"] > STATIC_HIGH:
        failed.append("level")
    return "fail (" + ", ".join(failed) + ")" if failed else "pass"


def spectrum(data, start, stop):
    """Largest lines of the output spectrum, as (Hz, mV peak).

    Lines below LOW_LINES / T are dropped, because the Hann window's own
    skirt and the record's slow drift land there.
    """
    time, vout = window(data["time"], data["vout"], start, stop)
    grid = np.arange(start, stop, SAMPLE)
    samples = np.interp(grid, time, vout)
    samples = samples - samples.mean()
    taper = np.hanning(samples.size)
    amplitude = 2 * np.abs(np.fft.rfft(samples * taper)) / taper.sum()
    frequency = np.fft.rfftfreq(samples.size, SAMPLE)
    lowest = LOW_LINES / (stop - start)
    peaks = [index for index in range(1, amplitude.size - 1)
             if amplitude[index] >= amplitude[index - 1] and amplitude[index] > amplitude[index + 1]]
    peaks = [index for index in peaks
             if amplitude[index] >= LINE_FLOOR and frequency[index] >= lowest]
    peaks.sort(key=lambda index: amplitude[index], reverse=True)
    return [(frequency[index], amplitude[index] * 1e3) for index in peaks[:LINES]]


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def load_name(load):
    return f"{load * 1e6:.0f} uA" if load < 1e-4 else f"{load * 1e3:g} mA"


def document(parameters, corner, leak, vdd, static, lines, sweeps, check):
    title = "VASHI model records"
    text = [f".. Generated by model/records.py from {parameters} ({corner}); do not edit.",
            ".. Regenerate with `make model-records`.",
            "",
            "=" * len(title), title, "=" * len(title), "",
            "These records run the real-number model of the gate loop (``model/vashi_model.sv``) in Icarus "
            f"Verilog with the parameters fitted at {corner}, for times that a transistor run cannot reach in "
            f"CI. The model integrates the output and the floating gate with a fixed step of "
            f"{RECORD_STEP * 1e9:g} ns here, against 0.1 ns in the model bench. Each record starts with en at "
            f"0.5 us and is read from {SETTLE * 1e6:g} us on, for {RECORD * 1e3:g} ms, sampled every "
            f"{SAMPLE * 1e9:g} ns. The output must stay within {STATIC_LOW} to {STATIC_HIGH} V with at most "
            f"{RIPPLE_LIMIT * 1e3:g} mV peak to peak, and a record must hold at least {MIN_EVENTS} pump events "
            "(rises of above or below), because a record without them shows only the drift between events.",
            ""]

    text += ["1. Ripple at static loads", "=========================", "",
             f"The supply is held at {vdd:g} V. Between pump events the only slow disturbance in the model is "
             f"the pump's idle leakage into vg ({leak * 1e9:.3g} nA), which walks the output to a threshold, "
             "so the pump events and the ripple follow that drift. The following table gives the output over "
             "each record.",
             ""]
    text += list_table(["Load", "Mean (V)", "Lowest (V)", "Highest (V)", "Ripple (mV)", "Pump events",
                        "Result"],
                       [[load_name(load), f"{f['mean']:.4f}", f"{f['low']:.4f}", f"{f['high']:.4f}",
                         f"{f['ripple'] * 1e3:.2f}", f"{f['events']}", verdict(f)] for load, f in static])

    text += ["2. Output spectrum at 50 uA", "===========================", "",
             f"The 50 uA record is resampled every {SAMPLE * 1e9:g} ns and transformed with a Hann window, which "
             f"gives a resolution of {1 / RECORD:g} Hz. Lines below {LOW_LINES / RECORD:g} Hz are dropped."]
    if lines:
        text += ["The following table gives the largest lines as peak amplitudes.", ""]
        text += list_table(["Frequency (kHz)", "Amplitude (mV)"],
                           [[f"{hz / 1e3:.3f}", f"{mv:.4f}"] for hz, mv in lines])
    else:
        text += [f"No line reaches {LINE_FLOOR * 1e6:g} uV.", ""]

    text += ["3. Supply sweep", "===============", "",
             f"The supply rises linearly from {SUPPLY_LOW} to {SUPPLY_HIGH} V over {RECORD * 1e3:g} ms, "
             "starting after the output has settled at the lower supply. The following table gives the "
             "output over the sweep and its mean in the first and last tenth.", ""]
    text += list_table(["Load", "Lowest (V)", "Highest (V)", "Ripple (mV)", "Start (V)", "End (V)",
                        "Pump events", "Result"],
                       [[load_name(load), f"{f['low']:.4f}", f"{f['high']:.4f}",
                         f"{f['ripple'] * 1e3:.2f}", f"{start:.4f}", f"{end:.4f}", f"{f['events']}",
                         verdict(f)]
                        for load, f, start, end in sweeps])

    fine, coarse, changes = check
    text += ["4. Integration step", "===================", "",
             f"The {load_name(CHECK_LOAD)} record is run for {CHECK_RECORD * 1e3:g} ms with the model bench's "
             f"step of {BENCH_STEP * 1e9:g} ns and with the records' step of {RECORD_STEP * 1e9:g} ns. The ripple "
             f"and the mean period between pump events must agree within {CHECK_SHARE:.0%}. The following table "
             "gives both runs.", ""]
    text += list_table(["Step (ns)", "Mean (V)", "Ripple (mV)", "Pump events", "Period (ms)"],
                       [[f"{step * 1e9:g}", f"{f['mean']:.5f}", f"{f['ripple'] * 1e3:.3f}", f"{f['events']}",
                         f"{f['period'] * 1e3:.4f}"]
                        for step, f in ((BENCH_STEP, fine), (RECORD_STEP, coarse))])
    text += [f"The ripple changes by {changes['ripple']:.2%} and the period by {changes['period']:.2%}."]
    return "\n".join(text).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", default="model/params/tt/vashi_params.svh")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--work", default="build/model-records")
    parser.add_argument("--out", default="doc/model-records.rst")
    parser.add_argument("--jobs", type=int, default=2, help="records run at once")
    options = parser.parse_args()

    parameters = Path(options.params)
    if not parameters.is_file():
        raise RecordError(f"{parameters}: no such file")
    text = parameters.read_text()
    match = re.search(r"from block runs at (\w+)", text)
    if not match:
        raise RecordError(f"{parameters}: no corner in its header")
    corner = match.group(1)
    match = re.search(r"GATE_LEAK\s*=\s*(\S+);", text)
    if not match:
        raise RecordError(f"{parameters}: no GATE_LEAK")
    leak = float(match.group(1))

    folder = Path(options.work).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binaries = {step: compile_model(parameters, folder, step) for step in (RECORD_STEP, BENCH_STEP)}
    stop = SETTLE + RECORD

    # Each record is summed up as soon as it is read, so that at most a few of
    # the 5 ms tables are held at once.
    def static_record(load):
        data = simulate(binaries[RECORD_STEP], folder, f"static_{load * 1e6:.0f}ua", load,
                        options.vdd, options.vdd, stop, 0.0)
        return summary(data, SETTLE, stop), spectrum(data, SETTLE, stop) if load == LOADS[0] else None

    def sweep_record(load):
        data = simulate(binaries[RECORD_STEP], folder, f"sweep_{load * 1e6:.0f}ua", load, SUPPLY_LOW,
                        SUPPLY_HIGH, stop, SETTLE)
        tenth = RECORD / 10
        return (summary(data, SETTLE, stop), summary(data, SETTLE, SETTLE + tenth)["mean"],
                summary(data, stop - tenth, stop)["mean"])

    def check_record(step):
        data = simulate(binaries[step], folder, f"check_{step * 1e12:.0f}ps", CHECK_LOAD, options.vdd,
                        options.vdd, SETTLE + CHECK_RECORD, 0.0)
        return summary(data, SETTLE, SETTLE + CHECK_RECORD)

    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        fine = pool.submit(check_record, BENCH_STEP)
        statics = [pool.submit(static_record, load) for load in LOADS]
        sweeps = [pool.submit(sweep_record, load) for load in SWEEP_LOADS]
        coarse = pool.submit(check_record, RECORD_STEP)
        static = [(load, job.result()[0]) for load, job in zip(LOADS, statics)]
        lines = statics[0].result()[1]
        swept = [(load, *job.result()) for load, job in zip(SWEEP_LOADS, sweeps)]
        check = (fine.result(), coarse.result())
    changes = step_check(check[1], check[0])

    shown = parameters.resolve().relative_to(ROOT) if parameters.resolve().is_relative_to(ROOT) \
        else parameters
    Path(options.out).write_text(document(shown, corner, leak, options.vdd, static, lines, swept,
                                          (*check, changes)))

    failures = [load_name(load) for load, figures in static if verdict(figures) != "pass"]
    failures += [f"sweep at {load_name(load)}" for load, figures, _, _ in swept
                 if verdict(figures) != "pass"]
    failures += [f"the step check ({name})" for name, change in changes.items() if change > CHECK_SHARE]
    if failures:
        print(f"records.py: records failed at {', '.join(failures)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (RecordError, MeasureError) as error:
        print(f"records.py: {error}", file=sys.stderr)
        sys.exit(1)
