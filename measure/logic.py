#!/usr/bin/env python3
# ==============================================================================
# logic.py  controller bench and reset test around the model
# ==============================================================================

import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

from common import MeasureError, run

ROOT = Path(__file__).resolve().parents[1]

CONTROLLER = ROOT / "rtl" / "step_ctrl.sv"
MODEL      = ROOT / "model" / "vashi_model.sv"
PARAMETERS = ROOT / "model" / "params" / "tt"
BENCHES    = ROOT / "benches" / "logic"

COMPILE_SECONDS = 300
RUN_SECONDS     = 1200

# figures each bench must print, exactly once
PRINTED = {
    "step_ctrl_bench": ("failures", "checks"),
    "reset_bench":     ("reset_samples", "reset_unknowns"),
}

# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------

def figures(text, names, bench):
    """Integer figures printed as 'name = N'. Any other line naming a figure is garbled."""
    found = {}
    for line in text.splitlines():
        for name in names:
            if not re.match(rf"\s*{name}\b", line):
                continue
            match = re.fullmatch(rf"{name} = (\d+)", line.strip())
            if not match:
                raise MeasureError(f"{bench}: garbled figure line {line.strip()!r}")
            if name in found:
                raise MeasureError(f"{bench}: {name} printed more than once")
            found[name] = int(match[1])
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{bench}: no {', '.join(missing)} line")
    return found


def fail_lines(text):
    return [line for line in text.splitlines() if line.startswith("FAIL")]


def judge(bench, text):
    """Figures of one bench, checked against its FAIL lines."""
    found = figures(text, PRINTED[bench], bench)
    failed = len(fail_lines(text))
    if bench == "step_ctrl_bench" and failed != found["failures"]:
        raise MeasureError(f"{bench}: {failed} FAIL lines, but failures = {found['failures']}")
    if bench == "reset_bench":
        if found["reset_samples"] == 0:
            raise MeasureError(f"{bench}: no output was sampled")
        if (failed > 0) != (found["reset_unknowns"] > 0):
            raise MeasureError(f"{bench}: {failed} FAIL lines, but reset_unknowns = "
                               f"{found['reset_unknowns']}")
    return found


# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if not path:
        raise MeasureError(f"{name} is not on PATH")
    return path


def call(command, log, seconds, what):
    try:
        done = subprocess.run(command, cwd=log.parent, capture_output=True, text=True,
                              timeout=seconds)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{what} timed out after {seconds} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-10:])
        raise MeasureError(f"{what} failed with exit code {done.returncode}; see {log}\n{tail}")
    return done


def simulate(bench, folder):
    image = folder / f"{bench}.vvp"
    sources = [BENCHES / f"{bench}.sv", MODEL, CONTROLLER]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing or not (PARAMETERS / "vashi_params.svh").is_file():
        raise MeasureError(f"missing source(s): {', '.join(missing) or PARAMETERS}")

    call([tool("iverilog"), "-g2012", "-I", str(PARAMETERS), "-o", str(image),
          *map(str, sources)], folder / f"{bench}.compile.log", COMPILE_SECONDS,
         f"compiling {bench}")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = call([tool("vvp"), "-n", str(image)], folder / f"{bench}.log", RUN_SECONDS,
                f"running {bench}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    # relayed under the bench's name, so no line reads as a figure of this script
    for line in (done.stdout + done.stderr).splitlines():
        print(f"{bench}: {line}")
    print(f"{bench}: {seconds:.1f} s of CPU")
    return judge(bench, done.stdout)


def main(arguments):
    if arguments:
        raise MeasureError(f"takes no arguments, got {len(arguments)}")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    folder = Path(folder).resolve()
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder")

    controller = simulate("step_ctrl_bench", folder)
    reset = simulate("reset_bench", folder)

    print(f"failures = {controller['failures']}")
    print(f"checks = {controller['checks']}")
    print(f"reset_unknowns = {reset['reset_unknowns']}")


if __name__ == "__main__":
    run(main)
