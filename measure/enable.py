#!/usr/bin/env python3
# ==============================================================================
# enable.py  start-up time over the swept enable phases
# ==============================================================================

import os
from pathlib import Path

from common import MeasureError, emit, read_table, run
from step import enable_time, startup_time

COLUMNS = ["time", "vout", "vref_lo", "vref_hi", "en"]
RUNS    = 8


def main(arguments):
    if arguments:
        files = [Path(name) for name in arguments]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no data files given and SIGNOFF_DIR is not set")
        files = sorted(Path(folder).glob("enable_*.dat"))
        if len(files) != RUNS:
            raise MeasureError(f"{len(files)} enable runs found in {folder}, {RUNS} expected")

    results = []
    for path in files:
        table = read_table(path, COLUMNS)
        time = table["time"]
        enable = enable_time(time, table["en"])
        startup = startup_time(time, table["vout"], table["vref_lo"], table["vref_hi"],
                               enable, time[-1])
        results.append((enable, startup - enable))

    results.sort()
    for index, (enable, startup) in enumerate(results):
        emit(f"startup_{index}_us", startup * 1e6)
    emit("startup_worst_us", max(startup for _, startup in results) * 1e6)


if __name__ == "__main__":
    run(main)
