import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
CASES = os.path.join(ROOT, "tests", "cases")


def run_without_tools(script, folder):
    """Run a bench script with an empty PATH, so that every tool it calls is missing."""
    return subprocess.run([sys.executable, script],
                          env={**os.environ, "SIGNOFF_DIR": str(folder), "PATH": str(folder)},
                          capture_output=True, text=True)


def run_post(script, case):
    """Run a post script on a case folder of tests/cases as its run folder."""
    environment = dict(os.environ, SIGNOFF_DIR=os.path.join(CASES, case))
    return subprocess.run([sys.executable, script], capture_output=True, text=True, env=environment)


def printed(output):
    """Figures that a post script printed as 'name = value' lines."""
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}
