#!/usr/bin/env python3
# ==============================================================================
# bench.py  block fits, model step and transistor step at a corner
# ==============================================================================

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "model"))

from common import (MeasureError, emit, first_crossing, level_runs, read_table,  # noqa: E402
                    require_band, time_mean, window)
import fit  # noqa: E402

DECKS = ROOT / "model" / "decks"
MODEL_SOURCES = [ROOT / "model" / "vashi_tb.sv", ROOT / "model" / "vashi_model.sv"]

# ------------------------------------------------------------------------------
# Stimulus constants
# ------------------------------------------------------------------------------

VOUT_NOMINAL  = 1.2
PASS_DROPS    = [0.3, 0.45, 0.6, 0.8, 1.0]

# pump staircase, currents of the pass device at each held gate level
PUMP_TARGETS  = [0.01e-3, 0.02e-3, 0.03e-3, 0.05e-3, 0.075e-3, 0.1e-3, 0.15e-3, 0.2e-3,
                 0.35e-3, 0.5e-3, 0.75e-3, 1e-3, 1.5e-3, 3e-3, 10e-3]
PUMP_TOP_GAP  = 0.03
PUMP_BOTTOM   = 0.25
PUMP_DOWN_AT  = 0.6e-6
PUMP_UP_AT    = 8.1e-6
PUMP_STOP     = 15.6e-6

# Dwell at each level, by the pass current up to which it applies. The replica
# mirror takes about 400 ns to settle at 30 uA, and longer below.
PUMP_DWELL    = [(0.05e-3, 800e-9), (0.35e-3, 500e-9), (1.0, 120e-9)]

START_WINDOW  = (0.3e-6, 0.4e-6)
IDLE_WINDOW   = (0.52e-6, 0.59e-6)
START_LEVEL   = 1e-3

# comparator input edges (s) of comparator.sp, 0.5 ns into each 1 ns edge
ABOVE_ASSERT  = [1030.5e-9, 1280.5e-9]
ABOVE_RELEASE = [1080.5e-9, 1330.5e-9]
BELOW_ASSERT  = [1130.5e-9, 1380.5e-9]
BELOW_RELEASE = [1180.5e-9, 1430.5e-9]
HIGH_RAMP     = (1500e-9, 1800e-9)
LOW_RAMP      = (1850e-9, 2150e-9)
LOW_RETURNS   = [(2260e-9, 2376e-9), (2663e-9, 2779e-9)]
HIGH_RETURNS  = [(2437e-9, 2553e-9), (2890e-9, 3000e-9)]
QUIET_TAPS    = (20e-9, 90e-9)
PHASES_FROM   = 0.3e-6

# assist edges of assist.sp, each window from its start to the next edge
ASSIST_EDGES  = {"droop": (20e-9, 120e-9), "release": (120e-9, 320e-9)}

# The model's step and release come after its own start-up from enable at
# 0.5 us. The transistor deck starts settled and steps at 1 us, and both are
# measured from their load edges.
ENABLE        = 0.5e-6
STEP          = 6.0e-6
RELEASE       = 6.8e-6
MARGIN_AFTER  = 3e-6
STOP          = 9.82e-6
LOAD_LOW      = 0.5e-3
LOAD_HIGH     = 10e-3
LOAD_MINIMUM  = 50e-6
BASELINE      = 200e-9
SETTLED       = 0.5e-6


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Environment and ngspice
# ------------------------------------------------------------------------------

def setting(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def spice_init(folder):
    # same front-end settings as signoff's own deck runs
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                       "set numdgt=10\nset ngbehavior=hsa\n")


def compose(deck, folder, header, netlist):
    """Deck in the run folder with the corner's models and cells in front."""
    lines = deck.read_text().splitlines()
    composed = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            local = (deck.parent / words[1]).resolve()
            if local.is_file():
                line = f".include {local}"
        composed.append(line)
    target = folder / deck.name
    target.write_text("\n".join(composed) + "\n")
    return target


def run_spice(name, folder, header, netlist, source=None):
    deck = compose(source or DECKS / f"{name}.sp", folder, header, netlist)
    log = folder / f"{deck.stem}.log"
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    faults = [line for line in text.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
              or "timestep too small" in line.lower()
              or "simulation(s) aborted" in line.lower()]
    if result.returncode != 0 or faults:
        detail = faults[0].strip() if faults else f"exit {result.returncode}"
        raise BenchError(f"{deck.name}: ngspice failed ({detail}), see {log}")
    return text


def echoed(text, names, what):
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                value = np.nan
            if not np.isfinite(value):
                raise BenchError(f"{what}: {match.group(1)} is {match.group(2)}")
            values[match.group(1)] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{what}: no {', '.join(missing)} in the log")
    return values


def table(path, columns):
    return read_table(path, ["time"] + columns)


def sweep_table(path, sweep, columns):
    """wrdata table of a DC sweep of a voltage source, its scale named sweep."""
    data = read_table(path, ["v-sweep"] + columns, scale="v-sweep")
    data[sweep] = data.pop("v-sweep")
    return data


# ------------------------------------------------------------------------------
# Block runs and fits
# ------------------------------------------------------------------------------

def pass_fit(folder, spice, vdd, ut):
    spice("pass")
    columns = [f"i{index + 1}" for index in range(len(PASS_DROPS))]
    data = sweep_table(folder / "pass.dat", "vsg", ["vsg_v"] + columns)
    vsg = np.concatenate([data["vsg_v"]] * len(PASS_DROPS))
    vsd = np.concatenate([np.full(data["vsg_v"].size, drop) for drop in PASS_DROPS])
    current = np.concatenate([data[column] for column in columns])
    return fit.fit_pass(vsg, vsd, current, ut)


def coupling_fit(spice):
    names = ["ratio_0p5ma", "ratio_10ma", "cg_0p5ma_pf", "cg_10ma_pf", "cc_pf",
             "vg_0p5ma_v", "vg_10ma_v"]
    values = echoed(spice("coupling", ROOT / "benches" / "coupling.sp"), names, "coupling")
    cc_full, cg_full = fit.coupling(values["ratio_10ma"],
                                    (values["cc_pf"] + values["cg_10ma_pf"]) * 1e-12)
    cc_light, cg_light = fit.coupling(values["ratio_0p5ma"],
                                      values["cg_0p5ma_pf"] * 1e-12
                                      / (1 - values["ratio_0p5ma"]))
    return {"cc": float(cc_full[0]), "cg_full": float(cg_full[0]),
            "cg_light": float(cg_light[0]), "vg_full": values["vg_10ma_v"],
            "vg_light": values["vg_0p5ma_v"]}


def load_fit(folder, spice):
    spice("test_load")
    dc = sweep_table(folder / "test_load_dc.dat", "vout", ["iload"])
    curve = fit.fit_test_load(dc["vout"], dc["iload"])
    edge = table(folder / "test_load_edge.dat", ["ilon", "lon_v"])
    timing = fit.load_edge(edge["time"], edge["ilon"], edge["lon_v"])
    curve["at_nominal"] = float(np.polyval([curve["g3"], curve["g2"], curve["g1"], 0.0],
                                           VOUT_NOMINAL))
    return curve, timing


def pump_levels(folder, vdd, pass_parameters, ut):
    """Held gate staircase and logic for pump.sp, written to pump_levels.inc."""
    drop = vdd - VOUT_NOMINAL
    levels = [vdd - PUMP_TOP_GAP]
    levels += [fit.gate_for_current(target, vdd, drop, pass_parameters, ut)
               for target in PUMP_TARGETS]
    levels.append(PUMP_BOTTOM)
    start_level = fit.gate_for_current(START_LEVEL, vdd, drop, pass_parameters, ut)

    # The staircase climbs in current and dwells longer at light load.
    dwell = [next(length for bound, length in PUMP_DWELL if target <= bound)
             for target in [0.0] + PUMP_TARGETS + [1.0]]
    ends = {}
    points = [(0.0, start_level), (START_WINDOW[1] + 10e-9, start_level)]
    for origin in (PUMP_DOWN_AT, PUMP_UP_AT):
        points.append((points[-1][0] + 1e-9, levels[0]))
        begin = origin
        ends[origin] = []
        for level, length in zip(levels, dwell):
            points += [(begin, level), (begin + length - 1e-9, level)]
            begin += length
            ends[origin].append((begin - length / 3, begin - 2e-9))
    down_end = ends[PUMP_DOWN_AT][-1][1] + 2e-9
    up_end = ends[PUMP_UP_AT][-1][1] + 2e-9
    if up_end > PUMP_STOP - 50e-9 or down_end > PUMP_UP_AT:
        raise BenchError("pump staircase does not fit its run")

    def pwl(pairs):
        return " ".join(f"{time:.4e} {value:.6g}" for time, value in pairs)

    logic_high = "{vdd}"
    dn = [(0, 0), (420e-9, 0), (421e-9, logic_high), (480e-9, logic_high), (481e-9, 0),
          (PUMP_DOWN_AT - 1e-9, 0), (PUMP_DOWN_AT, logic_high),
          (down_end, logic_high), (down_end + 1e-9, 0)]
    up = [(0, 0), (PUMP_UP_AT - 1e-9, 0), (PUMP_UP_AT, logic_high),
          (up_end, logic_high), (up_end + 1e-9, 0)]

    def logic(pairs):
        return " ".join(f"{time:.4e} {value}" for time, value in pairs)

    (folder / "pump_levels.inc").write_text(
        f"vgate vg_src 0 pwl({pwl(points)})\n"
        f"vdn dn_src 0 pwl({logic(dn)})\n"
        f"vup up_src 0 pwl({logic(up)})\n")
    return levels, start_level, ends


def pump_fit(folder, spice, vdd, pass_parameters, ut):
    levels, start_level, ends = pump_levels(folder, vdd, pass_parameters, ut)
    spice("pump")
    data = table(folder / "pump.dat", ["vg", "ivg"])
    time, current = data["time"], data["ivg"]
    drop = vdd - VOUT_NOMINAL

    # each level averaged over the last third of its dwell
    def level_means(origin, sign):
        return np.array([sign * time_mean(time, current, start, end)
                         for start, end in ends[origin]])

    gates = np.array(levels)
    demand = fit.pass_current(vdd - gates, drop, pass_parameters, ut)
    down = fit.fit_pump(demand, gates, level_means(PUMP_DOWN_AT, -1.0))
    up = fit.fit_pump(demand, vdd - gates, level_means(PUMP_UP_AT, +1.0))
    start = -time_mean(time, current, *START_WINDOW)
    start /= 1 - np.exp(-start_level / down["headroom"])
    if start < down["limit"]:
        raise BenchError(f"start-up down current {start * 1e6:.3g} uA is below the "
                         f"limit {down['limit'] * 1e6:.3g} uA, the latch did not hold")

    # leakage into the gate with both switches open, at the light-load level
    leak = time_mean(time, current, *IDLE_WINDOW)
    if abs(leak) > 1e-6:
        raise BenchError(f"idle gate current {leak * 1e9:.4g} nA, a switch is not open")
    return down, up, start, leak


def assist_fit(folder, spice, coupling):
    """Both assist halves from one sweep of vout, the gate held between its
    light-load and full-load levels."""
    hold = 0.5 * (coupling["vg_light"] + coupling["vg_full"])
    (folder / "assist_levels.inc").write_text(f".param vg_hold = {hold:.6g}\n")
    spice("assist")
    data = sweep_table(folder / "assist.dat", "vout", ["iout", "ivg", "droop_tap", "rise_tap"])
    halves = {half: fit.fit_assist(data["vout"], data["iout"], data["ivg"], half)
              for half in fit.HALVES}
    edges = table(folder / "assist_edges.dat", ["vout", "iout", "ivg"])
    timing = fit.fit_assist_timing(edges["time"], edges["vout"], edges["iout"], edges["ivg"],
                                   halves, ASSIST_EDGES)
    for half, found in timing.items():
        halves[half].update(delay=found["delay"], rise=found["rise"], timing_rms=found["rms"])
    taps = {"droop": float(np.mean(data["droop_tap"])), "release": float(np.mean(data["rise_tap"]))}
    return halves, taps


