# ==============================================================================
# test_datasheet.py  tests of the datasheet's tables and README results
# ==============================================================================

import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402

RUNS = CASES / "datasheet_run"
LABEL = "test run"
README = """# VASHI

Text before.

<!-- results: written by doc/datasheet.py, not by hand -->
old table
<!-- end of results -->

Text after.
"""


@pytest.fixture
def project(monkeypatch):
    monkeypatch.chdir(ROOT)


def by_name(found):
    return {row[0]: row for _, rows in found for row in rows}


def config_of(tmp_path, text, limits=""):
    (tmp_path / "spare.limits.toml").write_text('kind = "models"\n' + limits)
    (tmp_path / "spare.toml").write_text(f'include = "{tmp_path / "spare.limits.toml"}"\n' + text)
    return datasheet.Config(tmp_path / "spare.toml")


# ------------------------------------------------------------------------------
# Rows of the sign-off configurations
# ------------------------------------------------------------------------------

def test_rows_carry_limit_figures_status_and_netlist(project):
    rows = by_name(datasheet.results(RUNS, LABEL))
    assert rows["static_low"] == ["static_low", "at least 1.17 V", "1.195", "1.195", "1.196", "met",
                                  "extracted core, test run"]
    assert rows["model_undershoot"][2:] == ["1.769", "3.518", "-4.044", "met",
                                            "model and extracted core, test run"]
    assert rows["coupling"][-1] == "schematic, test run"


def test_report_verdict_and_pending_list(project):
    rows = by_name(datasheet.results(RUNS, LABEL))
    assert rows["undershoot"][5] == "not met, pending"
    assert rows["undershoot_stretch"][2:] == ["194.9", "--", "--", "stretch, not met",
                                              "extracted core, test run"]


def test_status_without_report_item_is_judged_from_the_limits(project):
    rows = by_name(datasheet.results(RUNS, LABEL))
    assert rows["quiescent"][2:6] == ["48.05", "--", "--", "met"]
    assert rows["charge_pump pump_down"][2:6] == ["55.18", "43.14", "68.25", "met"]


def test_rows_not_run_show_as_such(project):
    rows = by_name(datasheet.results(RUNS, LABEL))
    assert rows["hold_pulses"][2:6] == ["not run", "not run", "not run", "not run"]
    assert rows["charge_pump pump_up"][1:6] == ["32.5 to 67.5 uA", "44.1", "not run", "not run",
                                                "not run at every corner"]
    assert rows["phase_gen phase_gap"][2:5] == ["not run", "7.899", "not run"]


def test_samples_and_settings_give_a_range(project):
    rows = by_name(datasheet.results(RUNS, LABEL))
    assert rows["threshold_error"][2] == "2.119 to 3.739"
    assert rows["enable_phase"][2:5] == ["not run", "4.95 to 4.951", "not run"]


def test_every_configured_row_appears_once(project):
    found = datasheet.results(RUNS, LABEL)
    for config, rows in found:
        prefix = "" if config.name == "vashi" else f"{config.name} "
        assert [row[0] for row in rows] == [prefix + spec["name"] for spec in config.rows]
    assert found[0][0].name == "vashi"


def test_model_rows_from_another_run(project, tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                  "model_undershoot,tt,30,mV,schematic\n")
    rows = by_name(datasheet.results(RUNS, LABEL, tmp_path, "model run"))
    assert rows["model_undershoot"][2:] == ["30", "not run", "not run", "not met",
                                            "model and extracted core, model run"]
    assert rows["static_low"][-1] == "extracted core, test run"


def test_new_bench_and_row_are_taken_generically(tmp_path):
    deck = tmp_path / "assist.sp"
    deck.write_text("* assist\nxdut vout vg\n+ en vss transient_assist\n")
    config = config_of(tmp_path, f'[[bench]]\nname = "assist"\ndeck = "{deck}"\n',
                       '[[spec]]\nname = "assist_gain"\nfigure = "assist.gain_ms"\nmin = 1\n'
                       '[[spec]]\nname = "matrix_crossings"\nfigure = "matrix.crossings"\nmax = 1\n')
    (tmp_path / "run" / "spec").mkdir(parents=True)
    (tmp_path / "run" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nassist_gain,tt,0.5,mS,schematic\n"
        "assist_gain,ss_cold,1.5,mS,schematic\nassist_gain,ff_hot,2,mS,schematic\n")
    rows = {row[0]: row for row in datasheet.config_rows(config, tmp_path / "run", LABEL)}
    assert rows["spare assist_gain"][2:] == ["0.5", "1.5", "2", "not met", "schematic, test run"]
    assert rows["spare matrix_crossings"][5:] == ["not run", "no bench, test run"]


# ------------------------------------------------------------------------------
# Limits and netlists
# ------------------------------------------------------------------------------

