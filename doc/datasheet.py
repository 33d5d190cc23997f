#!/usr/bin/env python3
# ==============================================================================
# datasheet.py  datasheet tables, curves and README results
# ==============================================================================

import argparse
import csv
import fnmatch
import json
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

CORNERS = ["tt", "ss_cold", "ff_hot"]
TOP     = "vashi"
SIGNOFF = Path("signoff")
RUNS    = Path("build/signoff")
FOLDER  = Path("doc/datasheet")
README  = Path("README.md")
MARKS   = ("<!-- results: written by doc/datasheet.py, not by hand -->",
           "<!-- end of results -->")
SIZE    = (6.4, 3.6)
DPI     = 100
COLOR   = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}

# command benches, whose netlist no deck names
COMMANDS = {
    "model": "model and extracted core",
    "logic": "RTL and model",
    "flow":  "routed controller",
}

STATUS = {"pass": "met", "fail": "not met", "open": "not met", "pending": "not met"}


class DatasheetError(Exception):
    pass


# ------------------------------------------------------------------------------
# Configurations
# ------------------------------------------------------------------------------

class Config:
    def __init__(self, path):
        self.path = Path(path)
        self.rows, self.benches, self.corners = [], {}, []
        self.cells, self.drawn = set(), set()
        self.kind, self.name = None, None
        for part in self.parts(self.path):
            with open(part, "rb") as handle:
                data = tomllib.load(handle)
            self.name = self.name or data.get("name")
            self.kind = self.kind or data.get("kind")
            self.rows += data.get("spec", [])
            self.benches.update({bench["name"]: bench for bench in data.get("bench", [])})
            self.corners += [corner["name"] for corner in data.get("corner", [])]
            library = data.get("library", {})
            self.cells |= set(library.get("cells", []))
            if "layout" in library:
                self.drawn |= set(library.get("cells", []))
            self.drawn |= {cell["name"] for cell in data.get("cell", []) if "layout" in cell}
        self.name = self.name or self.path.stem

    @staticmethod
    def parts(path):
        with open(path, "rb") as handle:
            include = tomllib.load(handle).get("include", [])
        include = [include] if isinstance(include, str) else include
        return [Path(name) for name in include] + [path]


def configurations(folder=SIGNOFF):
    """Every configuration, the macro's first."""
    paths = sorted(path for path in Path(folder).glob("*.toml") if not path.name.endswith(".limits.toml"))
    found = [Config(path) for path in paths]
    return sorted(found, key=lambda config: config.name != TOP)


def pending(path=SIGNOFF / "pending"):
    with open(path) as handle:
        return [line.split()[0] for line in handle
                if line.strip() and not line.lstrip().startswith("#")]


def listed(config, row, keys):
    return any(fnmatch.fnmatchcase(f"{config.name}:spec:{row}", key) for key in keys)


# ------------------------------------------------------------------------------
# Netlist of each bench
# ------------------------------------------------------------------------------

def deck_cells(path, seen=None):
    """Subcircuits instantiated by a deck and the files it includes."""
    seen = set() if seen is None else seen
    path = Path(path)
    if path in seen or not path.is_file():
        return set()
    seen.add(path)
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells = set()
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() in (".include", ".inc") and len(words) > 1:
            cells |= deck_cells(path.parent / words[1].strip("\"'"), seen)
        elif words[0][0].lower() == "x":
            names = [word for word in words[1:] if "=" not in word]
            if names:
                cells.add(names[-1])
    return cells


