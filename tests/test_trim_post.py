import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import trim_post  # noqa: E402
from waveform import MeasureError  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def run_post(tmp_path, name):
    if name is not None:
        shutil.copy(case(name), tmp_path / trim_post.RESULTS)
    return subprocess.run(
        [sys.executable, os.path.join(ROOT, "benches", "trim_post.py")],
        env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
        capture_output=True,
        text=True,
    )


def test_equal_steps():
    result = trim_post.figures(trim_post.read_codes(case("trim_equal.txt")))
    assert result["span_down_pct"] == pytest.approx(4.96, abs=1e-6)
    assert result["span_up_pct"] == pytest.approx(4.34, abs=1e-6)
    assert result["step_min_pct"] == pytest.approx(0.62, abs=1e-6)
    assert result["step_max_pct"] == pytest.approx(0.62, abs=1e-6)
    assert result["monotonic"] == 1
    assert result["vout_mid_v"] == pytest.approx(1.8, abs=1e-9)


def test_falling_law_gives_negative_figures():
    result = trim_post.figures([1.8 - 0.01116 * code for code in range(-8, 8)])
    assert result["span_down_pct"] == pytest.approx(-4.96, abs=1e-6)
    assert result["span_up_pct"] == pytest.approx(-4.34, abs=1e-6)
    assert result["step_min_pct"] == pytest.approx(-0.62, abs=1e-6)
    assert result["step_max_pct"] == pytest.approx(-0.62, abs=1e-6)
    assert result["monotonic"] == 0


@pytest.mark.parametrize(
    "name, down, up",
    [("trim_falling_early.txt", 4.14, 4.72), ("trim_falling_late.txt", 5.34, 3.52)],
)
def test_one_falling_step(name, down, up):
    result = trim_post.figures(trim_post.read_codes(case(name)))
    assert result["step_min_pct"] == pytest.approx(-0.2, abs=1e-6)
    assert result["step_max_pct"] == pytest.approx(1.0, abs=1e-6)
    assert result["span_down_pct"] == pytest.approx(down, abs=1e-6)
    assert result["span_up_pct"] == pytest.approx(up, abs=1e-6)
    assert result["monotonic"] == 0


@pytest.mark.parametrize(
    "name",
    [
        "trim_missing_code.txt",
        "trim_garbled.txt",
        "trim_not_finite.txt",
        "trim_unsettled.txt",
        "trim_short_check.txt",
        "trim_failed_point.txt",
        "trim_absent.txt",
    ],
)
def test_bad_input_fails(name):
    with pytest.raises(MeasureError):
        trim_post.read_codes(case(name))


def test_short_list_fails():
    with pytest.raises(MeasureError):
        trim_post.figures([1.8] * 15)


def test_main_prints_figures(tmp_path):
    done = run_post(tmp_path, "trim_equal.txt")
    assert done.returncode == 0
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["span_down_pct"]) == pytest.approx(4.96, abs=1e-4)
    assert float(printed["step_min_pct"]) == pytest.approx(0.62, abs=1e-4)
    assert printed["monotonic"] == "1"


@pytest.mark.parametrize("name", [None, "trim_missing_code.txt", "trim_garbled.txt", "trim_failed_point.txt"])
def test_main_fails_without_figures(tmp_path, name):
    done = run_post(tmp_path, name)
    assert done.returncode != 0
    assert " = " not in done.stdout
