#!/usr/bin/env python3
# ==============================================================================
# testmode.py  test-mode count against the transistor recovery
# ==============================================================================

import numpy as np

from common import (MeasureError, crossings, data_file, emit, first_crossing, read_table,
                    run)

DIGITAL = ["load_on", "done", "flag", "overflow"] + [f"c{bit}" for bit in range(8)]
COLUMNS = ["time", "vout", "vref_lo", "vref_hi"] + DIGITAL

CLOCK_PERIOD = 100e-9


def main(arguments):
    table = read_table(data_file("testmode", arguments), COLUMNS)
    time, vout = table["time"], table["vout"]

    # logic levels after dac_bridge
    high = max(table[name].max() for name in DIGITAL)
    if high < 0.5:
        raise MeasureError(f"digital outputs never exceed {high:.3g} V")
    threshold = high / 2
    bits = {name: table[name] > threshold for name in DIGITAL}

    # test window
    start = first_crossing(time, table["load_on"], threshold, +1, time[0], time[-1],
                           "rise of load_on")
    first_crossing(time, table["done"], threshold, +1, start, time[-1], "rise of done")
    if not bits["done"][-1]:
        raise MeasureError("done fell again before the end of the run")

    # read-back at the end of the run
    count = sum(int(bits[f"c{bit}"][-1]) << bit for bit in range(8))
    flag = int(bits["flag"][-1])
    overflow = int(bits["overflow"][-1])
    if overflow:
        raise MeasureError(f"overflow is set (count {count}), the output never re-entered")

    # transistor recovery
    falls = crossings(time, table["load_on"], threshold, -1)
    falls = falls[falls > start]
    released = falls[0] if falls.size else time[-1]
    span = (time >= start) & (time <= released)
    minimum_time = time[span][np.argmin(vout[span])]
    reentry = first_crossing(time, vout, table["vref_lo"], +1, minimum_time, released,
                             "upward crossing of vref_lo after the step")
    recovery = reentry - start

    emit("count", count)
    emit("recovery_ns", recovery * 1e9)
    emit("flag", flag)
    emit("overflow", overflow)
    emit("count_error", count - recovery / CLOCK_PERIOD)


if __name__ == "__main__":
    run(main)