def netlist(config, bench):
    """Which netlist a bench simulates: schematic, extracted layout or extracted core."""
    if "deck" not in bench:
        return COMMANDS.get(bench["name"], "command")
    if config.kind != "models":
        return "extracted layout"
    cells = deck_cells(bench["deck"])
    if "vashi_ldo" in cells:
        return "extracted core" if config.drawn else "schematic"
    drawn = cells & config.drawn
    if not drawn:
        return "schematic"
    if cells & (config.cells - config.drawn):
        return "extracted layout and schematic"
    return "extracted layout"


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def values(folder):
    """{row: {corner: [values]}} from a run's spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value"} - set(reader.fieldnames or [])
        if missing:
            raise DatasheetError(f"{path}: no column {', '.join(sorted(missing))}")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                value = float("nan")
            if not np.isfinite(value) or not record["row"] or not record["where"]:
                raise DatasheetError(f"{path}: line {reader.line_num} is not a row, corner and "
                                     f"value: {','.join(str(field) for field in record.values())}")
            corner = record["where"].split()[0].rstrip(",")
            found.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return found


def verdicts(folder):
    """{row: status} from the spec check of a run's report.json, empty without one."""
    path = Path(folder) / "report.json"
    if not path.is_file():
        return {}
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path} holds no spec items ({error})")
    return {item["name"]: item["status"] for item in items}


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "max" in row:
        return f"at most {row['max']}{unit}"
    return f"at least {row['min']}{unit}"


def within(row, numbers):
    numbers = np.asarray(numbers, dtype=float)
    statistic = row.get("statistic")
    if statistic == "3sigma":
        spread = 3 * numbers.std(ddof=1) if numbers.size > 1 else 0.0
        numbers = np.array([numbers.mean() - spread, numbers.mean() + spread])
    elif statistic == "mean":
        numbers = np.array([numbers.mean()])
    elif statistic == "sigma":
        numbers = np.array([numbers.std(ddof=1)])
    elif statistic == "sigma/mean":
        numbers = np.array([numbers.std(ddof=1) / numbers.mean()])
    return bool(np.all(numbers >= row.get("min", -np.inf)) and np.all(numbers <= row.get("max", np.inf)))


def cell(numbers):
    low, high = f"{min(numbers):.4g}", f"{max(numbers):.4g}"
    return low if low == high else f"{low} to {high}"


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def config_rows(config, folder, label, model_folder=None, model_label=None, keys=()):
    """[row, limit, tt, ss_cold, ff_hot, status, netlist and run] for each row of a configuration."""
    measured = values(folder) if Path(folder).is_dir() else {}
    judged = verdicts(folder) if Path(folder).is_dir() else {}
    moved = set()
    if model_folder and Path(model_folder) != Path(folder):
        moved = {name for name, bench in config.benches.items() if "deck" not in bench}
        extra, extra_judged = values(model_folder), verdicts(model_folder)
    prefix = "" if config.name == TOP else f"{config.name} "
    table = []
    for row in config.rows:
        bench = row["figure"].split(".")[0]
        found, status, where = measured.get(row["name"], {}), judged.get(row["name"]), label
        if bench in moved:
            found, status, where = extra.get(row["name"], {}), extra_judged.get(row["name"]), model_label
        corners = row.get("corners", CORNERS)
        cells, numbers = [], []
        for corner in CORNERS:
            if corner not in corners:
                cells.append("--")
            elif found.get(corner):
                cells.append(cell(found[corner]))
                numbers.append(found[corner])
            else:
                cells.append("not run")
        if bench not in config.benches or not numbers:
            verdict = "not run"
        elif status and not row.get("stretch"):
            verdict = STATUS.get(status, status)
        elif not all(within(row, group) for group in numbers):
            verdict = "not met"
        elif len(numbers) < len([corner for corner in CORNERS if corner in corners]):
            verdict = "not run at every corner"
        else:
            verdict = "met"
        if verdict == "not met" and listed(config, row["name"], keys):
            verdict = "not met, pending"
        if row.get("stretch"):
            verdict = f"stretch, {verdict}"
        source = netlist(config, config.benches[bench]) if bench in config.benches else "no bench"
        table.append([prefix + row["name"], limit(row)] + cells + [verdict, f"{source}, {where}"])
    return table


