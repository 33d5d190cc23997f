#!/usr/bin/env python3
# ==============================================================================
# datasheet.py  datasheet curves and characteristics table
# ==============================================================================

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ["tt", "ss_cold", "ff_hot"]
CONFIGS = ["signoff/vashi.limits.toml", "signoff/vashi.toml"]
FOLDER  = Path("doc/datasheet")
SIZE    = (6.4, 3.6)
DPI     = 100
COLOR   = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}

# which netlist each bench simulates
SOURCE = {
    "static":    "extracted core",
    "step":      "extracted core",
    "release":   "extracted core",
    "quiescent": "extracted core",
    "testmode":  "extracted core",
    "enable":    "extracted core",
    "offset":    "extracted layout",
    "hold":      "extracted layout",
    "coupling":  "schematic",
    "model":     "model and extracted core",
    "logic":     "RTL and model",
    "flow":      "routed controller",
}

# ------------------------------------------------------------------------------
# Configuration and run folders
# ------------------------------------------------------------------------------

def load():
    rows, benches = [], set()
    for config in CONFIGS:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
        rows += data.get("spec", [])
        benches |= {bench["name"] for bench in data.get("bench", [])}
    return rows, benches


def pending():
    with open("signoff/pending") as handle:
        keys = [line.split()[0] for line in handle if line.strip() and not line.lstrip().startswith("#")]
    return {key.split(":")[2] for key in keys if key.startswith("vashi:spec:")}


def values(folder):
    """{row: {corner: [values]}} from the run's spec/values.csv."""
    found = {}
    with open(Path(folder) / "spec" / "values.csv") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].rstrip(",")
            found.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    return found


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "max" in row:
        return f"at most {row['max']}{unit}"
    return f"at least {row['min']}{unit}"


def cell(numbers):
    if len(numbers) == 1:
        return f"{numbers[0]:.4g}"
    return f"{min(numbers):.4g} to {max(numbers):.4g}"


def table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        sys.exit(f"datasheet: {path} does not hold the columns {names}")
    return {name: data[:, index] for index, name in enumerate(names)}


