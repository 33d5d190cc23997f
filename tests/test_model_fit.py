# ==============================================================================
# test_model_fit.py  tests of the model fits and the model itself
# ==============================================================================

import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "measure"))

import bench  # noqa: E402
import fit  # noqa: E402
import records  # noqa: E402
from common import MeasureError, read_table  # noqa: E402
from conftest import write_table  # noqa: E402

UT = fit.thermal_voltage(27)

PASS  = {"is": 2e-3, "vt": 0.62, "n": 1.9, "lambda": 0.15}
DOWN  = {"ratio": 0.05, "limit": 55e-6, "floor": 1.5e-6, "knee": 2.0, "slope": 0.1,
         "headroom": 0.05}


def pass_curves(parameters, drops=(0.3, 0.6, 0.9)):
    vsg = np.arange(0.4, 1.21, 0.01)
    data = [(vsg, np.full_like(vsg, drop), fit.pass_current(vsg, drop, parameters, UT))
            for drop in drops]
    return [np.concatenate(column) for column in zip(*data)]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_pass_fit_recovers_its_curve():
    found = fit.fit_pass(*pass_curves(PASS), UT)
    assert found["is"] == pytest.approx(PASS["is"], rel=0.1)
    assert found["vt"] == pytest.approx(PASS["vt"], abs=0.01)
    assert found["n"] == pytest.approx(PASS["n"], rel=0.05)
    assert found["lambda"] == pytest.approx(PASS["lambda"], abs=0.03)


def test_pass_fit_sees_a_doubled_current():
    doubled = dict(PASS, **{"is": 2 * PASS["is"]})
    found = fit.fit_pass(*pass_curves(doubled), UT)
    assert found["is"] == pytest.approx(2 * PASS["is"], rel=0.1)


def test_gate_for_current_inverts_the_curve():
    gate = fit.gate_for_current(1e-3, 1.8, 0.6, PASS, UT)
    assert fit.pass_current(1.8 - gate, 0.6, PASS, UT) == pytest.approx(1e-3, rel=1e-6)


def test_pump_fit_recovers_ratio_and_limit():
    demand = np.array([0, 1e-5, 3e-5, 6e-5, 1e-4, 2e-4, 3.5e-4, 5e-4, 7.5e-4, 1e-3,
                       1.5e-3, 3e-3, 1e-2, 0.1])
    gate = np.linspace(1.77, 0.25, demand.size)
    current = fit.pump_current(demand, gate, DOWN)
    found = fit.fit_pump(demand, gate, current)
    for name in ("ratio", "limit", "floor"):
        assert found[name] == pytest.approx(DOWN[name], rel=0.1), name
    halved = fit.fit_pump(demand, gate, current / 2)
    assert halved["limit"] == pytest.approx(DOWN["limit"] / 2, rel=0.1)


def test_test_load_fit_and_edge():
    vout = np.linspace(0, 1.6, 81)
    current = vout * (8e-3 + vout * (-3e-4 + vout * -2e-5))
    found = fit.fit_test_load(vout, current)
    assert found["g1"] == pytest.approx(8e-3, rel=0.02)

    time = np.arange(0, 200e-9, 0.1e-9)
    switch = np.interp(time, [0, 20e-9, 21e-9, 1], [0, 0, 1.8, 1.8])
    current = 9.5e-3 * np.clip((time - 25e-9) / 10e-9, 0, 1)
    edge = fit.load_edge(time, current, switch)
    assert edge["edge"] == pytest.approx(10e-9, rel=0.02)
    assert edge["delay"] == pytest.approx(4.5e-9, abs=0.2e-9)


def test_coupling_splits_the_gate_capacitance():
    cc, cg = fit.coupling(0.95, 160e-12)
    assert cc[0] == pytest.approx(152e-12)
    assert cg[0] == pytest.approx(8e-12)


# ------------------------------------------------------------------------------
# Transient assist
# ------------------------------------------------------------------------------

