# ==============================================================================
# test_step.py  tests of the step measurement
# ==============================================================================

import numpy as np
import pytest

from conftest import failed, figures, run_measure, write_table

US = 1e-6
RIPPLE_FREQUENCY = 10e6


def step_waveform(depth=0.15, overshoot=0.18, eta=0.9, gate_swing=0.15, bump=0.005,
                  ripple=(2e-3, 3e-3, 1e-3)):
    """Synthetic step bench output with known figures."""
    time = np.linspace(0, 16 * US, 16001)

    en = np.interp(time, [0, 0.5 * US, 0.501 * US, 16 * US], [0, 0, 1.8, 1.8])
    iload = np.interp(time, np.array([0, 9, 9.01, 12.5, 12.51, 16]) * US,
                      [0.5e-3, 0.5e-3, 10e-3, 10e-3, 0.5e-3, 0.5e-3])

    # start-up overshoots out of the band once before it settles
    knots = [(0, 0), (0.5, 0), (2.5, 1.2), (3.0, 1.24), (3.5, 1.2),
             (9.0, 1.2), (9.01, 1.2 - depth), (9.51, 1.2), (9.6, 1.2 + bump), (9.7, 1.2),
             (12.5, 1.2), (12.51, 1.2 + overshoot), (13.1, 1.2), (16, 1.2)]
    vout = np.interp(time, [k[0] * US for k in knots], [k[1] for k in knots])
    sine = np.sin(2 * np.pi * RIPPLE_FREQUENCY * time)
    for (start, stop), amplitude in zip([(4, 9), (10, 12.5), (13.5, 16)], ripple):
        vout += amplitude * sine * ((time >= start * US) & (time <= stop * US))

    gate = [(0, 1.8), (2.5, 1.0), (9.0, 1.0), (9.01, 1.0 - eta * depth),
            (9.51, 1.0 - gate_swing), (12.5, 1.0 - gate_swing),
            (12.51, 1.0 - gate_swing + eta * overshoot), (13.1, 1.0), (16, 1.0)]
    vg = np.interp(time, [k[0] * US for k in gate], [k[1] for k in gate])

    return {"time": time, "vout": vout, "vg": vg,
            "vref_lo": np.full_like(time, 1.19), "vref_hi": np.full_like(time, 1.21),
            "en": en, "iload": iload}


def measure(tmp_path, waveform):
    return run_measure("step.py", write_table(tmp_path / "step.dat", waveform))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_step(tmp_path):
    values = figures(measure(tmp_path, step_waveform()))
    assert values["undershoot_mv"] == pytest.approx(150, abs=0.1)
    assert values["recovery_ns"] == pytest.approx(10 + 500 * 0.14 / 0.15, abs=1)
    assert values["dvg_mv"] == pytest.approx(150, abs=0.1)
    assert values["eta"] == pytest.approx(0.9, abs=1e-3)
    assert values["startup_us"] == pytest.approx(3.375 - 0.5005, abs=2e-3)
    assert values["settled_pp_mv"] == pytest.approx(6, abs=0.01)
    assert values["regulation_error_mv"] == pytest.approx(3, abs=0.01)
    assert values["release_recovery_ns"] == pytest.approx(10 + 590 * 0.17 / 0.18, abs=1)
    assert values["release_overshoot_mv"] == pytest.approx(180, abs=0.1)
    assert values["reentry_margin_mv"] == pytest.approx(5, abs=0.05)


def test_other_depth_and_coupling(tmp_path):
    waveform = step_waveform(depth=0.08, overshoot=0.06, eta=0.95, gate_swing=0.07, bump=0.009)
    values = figures(measure(tmp_path, waveform))
    assert values["undershoot_mv"] == pytest.approx(80, abs=0.1)
    assert values["recovery_ns"] == pytest.approx(10 + 500 * 0.07 / 0.08, abs=1)
    assert values["dvg_mv"] == pytest.approx(70, abs=0.1)
    assert values["eta"] == pytest.approx(0.95, abs=1e-3)
    assert values["release_overshoot_mv"] == pytest.approx(60, abs=0.1)
    assert values["release_recovery_ns"] == pytest.approx(10 + 590 * 0.05 / 0.06, abs=1)
    assert values["reentry_margin_mv"] == pytest.approx(1, abs=0.05)