def results(runs, label, model_folder=None, model_label=None):
    """Rows of every configuration: the macro's, then each drawn block's."""
    keys = pending()
    found = []
    for config in configurations():
        folder = Path(runs) / config.name
        model = model_folder if config.name == TOP else None
        found.append((config, config_rows(config, folder, label, model, model_label or label, keys)))
    return found


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

HEADER = ["Row", "Limit"] + CORNERS + ["Status", "Netlist and run"]


def list_table(header, rows, widths, note="Generated by doc/datasheet.py; do not edit.", lead=None):
    lines = [f".. {note}", ""] + ([lead, ""] if lead else [])
    lines += [".. list-table::", "   :header-rows: 1", f"   :widths: {widths}", ""]
    for record in [header] + rows:
        lines.append(f"   * - {record[0]}")
        lines += [f"     - {text}" for text in record[1:]]
    return "\n".join(lines) + "\n"


def characteristics(rows):
    return list_table(HEADER, rows, "18 13 11 11 11 12 24")


def markdown(rows):
    records = [HEADER] + rows
    widths = [max(len(record[index]) for record in records) for index in range(len(HEADER))]

    def line(record):
        return "| " + " | ".join(text.ljust(width) for text, width in zip(record, widths)) + " |"

    rule = "|" + "|".join("-" * (width + 2) for width in widths) + "|"
    return "\n".join([line(HEADER), rule] + [line(record) for record in rows]) + "\n"


def readme(text, rows):
    """README text with its results between the two marks replaced."""
    begin, end = MARKS
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise DatasheetError("README.md does not hold the two results marks once each, in order")
    body = ("This table is written by `doc/datasheet.py` from the same sign-off run folders as the datasheet.\n"
            "It gives every row of the macro and of its drawn blocks with its limit, its figure at each corner\n"
            "and its status, and names the netlist and the run of each figure.\n"
            "\n" + markdown(rows))
    head, rest = text.split(begin)
    tail = rest.split(end)[1]
    return f"{head}{begin}\n{body}{end}{tail}"


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def figures(path):
    """name = value lines of a post, run or command log, in printed order."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def printed(folder, bench, logs=("run.log", "post.log", "command.log")):
    """{corner: {name: value}} printed by one bench at each corner folder of a run."""
    found = {}
    for corner in CORNERS:
        where = Path(folder) / "spec" / bench / corner
        for log in logs:
            if (where / log).is_file():
                found.setdefault(corner, {}).update(figures(where / log))
    return found


def figure_rows(names, found, titles):
    rows = []
    for name in names:
        cells = [f"{found[corner][name]:.4g}" if name in found.get(corner, {}) else "not run"
                 for corner in CORNERS]
        rows.append([titles.get(name, name)] + cells)
    return rows


def in_order(found):
    names = []
    for corner in CORNERS:
        names += [name for name in found.get(corner, {}) if name not in names]
    return names


# titles of printed figures that no row bounds; others keep their printed names
TITLES = {
    "step.dvg_mv":               "Gate swing dVg, 0.5 to 10 mA (mV)",
    "step.eta":                  "Coupling eta in the step",
    "step.release_recovery_ns":  "Release recovery, 10 to 0.5 mA (ns)",
    "step.release_overshoot_mv": "Release overshoot, 10 to 0.5 mA (mV)",
    "static.i_vref_ua":          "Current from vref, static bench (uA)",
}


def unbounded_table(config, folder, label):
    """Figures printed by the macro's deck benches at each corner that no row bounds."""
    bound = {row["figure"] for row in config.rows}
    rows = []
    for name, bench in config.benches.items():
        if "deck" not in bench:
            continue
        found = printed(folder, name)
        found = {corner: {f"{name}.{figure}": value for figure, value in figures.items()}
                 for corner, figures in found.items()}
        rows += [record + [f"{netlist(config, bench)}, {label}"]
                 for record in figure_rows([figure for figure in in_order(found) if figure not in bound],
                                           found, TITLES)]
    return list_table(["Figure"] + CORNERS + ["Netlist and run"], rows, "40 12 12 12 24")