def comparator_fit(folder, spice):
    spice("comparator")
    columns = ["in", "vref_hi", "vref_lo", "clk", "phi1", "phi2", "az1", "az2",
               "above", "below"]
    data = table(folder / "comparator.dat", columns)
    time = data["time"]
    level = data["clk"].max() / 2
    phases = fit.phase_timing(time, data["clk"], data["phi1"], data["phi2"], data["az1"],
                              data["az2"], PHASES_FROM)
    delays = {
        "hi_assert":  fit.decision_delays(time, data["above"], ABOVE_ASSERT, +1, level),
        "hi_release": fit.decision_delays(time, data["above"], ABOVE_RELEASE, -1, level),
        "lo_assert":  fit.decision_delays(time, data["below"], BELOW_ASSERT, +1, level),
        "lo_release": fit.decision_delays(time, data["below"], BELOW_RELEASE, -1, level),
    }
    # trip points as offsets from their taps, moved onto the unloaded taps
    above_tap = data["in"] - data["vref_hi"]
    below_tap = data["in"] - data["vref_lo"]
    offsets = (fit.threshold(time, above_tap, data["above"], *HIGH_RAMP,
                             delays["hi_assert"], level),
               fit.threshold(time, below_tap, data["below"], *LOW_RAMP,
                             delays["lo_assert"], level))
    taps = (time_mean(time, data["vref_hi"], *QUIET_TAPS),
            time_mean(time, data["vref_lo"], *QUIET_TAPS))
    high, low = taps[0] + offsets[0], taps[1] + offsets[1]
    if not low < high:
        raise BenchError(f"thresholds out of order, low {low:.4f} V, high {high:.4f} V")

    delays["lo_return"] = np.mean([fit.return_delay(time, below_tap, data["below"], offsets[1],
                                                     start, stop, level)
                                   for start, stop in LOW_RETURNS])
    delays["hi_return"] = np.mean([fit.return_delay(time, above_tap, data["above"], offsets[0],
                                                     start, stop, level)
                                   for start, stop in HIGH_RETURNS])
    return phases, delays, {"high": high, "low": low,
                            "offset_high": offsets[0], "offset_low": offsets[1],
                            "tap_high": taps[0], "tap_low": taps[1]}


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def parameter_lines(corner, values):
    width = max(len(name) for name in values)
    lines = ["// " + "=" * 77,
             "// vashi_params.svh  VASHI model parameters fitted at one corner",
             "// " + "=" * 77,
             f"// Generated by model/bench.py from block runs at {corner}.",
             "// Regenerate the committed tt copy with `make model-params`.",
             ""]
    for name, value in values.items():
        lines.append(f"localparam real {name:<{width}} = {value:.6g};")
    return "\n".join(lines) + "\n"


def parameters(ut, pass_parameters, coupling, delays, phases, levels, down, up, start,
               leak, load, load_timing, assist):
    values = {
        "UT":                ut,
        "PASS_IS":           pass_parameters["is"],
        "PASS_VT":           pass_parameters["vt"],
        "PASS_N":            pass_parameters["n"],
        "PASS_LAMBDA":       pass_parameters["lambda"],
        "PASS_LIMIT":        pass_parameters["limit"],
        "CC":                coupling["cc"],
        "CG_LIGHT":          coupling["cg_light"],
        "CG_FULL":           coupling["cg_full"],
        "VG_LIGHT":          coupling["vg_light"],
        "VG_FULL":           coupling["vg_full"],
        # wire loads of the top level
        "C_VG_WIRE":         0.5e-12,
        "C_VOUT_WIRE":       2e-12,
        "VREF_HI":           levels["high"],
        "VREF_LO":           levels["low"],
        "TAP_HI":            levels["tap_high"],
        "TAP_LO":            levels["tap_low"],
        # release on a slow return into the dead zone, as after a step
        "HI_ASSERT_NS":      delays["hi_assert"] * 1e9,
        "HI_RELEASE_NS":     delays["hi_return"] * 1e9,
        "LO_ASSERT_NS":      delays["lo_assert"] * 1e9,
        "LO_RELEASE_NS":     delays["lo_return"] * 1e9,
        "PHASE_GAP_NS":      phases["gap"] * 1e9,
        "DN_RATIO":          down["ratio"],
        "DN_LIMIT":          down["limit"],
        "DN_FLOOR":          down["floor"],
        "DN_KNEE":           down["knee"],
        "DN_SLOPE":          down["slope"],
        "DN_HEADROOM":       down["headroom"],
        "UP_RATIO":          up["ratio"],
        "UP_LIMIT":          up["limit"],
        "UP_FLOOR":          up["floor"],
        "UP_KNEE":           up["knee"],
        "UP_SLOPE":          up["slope"],
        "UP_HEADROOM":       up["headroom"],
        "START_DOWN":        start,
        "GATE_LEAK":         leak,
        # start clamp as drawn, which only shapes the first microsecond
        "CLAMP_DETECT":      0.5,
        "CLAMP_LIMIT":       150e-6,
        "CLAMP_CONDUCTANCE": 5e-3,
        "LOAD_G1":           load["g1"],
        "LOAD_G2":           load["g2"],
        "LOAD_G3":           load["g3"],
        "LOAD_DELAY_NS":     load_timing["delay"] * 1e9,
        "LOAD_EDGE_NS":      load_timing["edge"] * 1e9,
    }
    for half, fitted in assist.items():
        for name in ("threshold", "width", "out_gain", "out_limit", "out_knee",
                     "vg_gain", "vg_limit", "vg_knee"):
            values[f"{half}_{name}".upper()] = fitted[name]
        values[f"{half}_delay_ns".upper()] = fitted["delay"] * 1e9
        values[f"{half}_rise_ns".upper()] = fitted["rise"] * 1e9
    return values


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def run_model(folder, vdd, params_folder, output):
    binary = folder / "vashi_model.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(params_folder), "-o", str(binary)]
                              + [str(source) for source in MODEL_SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not binary.is_file():
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    arguments = [f"+out={output}", f"+stop_ns={STOP * 1e9:.6g}", f"+step_ns={STEP * 1e9:.6g}",
                 f"+release_ns={RELEASE * 1e9:.6g}", f"+enable_ns={ENABLE * 1e9:.6g}",
                 f"+load_low={LOAD_LOW:.6g}", f"+load_high={LOAD_HIGH:.6g}",
                 f"+load_release={LOAD_MINIMUM:.6g}", f"+vin_start={vdd:.6g}",
                 f"+vin_stop={vdd:.6g}"]
    ran = subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=folder,
                         capture_output=True, text=True)
    if ran.returncode != 0 or "error" in ran.stdout.lower() or not Path(output).is_file():
        raise BenchError(f"vvp failed: {ran.stdout.strip()} {ran.stderr.strip()}")