DROOP   = {"threshold": 1.15, "width": 2.5e-3, "out_gain": 40e-3, "out_limit": 4.5e-3,
           "out_knee": 2.8, "vg_gain": 20e-3, "vg_limit": 1.9e-3, "vg_knee": 2.9}
RELEASE = {"threshold": 1.245, "width": 1e-3, "out_gain": 10e-3, "out_limit": 1.2e-3,
           "out_knee": 2.6, "vg_gain": 5e-3, "vg_limit": 0.48e-3, "vg_knee": 2.7}
SWEEP   = np.arange(0.9, 1.5005, 2e-3)


def assist_sweep(droop=DROOP, release=RELEASE):
    """Currents into vout and vg of both halves through one sweep of vout."""
    droop_out, droop_vg = fit.assist_half(SWEEP, droop, "droop")
    release_out, release_vg = fit.assist_half(SWEEP, release, "release")
    return droop_out + release_out, droop_vg + release_vg


def test_assist_halves_have_their_signs():
    low_out, low_vg = fit.assist_half(1.0, DROOP, "droop")
    high_out, high_vg = fit.assist_half(1.4, RELEASE, "release")
    assert low_out > 1e-3 and low_vg < -1e-3
    assert high_out < -0.5e-3 and high_vg > 0.2e-3
    idle = [fit.assist_half(1.2, DROOP, "droop"), fit.assist_half(1.2, RELEASE, "release")]
    assert np.abs(idle).max() < 1e-9


def test_assist_current_is_proportional_then_limited():
    # 10 mV past the threshold, well above the onset and below the limit
    assert fit.assist_current(10e-3, 0.1e-3, 40e-3, 1.0, 2.0) == pytest.approx(0.4e-3, rel=1e-3)
    assert fit.assist_current(1.0, 0.1e-3, 40e-3, 4.5e-3, 8.0) == pytest.approx(4.5e-3, rel=1e-3)
    assert fit.assist_current(-10e-3, 0.1e-3, 40e-3, 4.5e-3, 2.0) < 1e-12


@pytest.mark.parametrize("half, truth", [("droop", DROOP), ("release", RELEASE)])
def test_assist_fit_recovers_each_half(half, truth):
    found = fit.fit_assist(SWEEP, *assist_sweep(), half)
    assert found["threshold"] == pytest.approx(truth["threshold"], abs=1e-3)
    for name in ("out_gain", "out_limit", "vg_gain", "vg_limit"):
        assert found[name] == pytest.approx(truth[name], rel=0.05), name


def test_assist_fit_sees_a_doubled_output():
    into_out, into_vg = assist_sweep(droop=dict(DROOP, out_gain=80e-3, out_limit=9e-3))
    found = fit.fit_assist(SWEEP, into_out, into_vg, "droop")
    assert found["out_gain"] == pytest.approx(80e-3, rel=0.05)
    assert found["out_limit"] == pytest.approx(9e-3, rel=0.05)
    assert found["vg_limit"] == pytest.approx(DROOP["vg_limit"], rel=0.05)


def test_assist_fit_follows_a_moved_threshold():
    into_out, into_vg = assist_sweep(release=dict(RELEASE, threshold=1.265))
    found = fit.fit_assist(SWEEP, into_out, into_vg, "release")
    assert found["threshold"] == pytest.approx(1.265, abs=1e-3)


def test_assist_fit_refuses_a_swapped_edge():
    # a droop half that acts above its threshold, mirrored about 1.2 V
    mirrored_out, mirrored_vg = fit.assist_half(2.4 - SWEEP, DROOP, "droop")
    with pytest.raises(fit.FitError, match="droop: current into out never reaches 5 uA"):
        fit.fit_assist(SWEEP, mirrored_out, mirrored_vg, "droop")
    into_out, into_vg = assist_sweep()
    # a droop current that is largest near its threshold
    fading = np.where(SWEEP < 1.15, 1e-3 * np.exp((SWEEP - 1.15) / 0.02), 0.0)
    with pytest.raises(fit.FitError, match="droop: current into out falls away"):
        fit.fit_assist(SWEEP, fading, into_vg, "droop")


def test_assist_fit_refuses_a_wrong_sign():
    into_out, into_vg = assist_sweep()
    with pytest.raises(fit.FitError, match="release: current into vg never reaches 5 uA"):
        fit.fit_assist(SWEEP, into_out, -into_vg, "release")
    with pytest.raises(fit.FitError, match="droop: current into out never reaches 5 uA"):
        fit.fit_assist(SWEEP, -into_out, into_vg, "droop")


def test_assist_fit_needs_its_side_of_the_sweep():
    into_out, into_vg = assist_sweep()
    below = SWEEP < 1.2
    with pytest.raises(fit.FitError, match="release: only 0 points"):
        fit.fit_assist(SWEEP[below], into_out[below], into_vg[below], "release")
    with pytest.raises(fit.FitError, match="no assist half named rise"):
        fit.fit_assist(SWEEP, into_out, into_vg, "rise")


def test_slewed_current_rises_at_its_rate_and_falls_at_once():
    step = np.where((np.arange(2000) >= 500) & (np.arange(2000) < 1500), -1e-3, 0.0)
    found = fit.slewed(step, 0.01e-9, 0.1e-3 / 1e-9)
    assert found[600] == pytest.approx(-0.1e-3, rel=0.02)
    assert found[1499] == pytest.approx(-1e-3)
    assert found[1500] == 0.0


def test_delayed_current_moves_later():
    ramp = np.arange(100) * 1e-6
    assert fit.delayed(ramp, 0.1e-9, 1e-9)[50] == pytest.approx(40e-6)
    assert fit.delayed(ramp, 0.1e-9, 1e-9)[5] == 0.0


EDGE_STEP = 0.1e-9
EDGE_TIME = np.arange(0, 320e-9, EDGE_STEP)
EDGE_VOUT = np.interp(EDGE_TIME, np.array([0, 20, 24, 28, 32, 40, 120, 130, 145, 170, 320]) * 1e-9,
                      [1.2, 1.2, 1.14, 1.02, 1.04, 1.2, 1.2, 1.3, 1.375, 1.35, 1.22])
HALVES  = {"droop": DROOP, "release": RELEASE}
WINDOWS = {"droop": (20e-9, 120e-9), "release": (120e-9, 320e-9)}
TIMING  = {"droop": (1.5e-9, 20e-9), "release": (5e-9, 20e-9)}


def assist_edges(halves=HALVES, timing=TIMING):
    """Currents of both halves through the edges, each after its own delay and rise time."""
    into_out, into_vg = np.zeros_like(EDGE_TIME), np.zeros_like(EDGE_TIME)
    for half, (delay, rise) in timing.items():
        out, vg = fit.assist_half(EDGE_VOUT, halves[half], half)
        into_out += fit.assist_response(out, EDGE_STEP, delay, rise, halves[half]["out_limit"])
        into_vg += fit.assist_response(vg, EDGE_STEP, delay, rise, halves[half]["vg_limit"])
    return into_out, into_vg


def assert_timing(found, timing):
    for half, (delay, rise) in timing.items():
        assert found[half]["delay"] == pytest.approx(delay, abs=0.25e-9), half
        assert found[half]["rise"] == pytest.approx(rise, rel=0.05), half


def test_assist_timing_recovers_each_half():
    found = fit.fit_assist_timing(EDGE_TIME, EDGE_VOUT, *assist_edges(), HALVES, WINDOWS)
    assert_timing(found, TIMING)


def test_assist_timing_sees_a_doubled_delay_and_rise():
    doubled = {"droop": (3e-9, 40e-9), "release": TIMING["release"]}
    found = fit.fit_assist_timing(EDGE_TIME, EDGE_VOUT, *assist_edges(timing=doubled), HALVES,
                                  WINDOWS)
    assert_timing(found, doubled)


def test_assist_timing_finds_a_slow_release():
    slow = {"droop": TIMING["droop"], "release": (60e-9, 40e-9)}
    found = fit.fit_assist_timing(EDGE_TIME, EDGE_VOUT, *assist_edges(timing=slow), HALVES,
                                  WINDOWS)
    assert_timing(found, slow)


