# ==============================================================================
# test_static.py  tests of the static measurement
# ==============================================================================

import numpy as np
import pytest

from conftest import CASES, failed, figures, run_measure, write_table

US = 1e-6

LOADS = [50e-6, 0.1e-3, 0.2e-3, 0.5e-3, 2e-3, 5e-3, 10e-3]
TAGS  = ["50u", "100u", "200u", "500u", "2m", "5m", "10m"]
MEANS = [1.201, 1.203, 1.205, 1.207, 1.209, 1.197, 1.199]
EDGES = [10, 13, 16, 19, 22, 25]


def static_waveform(amplitudes, means=MEANS, dip=0.015):
    """Synthetic staircase with a mean and a ripple of its own at each load."""
    nanoseconds = np.arange(28001)
    time = nanoseconds * 1e-9

    knots, levels = [0], [LOADS[0]]
    for edge, load, previous in zip(EDGES, LOADS[1:], LOADS):
        knots += [edge * US, (edge + 0.01) * US]
        levels += [previous, load]
    knots.append(28 * US)
    levels.append(LOADS[-1])
    iload = np.interp(time, knots, levels)

    index = np.searchsorted(np.array(EDGES) * 1000, nanoseconds, side="left")
    vout = np.array(means)[index] + np.array(amplitudes)[index] * np.sin(2 * np.pi * 10e6 * time)
    for edge in EDGES:
        after = nanoseconds > edge * 1000
        vout[after] -= dip * np.exp(-(nanoseconds[after] - edge * 1000) / 50)
    startup = time < 2 * US
    vout[startup] = 1.2 * np.clip((time[startup] - 0.5 * US) / (1.5 * US), 0, 1)

    vg = 1.7 - 0.1 * index
    return {"time": time, "vout": vout, "vg": vg, "iload": iload}


def measure(tmp_path, waveform):
    return run_measure("static.py", write_table(tmp_path / "static.dat", waveform))


def with_assist(waveform, droop=(), release=()):
    """Assist currents with 30 ns pulses of (time in us, amplitude) for each half."""
    time = waveform["time"]
    for name, pulses in (("i_droop", droop), ("i_release", release)):
        current = np.full_like(time, 0.2e-6)
        for start, amplitude in pulses:
            current[(time >= start * US) & (time < (start + 0.03) * US)] = amplitude
        waveform[name] = current
    return waveform


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("amplitudes, worst", [
    ([5e-3, 1e-3, 1e-3, 1e-3, 1e-3, 1e-3, 2e-3], 10),
    ([2e-3, 1e-3, 1e-3, 1e-3, 1e-3, 1e-3, 5e-3], 10),
    ([1e-3, 1e-3, 1e-3, 4e-3, 1e-3, 1e-3, 1e-3], 8),
])
def test_known_staircase(tmp_path, amplitudes, worst):
    values = figures(measure(tmp_path, static_waveform(amplitudes)))
    assert values["vout_min_v"] == pytest.approx(1.197, abs=1e-4)
    assert values["vout_max_v"] == pytest.approx(1.209, abs=1e-4)
    assert values["ripple_mv"] == pytest.approx(worst, abs=0.05)
    for tag, mean, amplitude in zip(TAGS, MEANS, amplitudes):
        assert values[f"mean_{tag}_v"] == pytest.approx(mean, abs=1e-4)
        assert values[f"ripple_{tag}_mv"] == pytest.approx(2e3 * amplitude, abs=0.05)
    assert values["vg_50u_v"] == pytest.approx(1.7, abs=1e-6)


def test_extremes_in_both_orders(tmp_path):
    means = list(reversed(MEANS))
    values = figures(measure(tmp_path, static_waveform([1e-3] * 7, means=means)))
    assert values["vout_min_v"] == pytest.approx(1.197, abs=1e-4)
    assert values["vout_max_v"] == pytest.approx(1.209, abs=1e-4)
    assert values["mean_50u_v"] == pytest.approx(1.199, abs=1e-4)
    assert values["mean_10m_v"] == pytest.approx(1.201, abs=1e-4)


def test_edge_droop_is_skipped(tmp_path):
    values = figures(measure(tmp_path, static_waveform([1e-3] * 7, dip=0.06)))
    assert values["ripple_mv"] == pytest.approx(2, abs=0.05)


