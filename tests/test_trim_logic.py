import os
import sys

import pytest

from conftest import CASES, ROOT, run_without_tools

import trim_logic  # noqa: E402
from waveform import MeasureError  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "trim_logic.py")
STEP = 1.8 * 0.0062


def case(name):
    return os.path.join(CASES, name)


def linear_codes(mid=1.8, step=STEP):
    return [mid + step * code for code in trim_logic.CODES]


def test_read_dc():
    vout = trim_logic.read_dc(case("trim_logic_dc.txt"))
    assert vout[0] == pytest.approx(1.8 * (1 - 8 * 0.0062), abs=1e-6)
    assert vout[8] == pytest.approx(1.8, abs=1e-6)
    assert vout[-1] == pytest.approx(1.8 * (1 + 7 * 0.0062), abs=1e-6)


@pytest.mark.parametrize(
    "name",
    ["trim_logic_dc_garbled.txt", "trim_logic_dc_missing_code.txt", "trim_logic_dc_not_finite.txt", "trim_logic_dc_absent.txt"],
)
def test_bad_dc_table_fails(name):
    with pytest.raises(MeasureError):
        trim_logic.read_dc(case(name))


@pytest.mark.parametrize(
    "mid, expected",
    [
        (1.8, 0),
        (1.8 - 2.4 * STEP, 2),
        (1.8 - 2.6 * STEP, 3),
        (1.8 + 4.4 * STEP, -4),
        (1.8 + 4.6 * STEP, -5),
        (1.8 * 1.065, -8),
        (1.8 * 0.935, 7),
    ],
)
def test_expected_code_is_nearest(mid, expected):
    assert trim_logic.expected_code(linear_codes(mid)) == expected


def test_threshold_is_half_a_step_up():
    assert trim_logic.threshold(linear_codes(1.75)) == pytest.approx(1.8 + STEP / 2, abs=1e-9)


def test_falling_codes_fail():
    with pytest.raises(MeasureError):
        trim_logic.threshold(linear_codes(step=-STEP))


@pytest.mark.parametrize(
    "levels, code",
    [
        ([0, 0, 0, 0], 0),
        ([1.8, 0, 0, 0], 1),
        ([0, 0, 1.8, 0], 4),
        ([0, 0, 0, 1.8], -8),
        ([1.8, 1.8, 1.8, 0], 7),
        ([1.8, 1.8, 1.8, 1.8], -1),
        ([0, 1.8, 0, 1.8], -6),
    ],
)
def test_code_from_pins(levels, code):
    assert trim_logic.code_from_pins(levels, 1.8) == code


def test_level_between_rails_is_unknown():
    assert trim_logic.code_from_pins([0, 0.9, 0, 0], 1.8) is None


def waveform(done, trim):
    points = [0.0, 50e-6, 100e-6, 3e-3, 6.2e-3, 6.3e-3]
    data = {"v(vout)": [1.8] * 6, "v(done)": done}
    for bit in range(4):
        data[f"v(trim{bit})"] = [0.0] * 5 + [trim[bit]]
    return points, data


def test_outcome_known_answer():
    final, rise, early = trim_logic.outcome(*waveform([0, 0, 0, 0, 1.8, 1.8], [0, 0, 1.8, 1.8]), 1.8, 100e-6)
    assert final == -4
    assert rise == pytest.approx(6.2e-3)
    assert not early


@pytest.mark.parametrize("done", [[0] * 6, [0, 0, 0, 1.8, 1.8, 0]])
def test_done_missing_at_the_end(done):
    final, rise, early = trim_logic.outcome(*waveform(done, [0, 0, 0, 0]), 1.8, 100e-6)
    assert rise is None
    assert not early


def test_done_before_start_is_flagged():
    final, rise, early = trim_logic.outcome(*waveform([0, 1.8, 0, 0, 1.8, 1.8], [0, 0, 0, 0]), 1.8, 100e-6)
    assert early
    assert rise == pytest.approx(6.2e-3)


def test_wait_cycles(tmp_path):
    known = tmp_path / "known.sv"
    known.write_text("module m #(\n    parameter int WAIT_CYCLES = 2048\n) ();\nendmodule\n")
    assert trim_logic.wait_cycles(str(known)) == 2048
    changed = tmp_path / "logic.sv"
    changed.write_text("module m #(parameter WAIT = 3) ();\nendmodule\n")
    with pytest.raises(MeasureError):
        trim_logic.wait_cycles(str(changed))


def test_failed_deck_fails(tmp_path):
    (tmp_path / "broken.cir").write_text("broken deck\nx1 a b nothing\n.op\n.end\n")
    with pytest.raises(MeasureError):
        trim_logic.simulate("broken.cir", str(tmp_path))


def test_missing_tool_fails(tmp_path):
    done = run_without_tools(SCRIPT, tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout
