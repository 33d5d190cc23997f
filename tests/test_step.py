# ==============================================================================
# test_step.py  tests of the four-phase step measurement
# ==============================================================================

import numpy as np
import pytest

from conftest import CASES, failed, figures, run_measure, write_table

US = 1e-6
NS = 1e-9
FIRST = 6.5
GAP = 3.0
SHIFTS = (0, 25, 50, 75)


def schedule(shifts=SHIFTS):
    """Step and release times in us, each step shifted by its own ns within the period."""
    steps = [FIRST + (2 * GAP + 0.1) * index + shift * 1e-3 for index, shift in enumerate(shifts)]
    return steps, [step + GAP for step in steps]


def step_waveform(depths=(0.15,) * 4, overshoots=(0.18,) * 4, bumps=(0.005,) * 4,
                  dips=(0.004,) * 4, eta=0.9, gate_swing=0.15, ripples=(1e-3,) * 8,
                  shifts=SHIFTS, droop_peaks=None):
    """Synthetic four-phase step bench output with known figures."""
    steps, releases = schedule(shifts)
    stop = releases[-1] + GAP + 0.2
    time = np.arange(0, stop * 1000 + 0.5) * NS

    en = np.interp(time, [0, 0.5 * US, 0.501 * US, stop * US], [0, 0, 1.8, 1.8])

    load_knots, loads = [0], [0.5e-3]
    for step, release in zip(steps, releases):
        load_knots += [step, step + 0.01, release, release + 0.01]
        loads += [0.5e-3, 10e-3, 10e-3, 0.5e-3]
    load_knots.append(stop)
    loads.append(0.5e-3)
    iload = np.interp(time, np.array(load_knots) * US, loads)

    # start-up overshoots out of the band once before it settles
    knots = [(0, 0), (0.5, 0), (2.5, 1.2), (3.0, 1.24), (3.5, 1.2)]
    gate = [(0, 1.8), (2.5, 1.0)]
    for step, release, depth, overshoot, bump, dip in zip(steps, releases, depths, overshoots,
                                                          bumps, dips):
        knots += [(step, 1.2), (step + 0.01, 1.2 - depth), (step + 0.51, 1.2),
                  (step + 0.6, 1.2 + bump), (step + 0.7, 1.2),
                  (release, 1.2), (release + 0.01, 1.2 + overshoot), (release + 0.6, 1.2),
                  (release + 0.7, 1.2 - dip), (release + 0.8, 1.2)]
        gate += [(step, 1.0), (step + 0.01, 1.0 - eta * depth), (step + 0.51, 1.0 - gate_swing),
                 (release, 1.0 - gate_swing),
                 (release + 0.01, 1.0 - gate_swing + eta * overshoot), (release + 0.6, 1.0)]
    knots.append((stop, 1.2))
    gate.append((stop, 1.0))
    vout = np.interp(time, [k[0] * US for k in knots], [k[1] for k in knots])
    vg = np.interp(time, [k[0] * US for k in gate], [k[1] for k in gate])

    # ripple inside each settled window, 1 to 3 us after each edge
    sine = np.sin(2 * np.pi * 10e6 * time)
    for edge, amplitude in zip(sorted(steps + releases), ripples):
        inside = (time >= (edge + 1.0) * US) & (time <= (edge + 3.0) * US)
        vout += amplitude * sine * inside

    waveform = {"time": time, "vout": vout, "vg": vg,
                "vref_lo": np.full_like(time, 1.19), "vref_hi": np.full_like(time, 1.21),
                "en": en, "iload": iload}

    # droop half ramps to its peak at the minimum and is idle again 20 ns later
    if droop_peaks is not None:
        droop = np.zeros_like(time)
        for step, peak in zip(steps, droop_peaks):
            droop += np.interp(time, np.array([step, step + 0.01, step + 0.03]) * US,
                               [0, peak, 0], left=0, right=0)
        waveform["i_droop"] = droop
        waveform["i_release"] = np.zeros_like(time)
    return waveform


def measure(tmp_path, waveform):
    return run_measure("step.py", write_table(tmp_path / "step.dat", waveform))


def recovery_ns(depth):
    return 10 + 500 * (depth - 0.01) / depth


