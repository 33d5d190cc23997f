# ==============================================================================
# test_enable.py  tests of the enable-phase measurement
# ==============================================================================

import numpy as np
import pytest

from conftest import failed, figures, run_measure, write_table

US = 1e-6


def enable_waveform(enable_us, settle_us, overshoot=True):
    """Start-up that enters the dead zone settle_us after en and stays."""
    time = np.linspace(0, 8.5 * US, 8501)
    en = np.interp(time, [0, enable_us * US, (enable_us + 0.001) * US, 8.5 * US],
                   [0, 0, 1.8, 1.8])

    entry = enable_us + settle_us
    knots = [(0, 0), (enable_us, 0), (entry - 0.3, 1.1), (entry, 1.19), (8.5, 1.2)]
    if overshoot:
        # a first pass through the band that leaves it again does not count
        knots = [(0, 0), (enable_us, 0), (entry - 1.0, 1.2), (entry - 0.8, 1.24),
                 (entry - 0.3, 1.1), (entry, 1.19), (8.5, 1.2)]
    vout = np.interp(time, [k[0] * US for k in knots], [k[1] for k in knots])

    return {"time": time, "vout": vout, "vref_lo": np.full_like(time, 1.19),
            "vref_hi": np.full_like(time, 1.21), "en": en}


def measure(tmp_path, waveform):
    return run_measure("enable.py", write_table(tmp_path / "enable.dat", waveform))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("settle", [2.5, 5.0])
def test_known_startup(tmp_path, settle):
    values = figures(measure(tmp_path, enable_waveform(0.5125, settle)))
    assert values["startup_us"] == pytest.approx(settle, abs=2e-3)


def test_startup_dip(tmp_path):
    waveform = enable_waveform(0.5125, 3.0)
    dip = np.interp(waveform["time"], np.array([0, 0.5125, 0.6, 0.7, 8.5]) * US, [0, 0, -0.1, 0, 0])
    waveform["vout"] = waveform["vout"] + dip
    values = figures(measure(tmp_path, waveform))
    assert values["startup_min_v"] == pytest.approx(-0.1 + 1.2 * 0.0875 / 2.0, abs=2e-3)


def test_late_enable(tmp_path):
    values = figures(measure(tmp_path, enable_waveform(0.5875, 4.0, overshoot=False)))
    assert values["startup_us"] == pytest.approx(4.0, abs=2e-3)


def test_run_folder(tmp_path):
    write_table(tmp_path / "enable.dat", enable_waveform(0.5, 3.0))
    values = figures(run_measure("enable.py", signoff_dir=tmp_path))
    assert values["startup_us"] == pytest.approx(3.0, abs=2e-3)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_no_file_fails(tmp_path):
    assert failed(run_measure("enable.py", signoff_dir=tmp_path))


def test_no_folder_fails():
    assert failed(run_measure("enable.py"))


def test_never_settles_fails(tmp_path):
    waveform = enable_waveform(0.5, 3.0)
    waveform["vout"] = np.minimum(waveform["vout"], 1.1)
    result = measure(tmp_path, waveform)
    assert failed(result)
    assert "outside the static band" in result.stderr


def test_run_cut_after_entry_fails(tmp_path):
    # a stop 0.5 us after the entry leaves the start-up unproven
    waveform = enable_waveform(0.1, 3.0, overshoot=False)
    keep = waveform["time"] <= 3.6 * US
    result = measure(tmp_path, {name: values[keep] for name, values in waveform.items()})
    assert failed(result)
    assert "less than the 1000 ns that it must hold" in result.stderr


def test_run_held_after_entry(tmp_path):
    waveform = enable_waveform(0.1, 3.0, overshoot=False)
    keep = waveform["time"] <= 4.3 * US
    values = figures(measure(tmp_path, {name: values[keep] for name, values in waveform.items()}))
    assert values["startup_us"] == pytest.approx(3.0, abs=2e-3)


def test_stuck_near_ground_fails(tmp_path):
    waveform = enable_waveform(0.5, 3.0)
    waveform["vout"] = np.full_like(waveform["time"], 0.003)
    result = measure(tmp_path, waveform)
    assert failed(result)
    assert "Traceback" not in result.stderr


def test_missing_column_fails(tmp_path):
    waveform = enable_waveform(0.5, 3.0)
    del waveform["en"]
    assert failed(measure(tmp_path, waveform))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "enable.dat"
    path.write_text(" time vout vref_lo vref_hi en\n 0 1.2 x 1.21 0\n")
    assert failed(run_measure("enable.py", path))