def test_file_from_signoff_dir(tmp_path):
    write_table(tmp_path / "static.dat", static_waveform([1e-3] * 7))
    values = figures(run_measure("static.py", signoff_dir=tmp_path))
    assert values["ripple_mv"] == pytest.approx(2, abs=0.05)


def test_assist_actions(tmp_path):
    # droop twice at 2 mA and once at 10 mA, release once at 50 uA; the pulse
    # at 3 uA stays below the acted level and the one 0.3 us after the 5 mA
    # edge falls before the window
    waveform = with_assist(static_waveform([1e-3] * 7),
                           droop=[(21.3, 1e-3), (21.6, 2e-4), (27.4, 3e-3), (22.3, 1e-3)],
                           release=[(9.6, 50e-6), (18.6, 3e-6)])
    values = figures(measure(tmp_path, waveform))
    expected = {("droop", "2m"): 2, ("droop", "10m"): 1, ("release", "50u"): 1}
    for half in ("droop", "release"):
        for tag in TAGS:
            assert values[f"assist_{half}_{tag}"] == expected.get((half, tag), 0)
    assert values["assist_events"] == 4


def test_assist_action_at_window_start(tmp_path):
    # one action that spans the start of the 500 uA window counts once
    waveform = with_assist(static_waveform([1e-3] * 7))
    time = waveform["time"]
    waveform["i_release"][(time > 17.0 * US) & (time < 18.8 * US)] = 20e-6
    values = figures(measure(tmp_path, waveform))
    assert values["assist_release_500u"] == 1
    assert values["assist_events"] == 1


def test_quiet_assist(tmp_path):
    values = figures(measure(tmp_path, with_assist(static_waveform([1e-3] * 7))))
    assert values["assist_events"] == 0


def test_no_assist_columns(tmp_path):
    result = measure(tmp_path, static_waveform([1e-3] * 7))
    values = figures(result)
    assert "assist_events" not in values
    assert "no assist current column(s) i_droop, i_release" in result.stderr


def test_one_assist_column_missing(tmp_path):
    waveform = with_assist(static_waveform([1e-3] * 7))
    del waveform["i_release"]
    result = measure(tmp_path, waveform)
    assert "assist_events" not in figures(result)
    assert "no assist current column(s) i_release" in result.stderr


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_unsettled_before_window(tmp_path):
    waveform = static_waveform([1e-3] * 7)
    time = waveform["time"]
    waveform["vout"][(time > 20.6 * US) & (time < 20.7 * US)] = 1.15
    result = measure(tmp_path, waveform)
    assert failed(result)
    assert "before the 2mA window" in result.stderr


@pytest.mark.parametrize("dip_at, ripple", [(20.85, 2), (21.15, 6), (21.9, 6)])
def test_window_is_the_last_microsecond(tmp_path, dip_at, ripple):
    # a 5 mV dip in the 2 mA level counts only inside its last 1 us
    waveform = static_waveform([1e-3] * 7)
    time = waveform["time"]
    waveform["vout"][(time > dip_at * US) & (time < (dip_at + 0.02) * US)] = 1.204
    assert figures(measure(tmp_path, waveform))["ripple_2m_mv"] == pytest.approx(ripple, abs=0.05)


def test_single_level(tmp_path):
    waveform = static_waveform([1e-3] * 7)
    waveform["iload"][:] = 1e-3
    assert failed(measure(tmp_path, waveform))


def test_missing_file(tmp_path):
    assert failed(run_measure("static.py", tmp_path / "static.dat"))
    assert failed(run_measure("static.py", signoff_dir=tmp_path))


def test_missing_column(tmp_path):
    waveform = static_waveform([1e-3] * 7)
    del waveform["iload"]
    result = measure(tmp_path, waveform)
    assert failed(result)
    assert "missing column(s) iload" in result.stderr


def test_one_bad_row():
    result = run_measure("static.py", CASES / "static_bad_row.dat")
    assert failed(result)
    assert "line 12 has 3 fields, header has 4" in result.stderr


def test_garbled_rows(tmp_path):
    path = write_table(tmp_path / "static.dat", static_waveform([1e-3] * 7))
    lines = path.read_text().splitlines()
    lines[2000] = "garbled"
    path.write_text("\n".join(lines) + "\n")
    result = run_measure("static.py", path)
    assert failed(result)
    assert "line 2001 has 1 fields" in result.stderr


def test_nan(tmp_path):
    waveform = static_waveform([1e-3] * 7)
    waveform["vg"][20000] = np.nan
    assert failed(measure(tmp_path, waveform))