def release_ns(overshoot):
    return 10 + 590 * (overshoot - 0.01) / overshoot


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_phases(tmp_path):
    depths = (0.15, 0.12, 0.09, 0.06)
    overshoots = (0.18, 0.10, 0.14, 0.06)
    values = figures(measure(tmp_path, step_waveform(depths, overshoots)))
    for phase, (depth, overshoot) in enumerate(zip(depths, overshoots)):
        assert values[f"undershoot_p{phase}_mv"] == pytest.approx(depth * 1e3, abs=0.1)
        assert values[f"recovery_p{phase}_ns"] == pytest.approx(recovery_ns(depth), abs=1)
        assert values[f"release_overshoot_p{phase}_mv"] == pytest.approx(overshoot * 1e3, abs=0.1)
        assert values[f"release_recovery_p{phase}_ns"] == pytest.approx(release_ns(overshoot),
                                                                        abs=1)
        assert values[f"step_overrun_p{phase}_mv"] == pytest.approx(5, abs=0.05)
        assert values[f"release_overrun_p{phase}_mv"] == pytest.approx(6, abs=0.05)
    assert values["undershoot_mv"] == pytest.approx(150, abs=0.1)
    assert values["recovery_ns"] == pytest.approx(recovery_ns(0.15), abs=1)
    assert values["release_overshoot_mv"] == pytest.approx(180, abs=0.1)
    assert values["release_recovery_ns"] == pytest.approx(release_ns(0.18), abs=1)
    assert values["dvg_mv"] == pytest.approx(150, abs=0.1)
    assert values["eta"] == pytest.approx(0.9, abs=1e-3)
    assert values["startup_us"] == pytest.approx(3.375 - 0.5005, abs=2e-3)
    assert values["settled_pp_mv"] == pytest.approx(2, abs=0.01)
    assert values["regulation_error_mv"] == pytest.approx(1, abs=0.01)
    assert values["overrun_margin_mv"] == pytest.approx(5, abs=0.05)
    assert values["tap_deviation_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("depths", [(0.15, 0.08, 0.07, 0.06), (0.06, 0.07, 0.08, 0.15)])
def test_worst_undershoot_either_order(tmp_path, depths):
    values = figures(measure(tmp_path, step_waveform(depths=depths)))
    assert values["undershoot_mv"] == pytest.approx(150, abs=0.1)
    assert values["recovery_ns"] == pytest.approx(recovery_ns(0.15), abs=1)
    assert values["undershoot_p0_mv"] == pytest.approx(depths[0] * 1e3, abs=0.1)
    assert values["undershoot_p3_mv"] == pytest.approx(depths[3] * 1e3, abs=0.1)


@pytest.mark.parametrize("overshoots", [(0.2, 0.1, 0.1, 0.1), (0.1, 0.1, 0.1, 0.2)])
def test_worst_release_either_order(tmp_path, overshoots):
    values = figures(measure(tmp_path, step_waveform(overshoots=overshoots)))
    assert values["release_overshoot_mv"] == pytest.approx(200, abs=0.1)
    assert values["release_recovery_ns"] == pytest.approx(release_ns(0.2), abs=1)


def test_phases_named_by_clock_position(tmp_path):
    # the second step in time sits three quarters into the period
    depths = (0.15, 0.12, 0.09, 0.06)
    waveform = step_waveform(depths=depths, shifts=(0, 75, 50, 25))
    values = figures(measure(tmp_path, waveform))
    assert values["undershoot_p3_mv"] == pytest.approx(120, abs=0.1)
    assert values["undershoot_p1_mv"] == pytest.approx(60, abs=0.1)


@pytest.mark.parametrize("bumps, dips, margin", [
    ((0.005, 0.005, 0.005, 0.025), (0.004,) * 4, -15),
    ((0.025, 0.005, 0.005, 0.005), (0.004,) * 4, -15),
    ((0.005,) * 4, (0.004, 0.004, 0.018, 0.004), -8),
    ((0.005,) * 4, (0.018, 0.004, 0.004, 0.004), -8),
])
def test_overrun_past_the_far_threshold(tmp_path, bumps, dips, margin):
    values = figures(measure(tmp_path, step_waveform(bumps=bumps, dips=dips)))
    assert values["overrun_margin_mv"] == pytest.approx(margin, abs=0.05)


def test_late_dip_is_no_overrun(tmp_path):
    # a pump event of the settled loop 2 us after the return
    waveform = step_waveform()
    _, releases = schedule()
    dip = np.interp(waveform["time"], np.array([0, releases[2] + 2.0, releases[2] + 2.05,
                                                releases[2] + 2.1, 40]) * US, [0, 0, -0.02, 0, 0])
    waveform["vout"] = waveform["vout"] + dip
    assert figures(measure(tmp_path, waveform))["overrun_margin_mv"] == pytest.approx(5, abs=0.05)


@pytest.mark.parametrize("ripples, settled_pp, error", [
    ((1e-3, 1e-3, 1e-3, 3e-3, 1e-3, 1e-3, 1e-3, 2e-3), 6, 3),
    ((2e-3, 1e-3, 1e-3, 1e-3, 1e-3, 1e-3, 1e-3, 3e-3), 6, 3),
])
def test_worst_settled_window(tmp_path, ripples, settled_pp, error):
    values = figures(measure(tmp_path, step_waveform(ripples=ripples)))
    assert values["settled_pp_mv"] == pytest.approx(settled_pp, abs=0.01)
    assert values["regulation_error_mv"] == pytest.approx(error, abs=0.01)


def test_recovery_against_rest_level_of_kicked_tap(tmp_path):
    waveform = step_waveform()
    steps, _ = schedule()
    kick = np.interp(waveform["time"], np.array([0, steps[1], steps[1] + 0.05,
                                                 steps[1] + 0.8, 40]) * US, [0, 0, 4e-3, 4e-3, 0])
    waveform["vref_lo"] = waveform["vref_lo"] + kick
    values = figures(measure(tmp_path, waveform))
    assert values["recovery_p1_ns"] == pytest.approx(recovery_ns(0.15), abs=1)
    assert values["tap_deviation_mv"] == pytest.approx(4, abs=0.01)


def test_release_against_rest_level_of_kicked_tap(tmp_path):
    waveform = step_waveform()
    _, releases = schedule()
    kick = np.interp(waveform["time"], np.array([0, releases[3], releases[3] + 0.05,
                                                 releases[3] + 0.8, 40]) * US,
                     [0, 0, 6e-3, 6e-3, 0])
    waveform["vref_hi"] = waveform["vref_hi"] + kick
    values = figures(measure(tmp_path, waveform))
    assert values["release_recovery_p3_ns"] == pytest.approx(release_ns(0.18), abs=1)
    assert values["tap_deviation_mv"] == pytest.approx(6, abs=0.01)


@pytest.mark.parametrize("low_shift, high_shift", [(-3e-3, 5e-3), (5e-3, -3e-3)])
def test_tap_deviation_from_rest_before_enable(tmp_path, low_shift, high_shift):
    # Both taps sit shifted from 1 us after enable to the end of the run, so a
    # level taken after enable would hide the move.
    waveform = step_waveform()
    shift = np.interp(waveform["time"], np.array([0, 1.5, 1.6, 40]) * US, [0, 0, 1, 1])
    waveform["vref_lo"] = waveform["vref_lo"] + low_shift * shift
    waveform["vref_hi"] = waveform["vref_hi"] + high_shift * shift
    assert figures(measure(tmp_path, waveform))["tap_deviation_mv"] == pytest.approx(5, abs=0.01)


def test_tap_deviation_keeps_rest_level_of_its_own_tap(tmp_path):
    # a tap at its rest level is no deviation, whatever the other tap's level
    waveform = step_waveform()
    waveform["vref_hi"] = np.full_like(waveform["time"], 1.214)
    assert figures(measure(tmp_path, waveform))["tap_deviation_mv"] == pytest.approx(0, abs=1e-6)


def test_startup_dip(tmp_path):
    waveform = step_waveform()
    dip = np.interp(waveform["time"], np.array([0, 0.5, 0.6, 0.7, 40]) * US, [0, 0, -0.13, 0, 0])
    waveform["vout"] = waveform["vout"] + dip
    assert figures(measure(tmp_path, waveform))["startup_min_v"] == pytest.approx(-0.07, abs=1e-3)


def test_droop_charge_and_peak(tmp_path):
    peaks = (4e-3, 2e-3, 3e-3, 5e-3)
    values = figures(measure(tmp_path, step_waveform(droop_peaks=peaks)))
    for phase, peak in enumerate(peaks):
        assert values[f"droop_charge_p{phase}_pc"] == pytest.approx(0.5 * peak * 10e-9 * 1e12,
                                                                    rel=1e-3)
    assert values["droop_charge_pc"] == pytest.approx(10, rel=1e-3)
    assert values["droop_peak_ma"] == pytest.approx(5, rel=1e-3)


def test_droop_charge_other_order(tmp_path):
    values = figures(measure(tmp_path, step_waveform(droop_peaks=(2e-3, 5e-3, 4e-3, 3e-3))))
    assert values["droop_charge_pc"] == pytest.approx(10, rel=1e-3)
    assert values["droop_peak_ma"] == pytest.approx(5, rel=1e-3)


def test_no_assist_columns(tmp_path):
    result = measure(tmp_path, step_waveform())
    values = figures(result)
    assert "droop_charge_pc" not in values
    assert "no assist current column(s) i_droop, i_release" in result.stderr


def test_file_from_signoff_dir(tmp_path):
    write_table(tmp_path / "step.dat", step_waveform())
    values = figures(run_measure("step.py", signoff_dir=tmp_path))
    assert values["undershoot_mv"] == pytest.approx(150, abs=0.1)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_three_phases(tmp_path):
    waveform = step_waveform()
    steps, _ = schedule()
    late = waveform["time"] >= (steps[3] - 0.5) * US
    waveform["iload"][late] = 0.5e-3
    result = measure(tmp_path, waveform)
    assert failed(result)
    assert "one at each of 4 expected" in result.stderr


def test_two_steps_at_one_phase(tmp_path):
    result = measure(tmp_path, step_waveform(shifts=(0, 25, 25, 75)))
    assert failed(result)
    assert "the steps fall at phases [0, 1, 1, 3]" in result.stderr


def test_release_before_step(tmp_path):
    waveform = step_waveform()
    waveform["iload"] = 10.5e-3 - waveform["iload"]
    result = measure(tmp_path, waveform)
    assert failed(result)
    assert "iload falls before its first step" in result.stderr


def test_unsettled_before_step(tmp_path):
    waveform = step_waveform()
    steps, _ = schedule()
    time = waveform["time"]
    waveform["vout"][(time > (steps[2] - 0.4) * US) & (time < (steps[2] - 0.3) * US)] = 1.25
    result = measure(tmp_path, waveform)
    assert failed(result)
    assert "vout left the static band" in result.stderr


def test_settled_window_past_next_edge(tmp_path):
    waveform = step_waveform()
    keep = waveform["time"] <= (schedule()[1][-1] + 2.5) * US
    result = measure(tmp_path, {name: values[keep] for name, values in waveform.items()})
    assert failed(result)
    assert "runs past the next edge or the end of the run" in result.stderr


def test_no_reentry(tmp_path):
    waveform = step_waveform()
    steps, releases = schedule()
    time = waveform["time"]
    waveform["vout"][(time > (steps[1] + 0.3) * US) & (time < (releases[1] + 0.005) * US)] = 1.18
    result = measure(tmp_path, waveform)
    assert failed(result)
    assert "no upward crossing of VrefL after the step" in result.stderr


def test_no_enable(tmp_path):
    waveform = step_waveform()
    waveform["en"][:] = 0
    result = measure(tmp_path, waveform)
    assert failed(result)
    assert "en never rises" in result.stderr


def test_missing_file(tmp_path):
    assert "no such file" in run_measure("step.py", tmp_path / "step.dat").stderr
    assert failed(run_measure("step.py", signoff_dir=tmp_path))
    assert "SIGNOFF_DIR is not set" in run_measure("step.py").stderr


def test_missing_column(tmp_path):
    waveform = step_waveform()
    del waveform["vg"]
    result = measure(tmp_path, waveform)
    assert failed(result)
    assert "missing column(s) vg" in result.stderr


def test_one_bad_row():
    result = run_measure("step.py", CASES / "step_bad_row.dat")
    assert failed(result)
    assert "line 4 has 6 fields, header has 7" in result.stderr


def test_garbled_row(tmp_path):
    path = write_table(tmp_path / "step.dat", step_waveform())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_measure("step.py", path)
    assert failed(result)
    assert "line 101 is not numeric" in result.stderr


def test_nan(tmp_path):
    waveform = step_waveform()
    waveform["vout"][5000] = np.nan
    result = measure(tmp_path, waveform)
    assert failed(result)
    assert "line 5002 holds NaN or infinite values" in result.stderr


def test_too_few_rows(tmp_path):
    waveform = {name: values[:5] for name, values in step_waveform().items()}
    assert failed(measure(tmp_path, waveform))


def test_truncated_row(tmp_path):
    path = write_table(tmp_path / "step.dat", step_waveform())
    lines = path.read_text().splitlines()
    lines[100] = " ".join(lines[100].split()[:-2])
    path.write_text("\n".join(lines) + "\n")
    result = run_measure("step.py", path)
    assert failed(result)
    assert "line 101 has 5 fields, header has 7" in result.stderr
