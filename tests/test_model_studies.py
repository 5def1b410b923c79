import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "studies"))

from model_column import trim_figures
from trim_settle import settling
from waveform import MeasureError


def test_trim_figures_of_an_even_table():
    codes = list(range(-8, 8))
    vout = [1.8 * (1 + 0.006 * code) for code in codes]
    figures = trim_figures(codes, vout)
    assert figures["span_down_pct"] == pytest.approx(4.8)
    assert figures["span_up_pct"] == pytest.approx(4.2)
    assert figures["step_min_pct"] == pytest.approx(0.6)
    assert figures["monotonic"] == 1


def test_trim_figures_find_the_smallest_and_largest_step_in_either_order():
    codes = list(range(-8, 8))
    vout = [1.8 * (1 + 0.006 * code) for code in codes]
    vout[3] += 0.0018
    figures = trim_figures(codes, vout)
    assert figures["step_max_pct"] == pytest.approx(0.7, abs=1e-6)
    assert figures["step_min_pct"] == pytest.approx(0.5, abs=1e-6)
    vout[3] -= 2 * 0.0018
    figures = trim_figures(codes, vout)
    assert figures["step_max_pct"] == pytest.approx(0.7, abs=1e-6)
    assert figures["step_min_pct"] == pytest.approx(0.5, abs=1e-6)


def test_trim_figures_of_a_swapped_pair_are_not_monotonic():
    codes = list(range(-8, 8))
    vout = [1.8 * (1 + 0.006 * code) for code in codes]
    vout[5], vout[6] = vout[6], vout[5]
    assert trim_figures(codes, vout)["monotonic"] == 0


def test_trim_figures_need_every_code():
    with pytest.raises(MeasureError):
        trim_figures(list(range(-8, 7)), [1.8] * 15)


def write_settle(path, tau):
    lines = ["time v(vout)"]
    time = 0.0
    while time < 3e-3:
        vout = 1.8 if time < 500e-6 else 1.71 + 0.09 * math.exp(-(time - 500e-6) / tau)
        lines.append(f"{time:.9e} {vout:.9e}")
        time += 1e-6
    path.write_text("\n".join(lines) + "\n")


def test_settling_of_a_known_exponential(tmp_path):
    path = tmp_path / "settle.txt"
    write_settle(path, 100e-6)
    settle, before, after = settling(str(path), 0.006)
    band = 0.25 * 0.006 * after
    assert settle == pytest.approx(100e-6 * math.log(0.09 / band), rel=0.02)
    assert before == pytest.approx(1.8)
    write_settle(path, 200e-6)
    assert settling(str(path), 0.006)[0] == pytest.approx(2 * settle, rel=0.02)


def test_settling_without_samples_before_the_change_fails(tmp_path):
    path = tmp_path / "late.txt"
    path.write_text("time v(vout)\n6e-4 1.8\n7e-4 1.8\n8e-4 1.8\n")
    with pytest.raises(MeasureError):
        settling(str(path), 0.006)
