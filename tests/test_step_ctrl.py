# ==============================================================================
# test_step_ctrl.py  controller lint in Verilator
# ==============================================================================

# The controller's benches are the sign-off's logic bench (measure/logic.py).

import shutil
import subprocess

from conftest import ROOT


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def test_lint(tmp_path):
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--Mdir", str(tmp_path),
                             "--top-module", "step_ctrl_cosim",
                             str(ROOT / "rtl" / "step_ctrl_cosim.sv"),
                             str(ROOT / "rtl" / "step_ctrl.sv")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
