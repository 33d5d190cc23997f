#!/usr/bin/env python3
# ==============================================================================
# results_table.py  README results table from a signoff run
# ==============================================================================

import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]
CONFIGS = ["signoff/vashi.limits.toml", "signoff/vashi.toml"]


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
    table = {}
    with open(Path(folder) / "spec" / "values.csv") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].rstrip(",")
            table.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    return table


def statuses(folder, rows):
    """Each row's status as signoff wrote it in spec/table.md, whose rows keep the configuration's order."""
    lines = (Path(folder) / "spec" / "table.md").read_text().splitlines()[2:]
    found = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines if line.strip()]
    if len(found) != len(rows) or any(cells[0] != row["about"] for cells, row in zip(found, rows)):
        sys.exit("results_table: spec/table.md does not list the configuration's rows in order")
    return {row["name"]: cells[-1] for cells, row in zip(found, rows)}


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


def main(folder):
    rows, benches = load()
    measured, judged, listed = values(folder), statuses(folder, rows), pending()
    lines = ["| Row | Limit | tt | ss_cold | ff_hot | Status |", "|---|---|---|---|---|---|"]
    for row in rows:
        corners = row.get("corners", CORNERS)
        built = row["figure"].split(".")[0] in benches
        cells = []
        for corner in CORNERS:
            numbers = measured.get(row["name"], {}).get(corner)
            if corner not in corners:
                cells.append("not specified")
            elif not built:
                cells.append("no bench yet")
            else:
                cells.append(cell(numbers) if numbers else "no figure")
        status = judged[row["name"]]
        if row["name"] in listed:
            status += ", pending"
        lines.append(f"| {row['name']} | {limit(row)} | " + " | ".join(cells) + f" | {status} |")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/vashi")