def test_assist_timing_counts_the_other_half():
    # release threshold inside the droop's range, so both halves act at once
    overlapping = {"droop": DROOP, "release": dict(RELEASE, threshold=1.185)}
    found = fit.fit_assist_timing(EDGE_TIME, EDGE_VOUT, *assist_edges(halves=overlapping),
                                  overlapping, WINDOWS)
    assert_timing({"droop": found["droop"]}, {"droop": TIMING["droop"]})


def test_assist_timing_of_swapped_windows_fails():
    swapped = {"droop": WINDOWS["release"], "release": WINDOWS["droop"]}
    with pytest.raises(fit.FitError, match="droop: never acts in its edge window"):
        fit.fit_assist_timing(EDGE_TIME, EDGE_VOUT, *assist_edges(), HALVES, swapped)


def test_assist_timing_of_a_wrong_sign_fails():
    into_out, into_vg = assist_edges()
    with pytest.raises(fit.FitError, match="assist timing fit failed"):
        fit.fit_assist_timing(EDGE_TIME, EDGE_VOUT, into_out, -into_vg, HALVES, WINDOWS)


# ------------------------------------------------------------------------------
# Phases and comparators
# ------------------------------------------------------------------------------

NS = 1e-9
GRID = np.arange(0, 1000 * NS, 0.1 * NS)


def square(rises, width):
    """0/1.8 V wave high for width after each rise."""
    wave = np.zeros_like(GRID)
    for rise in rises:
        wave[(GRID >= rise) & (GRID < rise + width)] = 1.8
    return wave


def phases(phi1_delay=5 * NS, phi2_delay=7 * NS, az1_width=18 * NS, az2_width=18 * NS):
    rises = np.arange(20, 1000, 100) * NS
    falls = rises + 50 * NS
    clk = square(rises, 50 * NS)
    phi1 = square(rises + phi1_delay, 50 * NS - phi1_delay)
    phi2 = square(falls + phi2_delay, 50 * NS - phi2_delay)
    az1 = square(rises + phi1_delay, az1_width)
    az2 = square(falls + phi2_delay, az2_width)
    return clk, phi1, phi2, az1, az2


def test_phase_timing_known_gap_and_width():
    found = fit.phase_timing(GRID, *phases(), 100 * NS)
    assert found["gap"] == pytest.approx(6 * NS, abs=0.2 * NS)
    assert found["az_width"] == pytest.approx(18 * NS, abs=0.2 * NS)


def test_phase_timing_counts_both_edges():
    early = fit.phase_timing(GRID, *phases(phi1_delay=3 * NS, phi2_delay=11 * NS), 100 * NS)
    assert early["gap"] == pytest.approx(7 * NS, abs=0.2 * NS)


def test_phase_timing_refuses_swapped_phases():
    clk, phi1, phi2, az1, az2 = phases()
    with pytest.raises(fit.FitError, match="fewer than three phase edges"):
        fit.phase_timing(GRID, clk, phi2, phi1, az2, az1, 100 * NS)


def test_phase_timing_needs_its_pulses():
    clk, phi1, phi2, az1, az2 = phases()
    with pytest.raises(fit.FitError, match="az2 never rises"):
        fit.phase_timing(GRID, clk, phi1, phi2, az1, np.zeros_like(GRID), 100 * NS)


def decisions():
    """Output asserted 12 ns after edges at 100 and 300 ns, released 20 ns after 200 and 400 ns."""
    return square([112 * NS, 312 * NS], 108 * NS)


def test_decision_delays_each_direction():
    output = decisions()
    assert fit.decision_delays(GRID, output, [100 * NS, 300 * NS], +1, 0.9) == \
        pytest.approx(12 * NS, abs=0.1 * NS)
    assert fit.decision_delays(GRID, output, [200 * NS, 400 * NS], -1, 0.9) == \
        pytest.approx(20 * NS, abs=0.1 * NS)