def load_edges(time, iload, what):
    """Starts of the load step and of its release, from the iload staircase."""
    runs = level_runs(time, iload, min_duration=50e-9)
    if len(runs) < 3 or not runs[0][2] < runs[1][2] or not runs[2][2] < runs[1][2]:
        raise MeasureError(f"{what}: no load step and release in iload")
    return runs[0][1], runs[1][1]


def step_figures(path, what):
    """Undershoot (V) and recovery (s) of the step, the way measure/step.py
    takes them, and the margin (V) below vref_hi 3 us after the release, as
    the release_minimum_load row defines it."""
    data = read_table(path, ["time", "vout", "vref_lo", "vref_hi", "iload"])
    time, vout, vref_lo = data["time"], data["vout"], data["vref_lo"]
    step, release = load_edges(time, data["iload"], what)

    # step
    require_band(time, vout, step - SETTLED, step, f"{what}, before the step")
    before = time_mean(time, vout, step - BASELINE, step)
    times, droop = window(time, vout, step, release)
    minimum = int(np.argmin(droop))
    reentry = first_crossing(time, vout, vref_lo, +1, times[minimum], release,
                             f"{what}: upward crossing of vref_lo after the step")

    # release, which follows the step's recovery closely
    require_band(time, vout, release - BASELINE, release, f"{what}, before the release")
    if time[-1] < release + MARGIN_AFTER:
        raise MeasureError(f"{what}: the run ends {(time[-1] - release) * 1e6:.3g} us "
                           f"after the release")
    margin = np.interp(release + MARGIN_AFTER, time, data["vref_hi"] - vout)
    return {"undershoot": before - droop[minimum], "recovery": reentry - step,
            "margin": float(margin)}