MODEL_TITLES = {
    "model_undershoot_mv":          "Model undershoot, 0.5 to 10 mA (mV)",
    "transistor_undershoot_mv":     "Transistor undershoot, same run (mV)",
    "undershoot_error_mv":          "Model less transistors, undershoot (mV)",
    "model_recovery_ns":            "Model recovery (ns)",
    "transistor_recovery_ns":       "Transistor recovery, same run (ns)",
    "recovery_error_ns":            "Model less transistors, recovery (ns)",
    "model_release_margin_mv":      "Model margin below VrefH 3 us after a release to 50 uA (mV)",
    "transistor_release_margin_mv": "Transistor margin, same run (mV)",
    "release_margin_error_mv":      "Model less transistors, margin (mV)",
    "cc_pf":                        "Cc (pF)",
    "cg_pf":                        "Cg (pF)",
    "eta":                          "eta",
    "pass_n":                       "Pass-curve slope factor n",
    "down_limit_ua":                "Down pump limit (uA)",
    "up_limit_ua":                  "Up pump limit (uA)",
    "start_down_ua":                "Start-up down current (uA)",
    "hi_assert_ns":                 "Upper comparator decision delay (ns)",
    "lo_assert_ns":                 "Lower comparator decision delay (ns)",
    "droop_threshold_v":            "Droop assist threshold (V)",
    "droop_tap_v":                  "VrefD tap (V)",
    "droop_out_limit_ma":           "Droop assist source into vout, limit (mA)",
    "droop_vg_limit_ma":            "Droop assist sink from vg, limit (mA)",
    "droop_out_gain_ms":            "Droop assist source into vout, gain (mS)",
    "droop_vg_gain_ms":             "Droop assist sink from vg, gain (mS)",
    "release_threshold_v":          "Release assist threshold (V)",
    "release_tap_v":                "VrefR tap (V)",
    "release_out_limit_ma":         "Release assist shunt from vout, limit (mA)",
    "release_vg_limit_ma":          "Release assist source into vg, limit (mA)",
    "release_out_gain_ms":          "Release assist shunt from vout, gain (mS)",
    "release_vg_gain_ms":           "Release assist source into vg, gain (mS)",
    "droop_delay_ns":               "Droop assist delay (ns)",
    "droop_rise_ns":                "Droop assist rise time (ns)",
    "release_delay_ns":             "Release assist delay (ns)",
    "release_rise_ns":              "Release assist rise time (ns)",
    "test_load_ma":                 "Test load at 1.2 V (mA)",
    "test_load_edge_ns":            "Test load edge (ns)",
}


MODEL_LEAD = ("The model holds the pass device, the gate coupling, the comparators, the pump, the test load "
              "and both halves of the transient assist, each fitted at the corner of its column. The model "
              "bench printed the following figures.")


def model_table(model_folder, label):
    """Every figure that the model bench printed, the compared ones first."""
    found = printed(model_folder, "model", logs=("command.log",))
    if not found:
        raise DatasheetError(f"{model_folder} holds no model bench run")
    names = in_order(found)
    compared = [name for name in names if name.startswith(("model_", "transistor_")) or name.endswith("_error_mv")
                or name.endswith("_error_ns")]
    names = compared + [name for name in names if name not in compared]
    return list_table([f"Figure, {label}"] + CORNERS, figure_rows(names, found, MODEL_TITLES),
                      "46 18 18 18", lead=MODEL_LEAD)


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

def table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise DatasheetError(f"{path} does not hold the columns {names}")
    return {name: data[:, index] for index, name in enumerate(names)}


def need(path):
    if not Path(path).exists():
        raise DatasheetError(f"{path} is missing")
    return Path(path)


