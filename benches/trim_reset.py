"""Reset test of the trim-search logic in Icarus: outputs left unknown after each reset."""

import os
import re
import shutil
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasureError, fail  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "rtl", "trim_search.sv"), os.path.join(ROOT, "benches", "trim_reset_tb.sv")]
FIGURES = ("unknown_outputs", "wrong_reset_outputs")
LOG = "trim_reset.log"


def parse(text):
    """Figures of one vvp run; the run must have reached its end and reported no error."""
    lines = text.splitlines()
    errors = [line for line in lines if line.startswith("error")]
    if errors:
        raise MeasureError(f"the testbench reports: {errors[0]}")
    if "end of reset test" not in lines:
        raise MeasureError("the testbench did not reach its end")
    samples = [re.fullmatch(r"samples checked: (\d+)", line) for line in lines]
    samples = [match for match in samples if match]
    if len(samples) != 1 or int(samples[0].group(1)) == 0:
        raise MeasureError("no count of checked samples")
    result = {}
    for name in FIGURES:
        found = [re.fullmatch(rf"{name} = (\d+)", line) for line in lines if line.startswith(f"{name} ")]
        if len(found) != 1 or not found[0]:
            raise MeasureError(f"{name}: expected one line '{name} = N'")
        result[name] = int(found[0].group(1))
    return result


def run(folder, sources=SOURCES):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} not found")
    compiled = os.path.join(folder, "trim_reset.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-o", compiled, *sources], capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"iverilog failed: {build.stderr.strip()}")
    simulation = subprocess.run(["vvp", "-n", compiled], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, LOG), "w") as handle:
        handle.write(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        raise MeasureError(f"vvp failed with exit code {simulation.returncode}")
    return parse(simulation.stdout)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if folder:
            result = run(folder)
        else:
            with tempfile.TemporaryDirectory() as scratch:
                result = run(scratch)
    except MeasureError as error:
        fail(str(error))
    for name, value in result.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