@pytest.mark.parametrize("ripple, settled_pp, error", [
    ((2e-3, 3e-3, 1e-3), 6, 3),
    ((2e-3, 1e-3, 3e-3), 6, 3),
    ((3.5e-3, 1e-3, 0.5e-3), 2, 3.5),
])
def test_worst_window(tmp_path, ripple, settled_pp, error):
    values = figures(measure(tmp_path, step_waveform(ripple=ripple)))
    assert values["settled_pp_mv"] == pytest.approx(settled_pp, abs=0.01)
    assert values["regulation_error_mv"] == pytest.approx(error, abs=0.01)


def test_file_from_signoff_dir(tmp_path):
    write_table(tmp_path / "step.dat", step_waveform())
    values = figures(run_measure("step.py", signoff_dir=tmp_path))
    assert values["undershoot_mv"] == pytest.approx(150, abs=0.1)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_unsettled_before_step(tmp_path):
    waveform = step_waveform()
    spike = (waveform["time"] > 8.5 * US) & (waveform["time"] < 8.6 * US)
    waveform["vout"][spike] = 1.25
    assert failed(measure(tmp_path, waveform))


def test_unsettled_before_release(tmp_path):
    waveform = step_waveform()
    waveform["vout"][(waveform["time"] > 12.0 * US) & (waveform["time"] < 12.1 * US)] = 1.16
    assert failed(measure(tmp_path, waveform))


def test_no_reentry(tmp_path):
    waveform = step_waveform()
    time = waveform["time"]
    waveform["vout"][(time > 9.01 * US) & (time < 12.5 * US)] = 1.05
    assert failed(measure(tmp_path, waveform))


def test_no_return_after_release(tmp_path):
    waveform = step_waveform()
    waveform["vout"][waveform["time"] > 12.51 * US] = 1.38
    assert failed(measure(tmp_path, waveform))


def test_no_release(tmp_path):
    waveform = step_waveform()
    waveform["iload"][waveform["time"] > 9.01 * US] = 10e-3
    assert failed(measure(tmp_path, waveform))


def test_no_enable(tmp_path):
    waveform = step_waveform()
    waveform["en"][:] = 0
    assert failed(measure(tmp_path, waveform))


def test_missing_file(tmp_path):
    assert failed(run_measure("step.py", tmp_path / "step.dat"))
    assert failed(run_measure("step.py", signoff_dir=tmp_path))
    assert failed(run_measure("step.py"))


def test_missing_column(tmp_path):
    waveform = step_waveform()
    del waveform["vg"]
    assert failed(measure(tmp_path, waveform))


def test_nan(tmp_path):
    waveform = step_waveform()
    waveform["vout"][5000] = np.nan
    assert failed(measure(tmp_path, waveform))


def test_too_few_rows(tmp_path):
    waveform = {name: values[:5] for name, values in step_waveform().items()}
    assert failed(measure(tmp_path, waveform))


def test_garbled_row(tmp_path):
    path = write_table(tmp_path / "step.dat", step_waveform())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_measure("step.py", path)
    assert failed(result)
    assert "line 101 is not numeric" in result.stderr


def test_truncated_row(tmp_path):
    path = write_table(tmp_path / "step.dat", step_waveform())
    lines = path.read_text().splitlines()
    lines[100] = " ".join(lines[100].split()[:-2])
    path.write_text("\n".join(lines) + "\n")
    assert failed(run_measure("step.py", path))


def test_startup_dip_and_tap_kick(tmp_path):
    waveform = step_waveform()
    time = waveform["time"]
    dip = np.interp(time, np.array([0, 0.5, 0.6, 0.7, 16]) * US, [0, 0, -0.13, 0, 0])
    waveform["vout"] = waveform["vout"] + dip
    kick = np.interp(time, np.array([0, 9.0, 9.05, 9.3, 16]) * US, [0, 0, 4e-3, 0, 0])
    waveform["vref_hi"] = waveform["vref_hi"] + kick
    waveform["vref_lo"] = waveform["vref_lo"] - 0.5 * kick
    values = figures(measure(tmp_path, waveform))
    assert values["startup_min_v"] == pytest.approx(-0.07, abs=1e-3)
    assert values["tap_deviation_mv"] == pytest.approx(4.0, abs=0.01)


def test_tap_kick_either_tap(tmp_path):
    waveform = step_waveform()
    kick = np.interp(waveform["time"], np.array([0, 12.5, 12.55, 12.8, 16]) * US,
                     [0, 0, -3e-3, 0, 0])
    waveform["vref_lo"] = waveform["vref_lo"] + kick
    assert figures(measure(tmp_path, waveform))["tap_deviation_mv"] == pytest.approx(3.0, abs=0.01)
