# ==============================================================================
# test_release.py  tests of the release measurement
# ==============================================================================

import numpy as np
import pytest

from conftest import CASES, failed, figures, run_measure, write_table

US = 1e-6


def release_waveform(overshoot=0.3, fall_us=2.0):
    """Release bench output rising by overshoot and back at 1.21 V after fall_us."""
    time = np.linspace(0, 11 * US, 11001)
    iload = np.interp(time, np.array([0, 6, 6.01, 7.5, 7.51, 11]) * US,
                      [0.5e-3, 0.5e-3, 10e-3, 10e-3, 50e-6, 50e-6])
    knots = [(0, 0), (0.5, 0), (3.0, 1.2), (7.5, 1.2), (7.8, 1.2 + overshoot),
             (7.8 + fall_us, 1.21),
             (7.8 + fall_us + 0.5, 1.2), (11, 1.2)]
    vout = np.interp(time, [k[0] * US for k in knots], [k[1] for k in knots])
    return {"time": time, "vout": vout, "vref_lo": np.full_like(time, 1.19),
            "vref_hi": np.full_like(time, 1.21), "iload": iload}


def measure(tmp_path, waveform):
    return run_measure("release.py", write_table(tmp_path / "release.dat", waveform))


def test_known_release(tmp_path):
    values = figures(measure(tmp_path, release_waveform()))
    assert values["overshoot_mv"] == pytest.approx(300, abs=0.1)
    assert values["recovery_ns"] == pytest.approx(2300, abs=2)
    assert values["margin_mv"] == pytest.approx(10, abs=0.1)


def test_slow_release_gives_negative_margin(tmp_path):
    result = measure(tmp_path, release_waveform(fall_us=5.0))
    values = figures(result)
    assert "recovery_ns" not in values
    assert values["margin_mv"] == pytest.approx(-(0.29 * (1 - 2.7 / 5.0)) * 1e3, abs=0.5)
    assert "not printed" in result.stderr


def test_missing_file_fails(tmp_path):
    assert failed(run_measure("release.py", tmp_path / "absent.dat"))


def test_garbled_input_fails():
    assert failed(run_measure("release.py", CASES / "offset_garbled.dat"))


def test_nan_row_is_named():
    result = run_measure("release.py", CASES / "release_bad_row.dat")
    assert failed(result)
    assert "line 151 holds NaN" in result.stderr


def test_release_without_fall_fails(tmp_path):
    waveform = release_waveform()
    waveform["iload"] = np.full_like(waveform["time"], 10e-3)
    assert failed(measure(tmp_path, waveform))