def test_decision_delays_take_the_mean():
    output = square([112 * NS, 316 * NS], 100 * NS)
    assert fit.decision_delays(GRID, output, [100 * NS, 300 * NS], +1, 0.9) == \
        pytest.approx(14 * NS, abs=0.1 * NS)


def test_decision_delay_without_response_fails():
    with pytest.raises(fit.FitError, match="no response within 100 ns of the edge at 500.0 ns"):
        fit.decision_delays(GRID, decisions(), [100 * NS, 500 * NS], +1, 0.9)


def ramp_through(trip, delay, start=100 * NS, slope=50e-3 / 1e-6):
    """Input ramp from 0 at start, and an output that rises delay after it passes trip."""
    ramp = np.clip(GRID - start, 0, None) * slope
    crossing = start + trip / slope
    return ramp, square([crossing + delay], 1000 * NS)


def test_threshold_moves_back_by_the_delay():
    ramp, output = ramp_through(5e-3, 20 * NS)
    found = fit.threshold(GRID, ramp, output, 100 * NS, 400 * NS, 20 * NS, 0.9)
    assert found == pytest.approx(5e-3, abs=0.05e-3)


def test_threshold_below_the_tap():
    ramp, output = ramp_through(5e-3, 20 * NS)
    found = fit.threshold(GRID, ramp - 8e-3, output, 100 * NS, 400 * NS, 20 * NS, 0.9)
    assert found == pytest.approx(-3e-3, abs=0.05e-3)


def test_threshold_of_an_asserted_output_fails():
    ramp, output = ramp_through(5e-3, 20 * NS)
    with pytest.raises(fit.FitError, match="already asserted"):
        fit.threshold(GRID, ramp, 1.8 - output, 100 * NS, 400 * NS, 20 * NS, 0.9)


def test_return_delay_from_the_trip_level():
    # input falls back through a 5 mV trip level at 300 ns, output released 30 ns later
    ramp = np.interp(GRID, [0, 200 * NS, 400 * NS, 1000 * NS], [25e-3, 25e-3, -15e-3, -15e-3])
    output = square([0], 330 * NS)
    found = fit.return_delay(GRID, ramp, output, 5e-3, 150 * NS, 500 * NS, 0.9)
    assert found == pytest.approx(30 * NS, abs=0.1 * NS)
    # the same release seen against a trip level 10 mV lower
    lower = fit.return_delay(GRID, ramp, output, -5e-3, 150 * NS, 500 * NS, 0.9)
    assert lower == pytest.approx(-20 * NS, abs=0.1 * NS)


def test_return_delay_needs_an_asserted_output():
    ramp = np.interp(GRID, [0, 200 * NS, 400 * NS, 1000 * NS], [25e-3, 25e-3, -15e-3, -15e-3])
    with pytest.raises(fit.FitError, match="not asserted"):
        fit.return_delay(GRID, ramp, np.zeros_like(GRID), 5e-3, 150 * NS, 500 * NS, 0.9)


# ------------------------------------------------------------------------------
# Step and release figures
# ------------------------------------------------------------------------------

US = 1e-6


def step_run(path, droop=0.15, margin_end=1.2, stop=9.9 * US):
    """Bench output: 0.5 to 10 mA at 6 us, released to 50 uA at 6.8 us."""
    time = np.arange(0, stop, 1e-9)
    iload = np.interp(time, np.array([0, 6.0, 6.01, 6.8, 6.81, 10]) * US,
                      [0.5e-3, 0.5e-3, 10e-3, 10e-3, 50e-6, 50e-6])
    knots = [(0, 1.2), (6.0, 1.2), (6.012, 1.2 - droop), (6.412, 1.2), (6.8, 1.2), (6.9, 1.5),
             (10.0, margin_end)]
    vout = np.interp(time, [k[0] * US for k in knots], [k[1] for k in knots])
    return write_table(path, {"time": time, "vout": vout, "vref_lo": np.full_like(time, 1.19),
                              "vref_hi": np.full_like(time, 1.21), "iload": iload})


