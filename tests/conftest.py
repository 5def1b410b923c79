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
