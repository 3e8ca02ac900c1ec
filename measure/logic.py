# ==============================================================================
# logic.py                  logic bench and reset test in Icarus
# ==============================================================================
"""The logic bench runs rtl/etaram_cal.sv against the real-number model with
the typical corner's parameters from tests/cases/model_params_tt.txt, and
the reset test runs the state machine alone. Both are self-checking; this
command builds them, runs them and prints their counts."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from measure import simulate
from measure.wave import MeasureError

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "tests" / "cases" / "model_params_tt.txt"
CASES = ROOT / "tests" / "cases" / "logic_windows.txt"
TIMEOUT_S = 300

BENCHES = {
    "logic_bench": [ROOT / "model" / "etaram_model.sv", ROOT / "rtl" / "etaram_cal.sv",
                    ROOT / "benches" / "logic_bench.sv"],
    "logic_reset": [ROOT / "rtl" / "etaram_cal.sv", ROOT / "benches" / "logic_reset.sv"],
}
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasureError(f"{name} is not installed")
    return path


def build(name, folder):
    image = Path(folder) / f"{name}.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-I", str(ROOT / "rtl"), "-I", str(ROOT / "benches"),
               "-o", str(image)] + [str(source) for source in BENCHES[name]]
    done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    if done.returncode != 0 or not image.is_file():
        raise MeasureError(f"iverilog failed on {name}: {(done.stderr or done.stdout).strip()}")
    return image


def run(image, arguments=()):
    done = subprocess.run([tool("vvp"), "-n", str(image), *arguments], capture_output=True, text=True,
                          timeout=TIMEOUT_S)
    text = done.stdout + done.stderr
    if done.returncode != 0 or "FATAL" in text or "$finish called" not in text:
        raise MeasureError(f"{Path(image).name} did not finish: {text.strip()[-400:]}")
    return text


def figures(text, names):
    """The 'name = integer' lines of a bench's output, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise MeasureError(f"{match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in the bench's output")
    return found


def corner_line(text):
    match = re.search(r"^\* model parameters of corner (\S+)$", text, re.MULTILINE)
    if not match:
        raise MeasureError("the logic bench did not say which corner's parameters it used")
    return match.group(1)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/logic")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        for path in (PARAMETERS, CASES):
            if not path.is_file():
                raise MeasureError(f"{path}: no such file")
        bench = run(build("logic_bench", folder), [f"+model_params={PARAMETERS}", f"+cases={CASES}"])
        (folder / "logic_bench.log").write_text(bench)
        counts = figures(bench, ["checks", "failures", "unmodelled_reads"])
        corner = corner_line(bench)
        if counts["checks"] == 0:
            raise MeasureError("the logic bench made no check")
        reset = run(build("logic_reset", folder))
        (folder / "logic_reset.log").write_text(reset)
        counts |= figures(reset, ["unknown_outputs", "ready_after_reset"])
    except (MeasureError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"* logic bench: the state machine against the model with the parameters of corner "
          f"{corner}, from {PARAMETERS.relative_to(ROOT)}")
    for line in bench.splitlines() + reset.splitlines():
        if line.startswith("* "):
            print(line)
    # A read that the model could not evaluate is a failed check too
    print(f"failures = {counts['failures'] + counts['unmodelled_reads']}")
    print(f"checks = {counts['checks']}")
    print(f"unknown_outputs = {counts['unknown_outputs']}")
    print(f"ready_after_reset = {counts['ready_after_reset']}")
    print(simulate.tool_cpu_line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