def test_step_figures_known_answer(tmp_path):
    found = bench.step_figures(step_run(tmp_path / "step.dat"), "test")
    assert found["undershoot"] == pytest.approx(0.15, abs=0.5e-3)
    assert found["recovery"] == pytest.approx((0.012 + 0.4 * 0.14 / 0.15) * US, abs=2e-9)
    # 3 us after the release at 6.8 us the output is on its way from 1.5 V to 1.2 V
    assert found["margin"] == pytest.approx(1.21 - (1.5 - 0.3 * 2.9 / 3.1), abs=0.2e-3)


def test_step_figures_sign_of_the_margin(tmp_path):
    found = bench.step_figures(step_run(tmp_path / "step.dat", margin_end=1.0), "test")
    assert found["margin"] == pytest.approx(1.21 - (1.5 - 0.5 * 2.9 / 3.1), abs=0.2e-3)
    assert found["margin"] > 0


def test_step_figures_double_droop(tmp_path):
    found = bench.step_figures(step_run(tmp_path / "step.dat", droop=0.3), "test")
    assert found["undershoot"] == pytest.approx(0.3, abs=0.5e-3)


def test_step_figures_need_the_whole_release(tmp_path):
    with pytest.raises(MeasureError, match="ends 2.9 us after the release"):
        bench.step_figures(step_run(tmp_path / "step.dat", stop=9.7 * US), "test")


def test_step_figures_need_a_release(tmp_path):
    path = step_run(tmp_path / "step.dat")
    data = read_table(path, ["time", "vout", "vref_lo", "vref_hi", "iload"])
    data["iload"] = np.where(data["time"] > 6 * US, 10e-3, 0.5e-3)
    with pytest.raises(MeasureError, match="no load step and release"):
        bench.step_figures(write_table(tmp_path / "flat.dat", data), "test")


def test_unsettled_output_is_reported_not_raised(tmp_path, capsys):
    path = step_run(tmp_path / "step.dat")
    data = read_table(path, ["time", "vout", "vref_lo", "vref_hi", "iload"])
    data["vout"] = data["vout"] + 0.05 * np.sin(2 * np.pi * data["time"] / 1e-6)
    assert bench.measured(write_table(tmp_path / "ringing.dat", data), "model") is None
    assert "left the static band" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Record measures
# ------------------------------------------------------------------------------

def record(ripple=10e-3, period=1.2e-3, stop=5.02e-3, line=None):
    """Sawtooth output between pump events, with above pulsing at each event."""
    time = np.arange(0, stop + records.SAMPLE, records.SAMPLE)
    phase = (time % period) / period
    vout = 1.19 + ripple * phase
    above = ((time % period) > period - 100e-9).astype(float)
    if line:
        vout = vout + line[1] * np.sin(2 * np.pi * line[0] * time)
    return {"time": time, "vout": vout, "vg": np.full_like(time, 1.1),
            "en": np.full_like(time, 1.8), "above": above, "below": np.zeros_like(time)}


def test_record_summary_and_events():
    found = records.summary(record(), records.SETTLE, 5.02e-3)
    assert found["ripple"] == pytest.approx(10e-3, abs=0.05e-3)
    assert found["mean"] == pytest.approx(1.195, abs=0.2e-3)
    assert found["low"] == pytest.approx(1.19, abs=0.05e-3)
    assert found["events"] == 4
    assert found["period"] == pytest.approx(1.2e-3, abs=20e-9)
    assert records.verdict(found) == "pass"


def test_step_check_changes():
    fine = records.summary(record(ripple=10e-3, period=1.0e-3), records.SETTLE, 5.02e-3)
    coarse = records.summary(record(ripple=10.5e-3, period=1.01e-3), records.SETTLE, 5.02e-3)
    changes = records.step_check(coarse, fine)
    assert changes["ripple"] == pytest.approx(0.05, abs=0.002)
    assert changes["period"] == pytest.approx(0.01, abs=0.001)


def test_step_check_needs_two_events():
    fine = records.summary(record(period=4e-3), records.SETTLE, 5.02e-3)
    with pytest.raises(records.RecordError, match="fewer than two pump events"):
        records.step_check(fine, fine)


