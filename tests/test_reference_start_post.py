import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

from reference_start_post import measure  # noqa: E402
from waveform import MeasureError  # noqa: E402


def case(name):
    return os.path.join(CASES, f"reference_start_{name}.txt")


def test_clean_ramp():
    figures = measure(case("clean"))
    assert figures["settle_us"] == pytest.approx(11.9, abs=0.01)
    assert figures["hold_release_us"] == pytest.approx(8.1, abs=0.01)
    assert figures["vref_final_v"] == pytest.approx(1.2)
    # first sample after the release: vref 0.744 V against 1.2 V, na and nb at half of vref
    assert figures["core_at_release_pct"] == pytest.approx(62.0, abs=0.01)


def test_last_excursion_below():
    assert measure(case("over_under"))["settle_us"] == pytest.approx(18.8, abs=0.01)


def test_last_excursion_above():
    assert measure(case("under_over"))["settle_us"] == pytest.approx(19.4, abs=0.01)


def test_last_release_counts():
    figures = measure(case("rehold"))
    assert figures["hold_release_us"] == pytest.approx(30.1, abs=0.01)
    assert figures["settle_us"] == pytest.approx(7.92, abs=0.01)


@pytest.mark.parametrize("name", ["stuck", "garbled", "false_op", "columns", "missing"])
def test_bad_input_fails(name):
    with pytest.raises(MeasureError):
        measure(case(name))


def run_post(folder):
    env = dict(os.environ)
    if folder is None:
        env.pop("SIGNOFF_DIR", None)
    else:
        env["SIGNOFF_DIR"] = str(folder)
    script = os.path.join(ROOT, "benches", "reference_start_post.py")
    return subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    shutil.copy(case("clean"), tmp_path / "reference_start.txt")
    result = run_post(tmp_path)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["settle_us"]) == pytest.approx(11.9, abs=0.01)
    assert float(lines["hold_release_us"]) == pytest.approx(8.1, abs=0.01)


def test_script_fails_without_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_fails_without_folder():
    result = run_post(None)
    assert result.returncode != 0
    assert result.stdout == ""
