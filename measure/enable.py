#!/usr/bin/env python3
# ==============================================================================
# enable.py  start-up time from one enable phase
# ==============================================================================

from common import data_file, emit, enable_time, read_table, run, startup_time, window

COLUMNS = ["time", "vout", "vref_lo", "vref_hi", "en"]


def main(arguments):
    table = read_table(data_file("enable", arguments), COLUMNS)
    time = table["time"]
    enable = enable_time(time, table["en"])
    startup = startup_time(time, table["vout"], table["vref_lo"], table["vref_hi"],
                           enable, time[-1])
    _, starting = window(time, table["vout"], enable, time[-1])
    emit("startup_us", (startup - enable) * 1e6)
    emit("startup_min_v", starting.min())


if __name__ == "__main__":
    run(main)