def test_three_sigma_rows_are_judged_about_the_mean():
    row = {"min": -10, "max": 10, "statistic": "3sigma"}
    assert datasheet.within(row, [0, 2, 4])
    assert not datasheet.within(row, [0, 4, 8])
    assert datasheet.within({"max": 10}, [9.9])
    assert not datasheet.within({"min": 0}, [-0.1])


def test_deck_cells_follow_includes_and_continuations(tmp_path):
    (tmp_path / "rig.inc").write_text("xdut vin 0 vout vref clk en load_on above below vashi_ldo\n")
    (tmp_path / "bench.sp").write_text("* bench\n.include rig.inc\nxa in ref\n+ en w=1 cmp_pair\n"
                                       "rload vout 0 1k\n")
    assert datasheet.deck_cells(tmp_path / "bench.sp") == {"vashi_ldo", "cmp_pair"}


def test_netlist_of_each_kind_of_bench(project, tmp_path):
    macro = datasheet.configurations()[0]
    (tmp_path / "block.sp").write_text("* bench\nxa a b cmp_pair\nxb a b pass_stage\n")
    assert datasheet.netlist(macro, {"name": "step", "deck": "benches/step.sp"}) == "extracted core"
    assert datasheet.netlist(macro, {"name": "hold", "deck": "benches/hold.sp"}) == "extracted layout"
    assert datasheet.netlist(macro, {"name": "new", "deck": str(tmp_path / "block.sp")}) == \
        "extracted layout and schematic"
    assert datasheet.netlist(macro, {"name": "model", "command": "python3 model/bench.py"}) == \
        "model and extracted core"


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def test_unbounded_figures_leave_out_the_bound_ones(project):
    macro = datasheet.configurations()[0]
    text = datasheet.unbounded_table(macro, RUNS / "vashi", LABEL)
    assert "Gate swing dVg, 0.5 to 10 mA (mV)\n     - 41.2\n     - not run" in text
    assert "step.phase_spread_mv" in text
    assert "step.undershoot_mv" not in text
    assert "something" not in text


def test_model_table_puts_the_compared_figures_first(project):
    text = datasheet.model_table(RUNS / "vashi", LABEL)
    names = [line.split("- ", 1)[1] for line in text.splitlines() if line.startswith("   * - ")]
    assert names[1:4] == ["Model less transistors, undershoot (mV)", "Model undershoot, 0.5 to 10 mA (mV)",
                          "Transistor undershoot, same run (mV)"]
    assert "assist_gain_ms" in names
    assert "Cc (pF)\n     - 155.7\n     - 157.1\n     - not run" in text


def test_model_table_says_the_model_holds_the_assist(project):
    text = datasheet.model_table(RUNS / "vashi", LABEL)
    lead = text.split(".. list-table::")[0]
    assert "both halves of the transient assist" in lead


def test_model_table_without_a_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no model bench run"):
        datasheet.model_table(tmp_path, LABEL)


# ------------------------------------------------------------------------------
# README and bad inputs
# ------------------------------------------------------------------------------

def test_readme_table_replaces_only_its_part(project):
    rows = [row for _, found in datasheet.results(RUNS, LABEL) for row in found]
    text = datasheet.readme(README, rows)
    assert text.startswith("# VASHI\n\nText before.\n\n")
    assert text.endswith("<!-- end of results -->\n\nText after.\n")
    assert "old table" not in text
    lines = [line for line in text.splitlines() if line.startswith("| ")]
    assert lines[0].split("|")[1].strip() == "Row"
    assert len(lines) == 1 + len(rows)
    static = next(line for line in lines if line.startswith("| static_low "))
    assert [cell.strip() for cell in static.split("|")[1:-1]] == \
        ["static_low", "at least 1.17 V", "1.195", "1.195", "1.196", "met", "extracted core, test run"]
    assert datasheet.readme(text, rows) == text


def test_readme_without_marks_fails(project):
    with pytest.raises(datasheet.DatasheetError, match="results marks"):
        datasheet.readme("# VASHI\n", [])


def test_project_readme_holds_the_marks(project):
    text = (ROOT / "README.md").read_text()
    assert all(text.count(mark) == 1 for mark in datasheet.MARKS)


def test_bad_value_row_is_named():
    with pytest.raises(datasheet.DatasheetError, match="line 3 is not a row, corner and value"):
        datasheet.values(CASES / "datasheet_bad_run")


def test_report_without_spec_items_fails(tmp_path):
    (tmp_path / "report.json").write_text('{"checks": {}}')
    with pytest.raises(datasheet.DatasheetError, match="holds no spec items"):
        datasheet.verdicts(tmp_path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="values.csv is missing"):
        datasheet.values(tmp_path)
