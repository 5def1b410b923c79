"""Reset test of the trim-search logic in Icarus: outputs left unknown after each reset.

With --netlist, the same testbench runs a routed gate-level netlist on the kit's cell models.
"""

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


def cell_models():
    """Functional Verilog models of the standard cells, from the kit under PDK_ROOT."""
    folder = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    models = [os.path.join(folder, name) for name in ("primitives.v", "sky130_fd_sc_hd.v")]
    for path in models:
        if not os.path.isfile(path):
            raise MeasureError(f"no cell models: {path}")
    return models


def gate_sources(netlist):
    if not os.path.isfile(netlist):
        raise MeasureError(f"no netlist: {netlist}")
    return [netlist, *cell_models(), SOURCES[1]]


GATE_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-DGATE_LEVEL"]


def run(folder, sources=SOURCES, defines=()):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} not found")
    compiled = os.path.join(folder, "trim_reset.vvp")
    build = subprocess.run(["iverilog", "-g2012", *defines, "-o", compiled, *sources], capture_output=True, text=True)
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
        if len(sys.argv) == 3 and sys.argv[1] == "--netlist":
            sources, defines = gate_sources(sys.argv[2]), GATE_DEFINES
        elif len(sys.argv) == 1:
            sources, defines = SOURCES, ()
        else:
            raise MeasureError("usage: trim_reset.py [--netlist ROUTED.v]")
        if folder:
            result = run(folder, sources, defines)
        else:
            with tempfile.TemporaryDirectory() as scratch:
                result = run(scratch, sources, defines)
    except MeasureError as error:
        fail(str(error))
    for name, value in result.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
