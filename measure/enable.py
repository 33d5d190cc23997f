#!/usr/bin/env python3
# ==============================================================================
# enable.py  start-up time from one enable phase
# ==============================================================================

from common import (MeasureError, data_file, emit, enable_time, read_table, run, startup_time,
                    window)

COLUMNS = ["time", "vout", "vref_lo", "vref_hi", "en"]

# The deck stops 1.2 us after the output first reaches 1.185 V, so a start-up
# entry with less than this behind it has not been shown to hold.
HOLD = 1.0e-6


def main(arguments):
    table = read_table(data_file("enable", arguments), COLUMNS)
    time = table["time"]
    enable = enable_time(time, table["en"])
    startup = startup_time(time, table["vout"], table["vref_lo"], table["vref_hi"],
                           enable, time[-1])
    if time[-1] - startup < HOLD:
        raise MeasureError(f"the run ends {(time[-1] - startup) * 1e9:.0f} ns after the "
                           f"start-up entry, less than the {HOLD * 1e9:.0f} ns that it must hold")
    _, starting = window(time, table["vout"], enable, time[-1])
    emit("startup_us", (startup - enable) * 1e6)
    emit("startup_min_v", starting.min())


if __name__ == "__main__":
    run(main)
