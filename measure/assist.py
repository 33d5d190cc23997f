# ==============================================================================
# assist.py  transient-assist currents and their measures
# ==============================================================================

import sys

import numpy as np

from common import window

# ------------------------------------------------------------------------------
# Assist vectors
# ------------------------------------------------------------------------------

# Output current of each half as the decks write it, positive while the half
# acts: the droop half's current taken from vg, the release half's current
# taken from vout. Decks without the assist write neither column.
CURRENTS = {"droop": "i_droop", "release": "i_release"}

# A half has acted while its output current exceeds this level, which sits
# well above the 1 uA that an idle half may leak at ff_hot.
ACTED = 5e-6


def columns():
    return list(CURRENTS.values())


def available(table, script):
    """True where the table holds both assist currents; otherwise says so on stderr."""
    missing = [name for name in columns() if name not in table]
    if not missing:
        return True
    print(f"{script}: no assist current column(s) {', '.join(missing)} in the data, "
          f"so no assist figures are printed", file=sys.stderr)
    return False


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

def actions(time, current, start, stop, level=ACTED):
    """Number of separate spells above level within [start, stop]."""
    _, samples = window(time, current, start, stop)
    above = samples > level
    return int(above[0]) + int(np.count_nonzero(above[1:] & ~above[:-1]))


def charge(time, current, start, stop):
    times, samples = window(time, current, start, stop)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(times)))


def peak(time, current, start, stop):
    _, samples = window(time, current, start, stop)
    return float(samples.max())
