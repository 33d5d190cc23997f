# ==============================================================================
# test_enable.py  tests of the enable-phase measurement
# ==============================================================================

import numpy as np
import pytest

from conftest import failed, figures, run_measure, write_table

US = 1e-6
RUNS = 8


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


def write_runs(folder, settles):
    paths = []
    for index, settle in enumerate(settles):
        enable = 0.5 + 0.0125 * index
        paths.append(write_table(folder / f"enable_{enable * 1e3:.1f}n.dat",
                                 enable_waveform(enable, settle)))
    return paths


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_startup(tmp_path):
    settles = [4.0, 4.2, 4.4, 4.6, 4.8, 5.0, 5.2, 5.4]
    write_runs(tmp_path, settles)
    values = figures(run_measure("enable.py", signoff_dir=tmp_path))
    assert values["startup_worst_us"] == pytest.approx(5.4, abs=2e-3)
    for index, settle in enumerate(settles):
        assert values[f"startup_{index}_us"] == pytest.approx(settle, abs=2e-3)


@pytest.mark.parametrize("settles", [[6.0, 2.0, 2.0, 2.0, 2.0, 2.0, 2.0, 3.0],
                                     [3.0, 2.0, 2.0, 2.0, 2.0, 2.0, 2.0, 6.0]])
def test_worst_in_either_order(tmp_path, settles):
    write_runs(tmp_path, settles)
    values = figures(run_measure("enable.py", signoff_dir=tmp_path))
    assert values["startup_worst_us"] == pytest.approx(6.0, abs=2e-3)


def test_files_as_arguments(tmp_path):
    paths = write_runs(tmp_path, [3.0, 2.5])
    values = figures(run_measure("enable.py", *paths))
    assert values["startup_worst_us"] == pytest.approx(3.0, abs=2e-3)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_run_fails(tmp_path):
    write_runs(tmp_path, [3.0] * (RUNS - 1))
    assert failed(run_measure("enable.py", signoff_dir=tmp_path))


def test_no_folder_fails(tmp_path):
    assert failed(run_measure("enable.py"))


def test_never_settles_fails(tmp_path):
    paths = write_runs(tmp_path, [3.0] * RUNS)
    waveform = enable_waveform(0.5, 3.0)
    waveform["vout"] = np.minimum(waveform["vout"], 1.1)
    write_table(paths[0], waveform)
    assert failed(run_measure("enable.py", signoff_dir=tmp_path))


def test_garbled_file_fails(tmp_path):
    paths = write_runs(tmp_path, [3.0] * RUNS)
    paths[3].write_text(" time vout vref_lo vref_hi en\n 0 1.2 x 1.21 0\n")
    assert failed(run_measure("enable.py", signoff_dir=tmp_path))
