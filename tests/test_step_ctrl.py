# ==============================================================================
# test_step_ctrl.py  controller logic bench in Icarus
# ==============================================================================

import re
import shutil
import subprocess

from conftest import CASES, ROOT

SOURCES = [CASES / "step_ctrl_tb.sv", ROOT / "rtl" / "step_ctrl.sv"]


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def test_bench(tmp_path):
    image = tmp_path / "step_ctrl_tb.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), *map(str, SOURCES)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run([tool("vvp"), "-n", str(image)],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr

    figures = dict(re.findall(r"^(checks|failures) = (\d+)$", result.stdout, re.MULTILINE))
    failures = [line for line in result.stdout.splitlines() if line.startswith("FAIL")]
    assert "checks" in figures and "failures" in figures, result.stdout
    assert int(figures["checks"]) > 0, "the bench made no checks"
    assert int(figures["failures"]) == 0 and not failures, "\n".join(failures)


def test_lint(tmp_path):
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--Mdir", str(tmp_path),
                             "--top-module", "step_ctrl_cosim",
                             str(ROOT / "rtl" / "step_ctrl_cosim.sv"),
                             str(ROOT / "rtl" / "step_ctrl.sv")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
