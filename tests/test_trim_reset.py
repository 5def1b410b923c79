import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, run_without_tools

import trim_reset  # noqa: E402
from waveform import MeasureError  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "trim_reset.py")
RTL = os.path.join(ROOT, "rtl", "trim_search.sv")
TESTBENCH = os.path.join(ROOT, "benches", "trim_reset_tb.sv")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_known_answer():
    assert trim_reset.parse(read_case("trim_reset_clean.txt")) == {"unknown_outputs": 3, "wrong_reset_outputs": 1}


@pytest.mark.parametrize(
    "name",
    [
        "trim_reset_garbled.txt",
        "trim_reset_truncated.txt",
        "trim_reset_error.txt",
        "trim_reset_twice.txt",
        "trim_reset_no_samples.txt",
    ],
)
def test_bad_output_fails(name):
    with pytest.raises(MeasureError):
        trim_reset.parse(read_case(name))


def test_empty_output_fails():
    with pytest.raises(MeasureError):
        trim_reset.parse("")


def test_clean_logic(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.splitlines() == ["unknown_outputs = 0", "wrong_reset_outputs = 0"]
    assert (tmp_path / trim_reset.LOG).is_file()


@pytest.mark.parametrize(
    "old, new, figure",
    [
        ("            done     <= 1'b0;\n        end else if (!busy)", "        end else if (!busy)", "unknown_outputs"),
        ("            code     <= 4'b1000;\n            position", "            code     <= 4'b1001;\n            position", "wrong_reset_outputs"),
    ],
)
def test_reset_slips_are_counted(tmp_path, old, new, figure):
    with open(RTL) as handle:
        text = handle.read()
    assert text.count(old) == 1
    changed = tmp_path / "trim_search.sv"
    changed.write_text(text.replace(old, new))
    result = trim_reset.run(str(tmp_path), [str(changed), TESTBENCH])
    assert result[figure] > 0


def test_missing_tool_fails(tmp_path):
    done = run_without_tools(SCRIPT, tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_failed_compile_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module trim_search(\n")
    with pytest.raises(MeasureError):
        trim_reset.run(str(tmp_path), [str(broken), TESTBENCH])