def test_record_counts_below_as_well():
    data = record()
    data["below"], data["above"] = data["above"], data["below"]
    assert records.summary(data, records.SETTLE, 5.02e-3)["events"] == 4


def test_record_with_one_event_fails():
    found = records.summary(record(period=4e-3), records.SETTLE, 5.02e-3)
    assert found["events"] == 1
    assert records.verdict(found) == "fail (1 pump events)"


def test_record_ripple_and_level_fail():
    found = records.summary(record(ripple=45e-3), records.SETTLE, 5.02e-3)
    assert records.verdict(found) == "fail (ripple, level)"


def test_spectrum_line_and_low_cut():
    data = record(ripple=0.0, line=(10e3, 2e-3))
    data["vout"] = data["vout"] + 1e-3 * np.sin(2 * np.pi * 300 * data["time"])
    lines = records.spectrum(data, records.SETTLE, 5.02e-3)
    assert lines[0][0] == pytest.approx(10e3, abs=250)
    assert lines[0][1] == pytest.approx(2.0, rel=0.05)
    assert all(hz >= 3 / 5e-3 for hz, _ in lines)


def test_record_reader_names_a_bad_row():
    with pytest.raises(MeasureError, match="line 601 has 8 fields, header has 9"):
        records.read_record(CASES / "model_record_bad_row.dat")


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_pass_sweep_names_a_bad_row():
    with pytest.raises(MeasureError, match="line 31 is not numeric"):
        bench.sweep_table(CASES / "model_pass_bad_row.dat", "vsg",
                          ["vsg_v", "i1", "i2", "i3", "i4", "i5"])


def test_coupling_log_with_a_bad_value_fails():
    text = (CASES / "model_coupling_bad_value.log").read_text()
    with pytest.raises(bench.BenchError, match="coupling: cg_10ma_pf is nan"):
        bench.echoed(text, ["ratio_10ma", "cg_10ma_pf", "cc_pf"], "coupling")


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        bench.sweep_table(tmp_path / "pass.dat", "vsg", ["vsg_v"])


def test_unfittable_inputs_fail():
    vsg, vsd, current = pass_curves(PASS, drops=(0.6,))
    with pytest.raises(fit.FitError, match="two drain voltages"):
        fit.fit_pass(vsg, vsd, current, UT)
    with pytest.raises(fit.FitError, match="NaN"):
        fit.fit_pass(vsg, vsd, np.where(vsg > 1.0, np.nan, current), UT)
    with pytest.raises(fit.FitError, match="points"):
        fit.fit_pass(vsg[:5], vsd[:4], current[:5], UT)
    with pytest.raises(fit.FitError, match="never ran"):
        fit.fit_pump(np.linspace(0, 1e-2, 8), np.full(8, 1.0), np.full(8, 1e-6))
    with pytest.raises(fit.FitError):
        fit.fit_pass(vsg, vsd, None, UT)


# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_model_starts_and_steps(tmp_path):
    binary = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model" / "params" / "tt"),
                    "-o", str(binary), str(ROOT / "model" / "vashi_tb.sv"),
                    str(ROOT / "model" / "vashi_model.sv")], check=True)
    output = tmp_path / "step.dat"
    subprocess.run(["vvp", "-n", str(binary), f"+out={output}", "+stop_ns=5300",
                    "+step_ns=4500", "+sample_ns=1"], cwd=tmp_path, check=True,
                   capture_output=True)
    data = read_table(output, ["time", "vout", "vg", "vref_lo", "vref_hi", "iload"])
    time, vout = data["time"], data["vout"]

    settled = (time > 4.2e-6) & (time < 4.5e-6)
    assert 1.17 < vout[settled].min() and vout[settled].max() < 1.23
    droop = vout[(time > 4.5e-6) & (time < 4.6e-6)].min()
    assert 0.1 < vout[settled].mean() - droop < 0.3
    assert vout[time > 5.2e-6].min() > 1.17
