# ==============================================================================
# test_hold.py  tests of the hold post script
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "measure" / "hold.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "measure"))

import hold  # noqa: E402

SUPPLY = 1.8


def clean_wave(near=0.005):
    """Hold bench output of an ideal pair, deciding 60 ns after each input change."""
    time = np.arange(0, 10.4e-6, 0.5e-9)
    low, high = 1.19 + near, 1.21 - near
    vin = np.interp(time, [0, 2.2e-6, 2.25e-6, 4.25e-6, 4.3e-6, 6.3e-6, 6.35e-6, 8.35e-6, 8.4e-6, 10.4e-6],
                    [1.200, 1.200, low, low, high, high, 1.220, 1.220, 1.180, 1.180])
    late = np.interp(time - 60e-9, time, vin)
    above = np.where(late > 1.21, SUPPLY, 0.0)
    below = np.where(late < 1.19, SUPPLY, 0.0)
    return {"time": time, "in": vin, "above": above, "below": below}


def pulse(wave, name, start, width, level):
    span = (wave["time"] >= start) & (wave["time"] < start + width)
    wave[name] = wave[name].copy()
    wave[name][span] = level


def save(wave, path):
    table = np.column_stack([wave["time"], wave["in"], wave["above"], wave["below"]])
    np.savetxt(path, table, header="time in above below", comments="")
    return path


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


@pytest.mark.parametrize("near", [0.005, 0.0075])
def test_clean_hold_counts_zero(tmp_path, near):
    result = run(save(clean_wave(near), tmp_path / "hold.dat"))
    assert result.returncode == 0, result.stderr
    assert "false_pulses = 0" in result.stdout


@pytest.mark.parametrize("name, start, level, part", [
    ("above", 1.0e-6, SUPPLY, "inside_pulses"),
    ("below", 1.5e-6, SUPPLY, "inside_pulses"),
    ("below", 3.0e-6, SUPPLY, "inside_pulses"),
    ("above", 5.0e-6, SUPPLY, "inside_pulses"),
    ("above", 7.0e-6, 0.0, "above_drops"),
    ("below", 9.0e-6, 0.0, "below_drops"),
    ("below", 7.5e-6, SUPPLY, "other_pulses"),
    ("above", 9.5e-6, SUPPLY, "other_pulses"),
])
def test_each_fault_lands_in_its_part(name, start, level, part):
    wave = clean_wave()
    pulse(wave, name, start, 20e-9, level)
    parts = hold.count(wave)
    assert parts[part] == 1
    assert sum(parts.values()) == 1


def test_one_nanosecond_pulse_counts():
    wave = clean_wave()
    pulse(wave, "below", 3.2e-6, 1e-9, SUPPLY)
    assert hold.count(wave)["inside_pulses"] == 1


def test_missing_hold_level_fails():
    wave = clean_wave()
    wave["in"] = np.where(np.abs(wave["in"] - 1.205) < 0.001, 1.200, wave["in"])
    with pytest.raises(hold.MeasureError, match="never holds 1.2050 or 1.2025 V"):
        hold.count(wave)


def test_near_hold_at_the_hot_level_counts_its_pulse():
    wave = clean_wave(0.0075)
    pulse(wave, "below", 3.2e-6, 2e-9, SUPPLY)
    assert hold.count(wave)["inside_pulses"] == 1


def test_pulse_before_the_first_microsecond_is_start_up():
    wave = clean_wave()
    pulse(wave, "below", 0.6e-6, 100e-9, SUPPLY)
    pulse(wave, "below", 1.1e-6, 2e-9, SUPPLY)
    assert hold.count(wave)["inside_pulses"] == 1


def test_two_pulses_count_two():
    wave = clean_wave()
    pulse(wave, "above", 1.2e-6, 20e-9, SUPPLY)
    pulse(wave, "above", 1.8e-6, 20e-9, SUPPLY)
    assert hold.count(wave)["inside_pulses"] == 2


def test_swapped_outputs_fail_the_hold():
    wave = clean_wave()
    wave["above"], wave["below"] = wave["below"], wave["above"]
    parts = hold.count(wave)
    assert parts["above_drops"] >= 1 and parts["below_drops"] >= 1


def test_never_asserted_counts(tmp_path):
    wave = clean_wave()
    wave["above"] = np.zeros_like(wave["above"])
    assert hold.count(wave)["above_drops"] == 1


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "absent.dat").returncode != 0


@pytest.mark.parametrize("case", ["hold_garbled.dat", "hold_no_levels.dat"])
def test_garbled_input_fails(case):
    assert run(CASES / case).returncode != 0


def test_bad_row_is_named():
    result = run(CASES / "hold_bad_row.dat")
    assert result.returncode != 0
    assert "line 101 is not numeric" in result.stderr