def first_step(time, iload):
    """Times of the first rise of the load above 5 mA and of its next fall."""
    high = iload > 5e-3
    rises = np.flatnonzero(high[1:] & ~high[:-1]) + 1
    falls = np.flatnonzero(~high[1:] & high[:-1]) + 1
    if rises.size == 0 or not np.any(falls > rises[0]):
        raise DatasheetError("no load step and release")
    return time[rises[0]], time[falls[falls > rises[0]][0]]


def pyplot():
    # imported here, so that the tables need no matplotlib
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def save(figure, name):
    FOLDER.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(FOLDER / name, dpi=DPI)
    pyplot().close(figure)


def load_step(run):
    figure, (step_axis, release_axis) = pyplot().subplots(1, 2, figsize=SIZE, sharey=True)
    for corner in CORNERS:
        data = table(need(run / "spec/step" / corner / "step.dat"))
        time, vout = data["time"], data["vout"]
        rise, fall = first_step(time, data["iload"])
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
    figure, axis = pyplot().subplots(figsize=SIZE)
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
    figure, axis = pyplot().subplots(figsize=SIZE)
    loads = {"50u": 0.05, "100u": 0.1, "200u": 0.2, "500u": 0.5, "2m": 2, "5m": 5, "10m": 10}
    for corner in CORNERS:
        found = figures(need(run / "spec/static" / corner / "post.log"))
        missing = [name for name in loads if f"mean_{name}_v" not in found]
        if missing:
            raise DatasheetError(f"static {corner} has no mean at {missing}")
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
    figure, axis = pyplot().subplots(figsize=SIZE)
    for position, corner in enumerate(CORNERS):
        samples = sorted((run / "spec/offset").glob(f"{corner}_sample_*"))
        if not samples:
            raise DatasheetError(f"no offset samples at {corner}")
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
    figure, axis = pyplot().subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = model_run / "spec/model" / corner
        for name, style in (("step.dat", "-"), ("model_step.dat", "--")):
            data = table(need(folder / name))
            edge, _ = first_step(data["time"], data["iload"])
            span = (data["time"] > edge - 0.3e-6) & (data["time"] < edge + 1.2e-6)
            axis.plot((data["time"][span] - edge) * 1e6, data["vout"][span], style,
                      color=COLOR[corner], lw=1,
                      label=f"{corner} {'model' if name == 'model_step.dat' else 'transistors'}")
    axis.axhspan(1.19, 1.21, color="0.9")
    axis.set_xlabel("time from the 0.5 to 10 mA edge (us)")
    axis.set_ylabel("vout (V)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, "model.png")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, nargs="?", default=RUNS,
                        help="folder holding one sign-off run folder for each configuration")
    parser.add_argument("--label", required=True, help="the run that made the figures")
    parser.add_argument("--model", type=Path, help="run folder of the model, logic and flow benches, "
                        "where they come from another run")
    parser.add_argument("--model-label", help="the run that made the model, logic and flow figures")
    parser.add_argument("--tables-only", action="store_true", help="write the row tables and the README only")
    arguments = parser.parse_args()
    top = arguments.runs / TOP
    model = arguments.model or top
    model_label = arguments.model_label or arguments.label

    found = results(arguments.runs, arguments.label, arguments.model, model_label)
    macro = next(rows for config, rows in found if config.name == TOP)
    blocks = [row for config, rows in found if config.name != TOP for row in rows]
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "characteristics.rst").write_text(characteristics(macro))
    (FOLDER / "blocks.rst").write_text(characteristics(blocks))
    README.write_text(readme(README.read_text(), macro + blocks))
    if arguments.tables_only:
        return

    config = next(config for config, _ in found if config.name == TOP)
    (FOLDER / "figures.rst").write_text(unbounded_table(config, top, arguments.label))
    (FOLDER / "model.rst").write_text(model_table(model, model_label))
    load_step(top)
    startup(top)
    static_output(top)
    thresholds(top)
    model_against_transistors(model)


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, OSError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        sys.exit(1)
