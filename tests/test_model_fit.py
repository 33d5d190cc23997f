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

import fit  # noqa: E402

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
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_garbled_pass_table_fails():
    with pytest.raises(fit.FitError, match="non-numeric"):
        fit.read_columns(CASES / "model_pass_garbled.dat", ["vsg", "vsd", "current"])


def test_pump_table_without_current_fails():
    with pytest.raises(fit.FitError, match="missing column"):
        fit.read_columns(CASES / "model_pump_no_current.dat", ["demand", "headroom", "current"])


def test_missing_table_fails():
    with pytest.raises(fit.FitError):
        fit.read_columns(CASES / "model_no_such_table.dat", ["vsg"])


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
    from common import read_table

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
