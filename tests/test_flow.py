# ==============================================================================
# test_flow.py  tests of the flow script's report reading
# ==============================================================================

import os
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT, figures, failed

BASE = "sky130hd/step_ctrl/base"


def reports(folder, slow="flow_timing_slow.log", fast="flow_timing_fast.log",
            drc="flow_route_drc.rpt", metrics="flow_route.json"):
    """Lay out case files where run.sh expects the flow's reports."""
    places = {
        drc: folder / "orfs" / "reports" / BASE / "5_route_drc.rpt",
        metrics: folder / "orfs" / "logs" / BASE / "5_2_route.json",
        slow: folder / "timing_slow.log",
        fast: folder / "timing_fast.log",
    }
    for case, place in places.items():
        if case is None:
            continue
        place.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, place)
    return folder


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), "figures"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_clean_reports_give_the_worse_corner(tmp_path):
    values = figures(run(reports(tmp_path)))
    assert values["route_violations"] == 2
    assert values["setup_slack_ns"] == pytest.approx(9.39914928048109)
    assert values["hold_slack_ns"] == pytest.approx(0.1649858352191397)


def test_garbled_timing_log_fails(tmp_path):
    assert failed(run(reports(tmp_path, fast="flow_timing_garbled.log")))


def test_bad_slack_value_is_named(tmp_path):
    result = run(reports(tmp_path, fast="flow_timing_bad_value.log"))
    assert failed(result)
    assert "no single hold_slack in" in result.stderr
    assert "timing_fast.log" in result.stderr


def test_truncated_drc_report_fails(tmp_path):
    folder = reports(tmp_path)
    report = folder / "orfs" / "reports" / BASE / "5_route_drc.rpt"
    report.write_text("\n".join(report.read_text().splitlines()[:3]) + "\n")
    assert failed(run(folder))


@pytest.mark.parametrize("missing", ["slow", "drc", "metrics"])
def test_missing_report_fails(tmp_path, missing):
    assert failed(run(reports(tmp_path, **{missing: None})))