def measured(path, what):
    """step_figures, or None with the reason on stderr, so that a circuit
    that never settles still leaves the fitted figures of this bench."""
    try:
        return step_figures(path, what)
    except MeasureError as error:
        print(f"bench.py: {error}; the figures of the {what} are not printed",
              file=sys.stderr)
        return None


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    corner = setting("SIGNOFF_CORNER")
    vdd = float(setting("SIGNOFF_VDD"))
    ut = fit.thermal_voltage(float(setting("SIGNOFF_TEMP")))
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)

    def spice(name, source=None):
        return run_spice(name, folder, header, netlist, source)

    # blocks
    pass_parameters = pass_fit(folder, spice, vdd, ut)
    coupling = coupling_fit(spice)
    load, load_timing = load_fit(folder, spice)
    phases, delays, levels = comparator_fit(folder, spice)
    down, up, start, leak = pump_fit(folder, spice, vdd, pass_parameters, ut)
    assist, assist_taps = assist_fit(folder, spice, coupling)

    values = parameters(ut, pass_parameters, coupling, delays, phases, levels, down, up,
                        start, leak, load, load_timing, assist)
    (folder / "vashi_params.svh").write_text(parameter_lines(corner, values))

    # fitted figures
    eta = coupling["cc"] / (coupling["cc"] + coupling["cg_full"])
    emit("cc_pf", coupling["cc"] * 1e12)
    emit("cg_pf", coupling["cg_full"] * 1e12)
    emit("eta", eta)
    emit("pass_vt_v", pass_parameters["vt"])
    emit("pass_n", pass_parameters["n"])
    emit("pass_fit_rms", pass_parameters["rms"])
    emit("pass_limit_ma", pass_parameters["limit"] * 1e3)
    # pump limits at the full-load gate, ratios at the light-load gate
    heads = {"full": (coupling["vg_full"], vdd - coupling["vg_full"]),
             "light": (coupling["vg_light"], vdd - coupling["vg_light"])}
    emit("down_limit_ua", fit.pump_current(1.0, heads["full"][0], down)[()] * 1e6)
    emit("up_limit_ua", fit.pump_current(1.0, heads["full"][1], up)[()] * 1e6)
    emit("down_ratio", down["ratio"] * (1 + down["slope"] * heads["light"][0]))
    emit("up_ratio", up["ratio"] * (1 + up["slope"] * heads["light"][1]))
    emit("down_floor_ua", down["floor"] * 1e6)
    emit("up_floor_ua", up["floor"] * 1e6)
    emit("down_fit_rms", down["rms"])
    emit("up_fit_rms", up["rms"])
    emit("start_down_ua", start * 1e6)
    emit("gate_leak_na", leak * 1e9)
    emit("vref_hi_v", levels["high"])
    emit("vref_lo_v", levels["low"])
    emit("offset_hi_mv", levels["offset_high"] * 1e3)
    emit("offset_lo_mv", levels["offset_low"] * 1e3)
    emit("hi_assert_ns", delays["hi_assert"] * 1e9)
    emit("hi_release_ns", delays["hi_release"] * 1e9)
    emit("lo_assert_ns", delays["lo_assert"] * 1e9)
    emit("lo_release_ns", delays["lo_release"] * 1e9)
    emit("hi_return_ns", delays["hi_return"] * 1e9)
    emit("lo_return_ns", delays["lo_return"] * 1e9)
    emit("phase_gap_ns", phases["gap"] * 1e9)
    emit("az_width_ns", phases["az_width"] * 1e9)
    for half, fitted in assist.items():
        emit(f"{half}_threshold_v", fitted["threshold"])
        emit(f"{half}_tap_v", assist_taps[half])
        emit(f"{half}_out_limit_ma", fitted["out_limit"] * 1e3)
        emit(f"{half}_vg_limit_ma", fitted["vg_limit"] * 1e3)
        emit(f"{half}_out_gain_ms", fitted["out_gain"] * 1e3)
        emit(f"{half}_vg_gain_ms", fitted["vg_gain"] * 1e3)
        emit(f"{half}_fit_rms", fitted["rms"])
        emit(f"{half}_delay_ns", fitted["delay"] * 1e9)
        emit(f"{half}_rise_ns", fitted["rise"] * 1e9)
        emit(f"{half}_timing_rms", fitted["timing_rms"])
    emit("test_load_ma", load["at_nominal"] * 1e3)
    emit("test_load_edge_ns", load_timing["rise_10_90"] * 1e9)

    # model run, then the transistor run, each a step and its release
    run_model(folder, vdd, folder, folder / "model_step.dat")
    model = measured(folder / "model_step.dat", "model")
    rest = fit.gate_for_current(LOAD_LOW, vdd, vdd - VOUT_NOMINAL, pass_parameters, ut)
    (folder / "step_start.inc").write_text(f".ic v(vout)={VOUT_NOMINAL} v(xdut.vg)={rest:.6g}\n")
    spice("step")
    transistors = measured(folder / "step.dat", "transistor step")

    if model and transistors:
        emit("undershoot_error_mv", (model["undershoot"] - transistors["undershoot"]) * 1e3)
        emit("recovery_error_ns", (model["recovery"] - transistors["recovery"]) * 1e9)
        emit("release_margin_error_mv", (model["margin"] - transistors["margin"]) * 1e3)
    for name, figures in (("model", model), ("transistor", transistors)):
        if figures:
            emit(f"{name}_undershoot_mv", figures["undershoot"] * 1e3)
            emit(f"{name}_recovery_ns", figures["recovery"] * 1e9)
            emit(f"{name}_release_margin_mv", figures["margin"] * 1e3)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench.py: {usage.ru_utime + usage.ru_stime:.0f} s of CPU in simulations",
          file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, fit.FitError) as error:
        print(f"bench.py: {error}", file=sys.stderr)
        sys.exit(1)
