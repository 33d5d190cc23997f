# ==============================================================================
# test_logic.py  tests of the logic bench script
# ==============================================================================

import os
import stat
import sys

import pytest

from conftest import CASES, ROOT, failed, run_measure

sys.path.insert(0, str(ROOT / "measure"))

import logic  # noqa: E402
from common import MeasureError  # noqa: E402


def text(case):
    return (CASES / case).read_text()


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def test_clean_bench_figures():
    assert logic.judge("step_ctrl_bench", text("logic_bench_clean.log")) == \
        {"checks": 810, "failures": 0}


def test_failures_match_their_lines():
    assert logic.judge("step_ctrl_bench", text("logic_bench_failing.log"))["failures"] == 2


def test_clean_reset_figures():
    assert logic.judge("reset_bench", text("logic_reset_clean.log")) == \
        {"reset_samples": 31540, "reset_unknowns": 0}


def test_unknowns_are_counted():
    assert logic.judge("reset_bench", text("logic_reset_unknown.log"))["reset_unknowns"] == 1


@pytest.mark.parametrize("bench, case", [
    ("step_ctrl_bench", "logic_bench_garbled.log"),
    ("step_ctrl_bench", "logic_bench_no_checks.log"),
    ("step_ctrl_bench", "logic_bench_twice.log"),
    ("step_ctrl_bench", "logic_bench_unmatched.log"),
    ("step_ctrl_bench", "logic_reset_clean.log"),
    ("reset_bench", "logic_reset_garbled.log"),
    ("reset_bench", "logic_reset_no_samples.log"),
    ("reset_bench", "logic_bench_clean.log"),
])
def test_bad_output_is_refused(bench, case):
    with pytest.raises(MeasureError):
        logic.judge(bench, text(case))


@pytest.mark.parametrize("bench, case, line", [
    ("step_ctrl_bench", "logic_bench_garbled.log", "failures = 0x"),
    ("reset_bench", "logic_reset_garbled.log", "reset_unknowns ="),
])
def test_garbled_line_is_named(bench, case, line):
    with pytest.raises(MeasureError, match=f"garbled figure line '{line}'"):
        logic.judge(bench, text(case))


# ------------------------------------------------------------------------------
# Whole script with stand-in simulators
# ------------------------------------------------------------------------------

def stand_in(folder, name, body):
    path = folder / name
    path.write_text("#!/bin/bash\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)


@pytest.fixture
def tools(tmp_path, monkeypatch):
    """iverilog and vvp stand-ins: vvp prints the case named for its bench."""
    folder = tmp_path / "tools"
    folder.mkdir()
    stand_in(folder, "iverilog",
             'while [ $# -gt 0 ]; do [ "$1" = -o ] && touch "$2"; shift; done\n'
             'exit ${COMPILE_EXIT:-0}\n')
    stand_in(folder, "vvp",
             'case "$2" in\n'
             '  *step_ctrl_bench.vvp) cat "$STEP_CASE" ;;\n'
             '  *reset_bench.vvp)     cat "$RESET_CASE" ;;\n'
             'esac\n'
             'sleep ${RUN_SLEEP:-0}\n'
             'exit ${RUN_EXIT:-0}\n')
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("STEP_CASE", str(CASES / "logic_bench_clean.log"))
    monkeypatch.setenv("RESET_CASE", str(CASES / "logic_reset_clean.log"))
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    return run_folder


def printed_figures(result):
    """Figure lines of the script, leaving out the relayed bench output."""
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if line.startswith(tuple(f"{bench}:" for bench in logic.PRINTED)):
            continue
        name, _, value = line.partition(" = ")
        assert name not in values, f"{name} printed twice"
        values[name] = int(value)
    return values


def test_script_prints_the_three_figures(tools):
    values = printed_figures(run_measure("logic.py", signoff_dir=tools))
    assert values == {"failures": 0, "checks": 810, "reset_unknowns": 0}


def test_relayed_lines_carry_their_bench(tools):
    result = run_measure("logic.py", signoff_dir=tools)
    relayed = [line for line in result.stdout.splitlines() if line.startswith("step_ctrl_bench:")]
    assert "step_ctrl_bench: checks = 810" in relayed


@pytest.mark.parametrize("setting, value", [
    ("STEP_CASE", str(CASES / "logic_bench_garbled.log")),
    ("STEP_CASE", str(CASES / "logic_bench_no_checks.log")),
    ("RESET_CASE", str(CASES / "logic_reset_garbled.log")),
    ("RESET_CASE", str(CASES / "logic_reset_no_samples.log")),
    ("COMPILE_EXIT", "1"),
    ("RUN_EXIT", "1"),
])
def test_script_fails(tools, monkeypatch, setting, value):
    monkeypatch.setenv(setting, value)
    assert failed(run_measure("logic.py", signoff_dir=tools))


def test_time_out_fails(tools, monkeypatch):
    monkeypatch.setenv("RUN_SLEEP", "5")
    monkeypatch.setenv("SIGNOFF_DIR", str(tools))
    monkeypatch.setattr(logic, "RUN_SECONDS", 1)
    with pytest.raises(MeasureError, match="timed out"):
        logic.main([])


def test_missing_run_folder_fails():
    assert failed(run_measure("logic.py"))
