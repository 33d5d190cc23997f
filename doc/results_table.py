#!/usr/bin/env python3
# ==============================================================================
# results_table.py  README results table from signoff sim runs
# ==============================================================================

import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]
CONFIGS = ["signoff/vashi.limits.toml", "signoff/vashi.toml"]


def load():
    found, benches = [], set()
    for config in CONFIGS:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
        found += data.get("spec", [])
        benches |= {bench["name"] for bench in data.get("bench", [])}
    return found, benches


def values(folders):
    """{row: {corner: [values]}} from every spec/values.csv below the folders."""
    table = {}
    for folder in folders:
        for path in sorted(set(Path(folder).glob("spec/values.csv")) | set(Path(folder).glob("*/spec/values.csv"))):
            with open(path) as handle:
                for record in csv.DictReader(handle):
                    corner = record["where"].split("_sample")[0].split(" ")[0]
                    table.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    return table


def pending():
    """Rows of this configuration listed in signoff/pending."""
    with open("signoff/pending") as handle:
        keys = [line.split()[0] for line in handle if line.strip() and not line.lstrip().startswith("#")]
    return {key.split(":")[2] for key in keys if key.startswith("vashi:spec:")}


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "max" in row:
        return f"at most {row['max']}{unit}"
    return f"at least {row['min']}{unit}"


def worst(row, numbers):
    if "max" in row and "min" not in row:
        return max(numbers)
    if "min" in row and "max" not in row:
        return min(numbers)
    return max(numbers, key=abs)


def three_sigma(numbers):
    mean = sum(numbers) / len(numbers)
    sigma = (sum((number - mean) ** 2 for number in numbers) / len(numbers)) ** 0.5
    return mean + 3 * sigma if mean >= 0 else mean - 3 * sigma


def within(row, number):
    return ("min" not in row or number >= row["min"]) and ("max" not in row or number <= row["max"])


def main(folders):
    measured = values(folders)
    specs, benches = load()
    open_rows = pending()
    lines = ["| Row | Limit | tt | ss_cold | ff_hot | Status |", "|---|---|---|---|---|---|"]
    for row in specs:
        corners = row.get("corners", CORNERS)
        if row["figure"].split(".")[0] not in benches:
            cells = ["no bench yet" if corner in corners else "not specified" for corner in CORNERS]
            lines.append(f"| {row['name']} | {limit(row)} | " + " | ".join(cells) + " | not built, pending |")
            continue
        cells, missed, seen = [], False, False
        for corner in CORNERS:
            numbers = measured.get(row["name"], {}).get(corner)
            if corner not in corners:
                cells.append("not specified")
            elif not numbers:
                cells.append("no figure")
            else:
                figure = worst(row, numbers) if not row.get("samples") else three_sigma(numbers)
                seen = True
                missed |= not within(row, figure)
                cells.append(f"{figure:.4g}" + ("" if within(row, figure) else " (missed)"))
        if not seen or "no figure" in cells:
            status = "no figure"
        else:
            status = "missed" if missed else "met"
        if row["name"] in open_rows:
            status += ", pending"
        if row.get("stretch"):
            status += ", stretch"
        lines.append(f"| {row['name']} | {limit(row)} | " + " | ".join(cells) + f" | {status} |")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:] or ["build/runs"])