def figures(path):
    """name = value lines of a post or run log."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def need(path):
    if not Path(path).exists():
        sys.exit(f"datasheet: {path} is missing")
    return Path(path)


def save(figure, name):
    FOLDER.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(FOLDER / name, dpi=DPI)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

def load_step(run):
    figure, (step_axis, release_axis) = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for corner in CORNERS:
        data = table(need(run / "spec/step" / corner / "step.dat"))
        time, vout, iload = data["time"], data["vout"], data["iload"]
        rise = time[np.argmax(iload > 5e-3)]
        fall = time[np.flatnonzero(iload > 5e-3)[-1]]
        for axis, edge in ((step_axis, rise), (release_axis, fall)):
            span = (time > edge - 0.3e-6) & (time < edge + 2.5e-6)
            axis.plot((time[span] - edge) * 1e6, vout[span], color=COLOR[corner], label=corner, lw=1)
    step_axis.set_title("0.5 to 10 mA")
    release_axis.set_title("10 to 0.5 mA")
    step_axis.set_ylabel("vout (V)")
    for axis in (step_axis, release_axis):
        axis.set_xlabel("time from the load edge (us)")
        axis.axhspan(1.19, 1.21, color="0.9")
        axis.grid(alpha=0.3)
    step_axis.legend(fontsize=8)
    save(figure, "load_step.png")


def startup(run):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = table(need(run / "spec/step" / corner / "step.dat"))
        span = data["time"] < 6.5e-6
        axis.plot(data["time"][span] * 1e6, data["vout"][span], color=COLOR[corner], label=corner, lw=1)
    axis.axhspan(1.19, 1.21, color="0.9")
    axis.set_xlabel("time (us), en rises at 0.5 us")
    axis.set_ylabel("vout (V)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, "startup.png")


def static_output(run):
    figure, axis = plt.subplots(figsize=SIZE)
    loads = {"50u": 0.05, "100u": 0.1, "200u": 0.2, "500u": 0.5, "2m": 2, "5m": 5, "10m": 10}
    for corner in CORNERS:
        found = figures(need(run / "spec/static" / corner / "post.log"))
        missing = [name for name in loads if f"mean_{name}_v" not in found]
        if missing:
            sys.exit(f"datasheet: static {corner} has no mean at {missing}")
        axis.semilogx(list(loads.values()), [found[f"mean_{name}_v"] for name in loads],
                      "o-", color=COLOR[corner], label=corner, ms=4, lw=1)
    axis.axhspan(1.19, 1.21, color="0.9")
    axis.set_xlabel("load (mA)")
    axis.set_ylabel("mean vout (V)")
    axis.set_ylim(1.17, 1.23)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    save(figure, "static_output.png")


def thresholds(run):
    figure, axis = plt.subplots(figsize=SIZE)
    for position, corner in enumerate(CORNERS):
        samples = sorted((run / "spec/offset").glob(f"{corner}_sample_*"))
        if not samples:
            sys.exit(f"datasheet: no offset samples at {corner}")
        for name, marker, shift in (("threshold_a_mv", "o", -0.12), ("threshold_b_mv", "s", 0.12)):
            numbers = [figures(need(sample / "post.log"))[name] for sample in samples]
            axis.plot(np.full(len(numbers), position + shift), numbers, marker, color=COLOR[corner],
                      ms=3, alpha=0.7, label=f"{corner} {name[10]}")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("threshold error (mV)")
    axis.axhline(0, color="0.5", lw=0.8)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=3)
    save(figure, "thresholds.png")


def model_against_transistors(model_run):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = model_run / "spec/model" / corner
        transistors = table(need(folder / "step.dat"))
        model = table(need(folder / "model_step.dat"))
        for data, style in ((transistors, "-"), (model, "--")):
            edge = data["time"][np.argmax(data["iload"] > 5e-3)]
            span = (data["time"] > edge - 0.3e-6) & (data["time"] < edge + 1.2e-6)
            axis.plot((data["time"][span] - edge) * 1e6, data["vout"][span], style,
                      color=COLOR[corner], lw=1,
                      label=f"{corner} {'model' if data is model else 'transistors'}")
    axis.axhspan(1.19, 1.21, color="0.9")
    axis.set_xlabel("time from the 0.5 to 10 mA edge (us)")
    axis.set_ylabel("vout (V)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, "model.png")


# ------------------------------------------------------------------------------
# Drawn blocks and unbounded figures
# ------------------------------------------------------------------------------

BLOCKS = ["cmp_pair", "phase_gen", "charge_pump"]

# figures that no row bounds: (bench, file, name, title)
UNBOUNDED = [
    ("step",    "post.log", "dvg_mv",               "Gate swing dVg, 0.5 to 10 mA (mV)"),
    ("step",    "post.log", "eta",                  "Coupling eta in the step"),
    ("step",    "post.log", "release_recovery_ns",  "Release recovery, 10 to 0.5 mA (ns)"),
    ("step",    "post.log", "release_overshoot_mv", "Release overshoot, 10 to 0.5 mA (mV)"),
    ("release", "post.log", "overshoot_mv",         "Release overshoot, 10 mA to 50 uA (mV)"),
    ("static",  "run.log",  "i_vref_ua",            "Current from vref, static bench (uA)"),
]


def list_table(header, rows, widths):
    lines = [".. Generated by doc/datasheet.py; do not edit.", "", ".. list-table::",
             "   :header-rows: 1", f"   :widths: {widths}", ""]
    for record in [header] + rows:
        lines.append(f"   * - {record[0]}")
        lines += [f"     - {text}" for text in record[1:]]
    return "\n".join(lines) + "\n"


def block_table(run, label):
    rows = []
    for block in BLOCKS:
        with open(f"signoff/{block}.limits.toml", "rb") as handle:
            specs = tomllib.load(handle)["spec"]
        found = values(run.parent / block)
        for spec in specs:
            cells = []
            for corner in CORNERS:
                numbers = found.get(spec["name"], {}).get(corner)
                if not numbers:
                    sys.exit(f"datasheet: {block} has no {spec['name']} at {corner}")
                cells.append(cell(numbers))
            rows.append([f"{block} {spec['name']}", limit(spec)] + cells + [f"extracted layout, {label}"])
    header = ["Block and row", "Limit"] + CORNERS + ["Source and run"]
    return list_table(header, rows, "22 18 12 12 12 24")


def unbounded_table(run, label):
    rows = []
    for bench, log, name, title in UNBOUNDED:
        cells = []
        for corner in CORNERS:
            found = figures(need(run / "spec" / bench / corner / log))
            if name not in found:
                sys.exit(f"datasheet: {bench} printed no {name} at {corner}")
            cells.append(f"{found[name]:.4g}")
        rows.append([title] + cells + [f"extracted core, {label}"])
    return list_table(["Figure"] + CORNERS + ["Source and run"], rows, "40 12 12 12 24")


# ------------------------------------------------------------------------------
# Model figures
# ------------------------------------------------------------------------------

MODEL_FIGURES = [
    ("model_undershoot_mv",      "Model undershoot, 0.5 to 10 mA (mV)"),
    ("transistor_undershoot_mv", "Transistor undershoot, same run (mV)"),
    ("undershoot_error_mv",      "Model less transistors (mV)"),
    ("model_recovery_ns",        "Model recovery (ns)"),
    ("transistor_recovery_ns",   "Transistor recovery, same run (ns)"),
    ("cc_pf",                    "Cc (pF)"),
    ("cg_pf",                    "Cg (pF)"),
    ("eta",                      "eta"),
    ("pass_n",                   "Pass-curve slope factor n"),
    ("down_limit_ua",            "Down pump limit (uA)"),
    ("up_limit_ua",              "Up pump limit (uA)"),
    ("start_down_ua",            "Start-up down current (uA)"),
    ("hi_assert_ns",             "Upper comparator decision delay (ns)"),
    ("lo_assert_ns",             "Lower comparator decision delay (ns)"),
    ("test_load_ma",             "Test load at 1.2 V (mA)"),
    ("test_load_edge_ns",        "Test load edge (ns)"),
]


def model_table(model_run, label):
    found = {corner: figures(need(model_run / "spec/model" / corner / "command.log")) for corner in CORNERS}
    rows = []
    for name, title in MODEL_FIGURES:
        missing = [corner for corner in CORNERS if name not in found[corner]]
        if missing:
            sys.exit(f"datasheet: the model bench printed no {name} at {missing}")
        rows.append([title] + [f"{found[corner][name]:.4g}" for corner in CORNERS])
    return list_table([f"Figure, {label}"] + CORNERS, rows, "46 18 18 18")


# ------------------------------------------------------------------------------
# Characteristics table
# ------------------------------------------------------------------------------

def characteristics(run, model_run, label, model_label):
    rows, benches = load()
    measured, listed = values(run), pending()
    if model_run:
        for name, corners in values(model_run).items():
            measured.setdefault(name, corners)
    lines = [
        ".. Generated by doc/datasheet.py from the runs named below; do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 20 14 12 12 12 18",
        "",
        "   * - Row",
        "     - Limit",
        "     - tt",
        "     - ss_cold",
        "     - ff_hot",
        "     - Source and run",
    ]
    for row in rows:
        bench = row["figure"].split(".")[0]
        corners = row.get("corners", CORNERS)
        cells = []
        for corner in CORNERS:
            numbers = measured.get(row["name"], {}).get(corner)
            if corner not in corners:
                cells.append("--")
            elif bench not in benches or not numbers:
                cells.append("not run")
            else:
                cells.append(cell(numbers))
        where = model_label if bench in ("model", "logic", "flow") else label
        note = f"{SOURCE.get(bench, 'schematic')}, {where}"
        if row["name"] in listed:
            note += ", unmet"
        if row.get("stretch"):
            note += ", stretch"
        lines += [f"   * - {row['name']}", f"     - {limit(row)}"]
        lines += [f"     - {text}" for text in cells]
        lines.append(f"     - {note}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="sign-off folder of the vashi configuration")
    parser.add_argument("--model", type=Path, help="sign-off folder holding the model, logic and flow benches")
    parser.add_argument("--label", required=True, help="the run that made the figures")
    parser.add_argument("--model-label", help="the run that made the model, logic and flow figures")
    arguments = parser.parse_args()

    load_step(arguments.run)
    startup(arguments.run)
    static_output(arguments.run)
    thresholds(arguments.run)
    if arguments.model:
        model_against_transistors(arguments.model)
        (FOLDER / "model.rst").write_text(model_table(arguments.model, arguments.model_label or arguments.label))
    text = characteristics(arguments.run, arguments.model, arguments.label,
                           arguments.model_label or arguments.label)
    (FOLDER / "characteristics.rst").write_text(text)
    (FOLDER / "blocks.rst").write_text(block_table(arguments.run, arguments.label))
    (FOLDER / "figures.rst").write_text(unbounded_table(arguments.run, arguments.label))


if __name__ == "__main__":
    main()
