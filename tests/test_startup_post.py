import os

import pytest

import startup_post
import waveform
from conftest import ROOT, printed, run_post

SCRIPT = os.path.join(ROOT, "benches", "startup_post.py")


def run(case):
    return run_post(SCRIPT, case)



def test_known_power_on():
    result = run("startup_settles")
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    # last exit from 1.800 V +- 18 mV is the fall through 1.818 V between 60 and 70 us
    assert figures["settle_us"] == pytest.approx(66.0, abs=0.01)
    assert figures["vout_peak"] == pytest.approx(1.85)
    assert figures["hold_release_us"] == pytest.approx(12.0)
    assert figures["rc_end_error_mv"] == pytest.approx(10.0)
    assert figures["clamp_on_end_v"] == pytest.approx(0.0)
    assert figures["clamp_release_us"] == pytest.approx(40.0)
    assert figures["clamp_by_comparator"] == 1


def test_garbled_waveform_fails():
    result = run("startup_garbled")
    assert result.returncode != 0
    assert "settle_us" not in result.stdout


def test_missing_operating_point_fails():
    result = run("startup_no_op")
    assert result.returncode != 0
    assert "settle_us" not in result.stdout


def test_missing_folder_fails():
    result = run("no_such_case")
    assert result.returncode != 0


def test_dead_reference_operating_point_fails(tmp_path):
    path = tmp_path / "startup_op.txt"
    path.write_text("vout_final = 2.0e-3\nrc_final = 3.3\n")
    with pytest.raises(waveform.MeasureError):
        startup_post.read_operating_point(str(path))


def test_hold_that_never_falls_fails():
    time = [0.0, 1e-6, 2e-6]
    data = {name: [1.8, 1.8, 1.8] for name in startup_post.COLUMNS}
    data["v(xdut.xcore.hold)"] = [0.0, 3.0, 3.3]
    with pytest.raises(waveform.MeasureError):
        startup_post.figures(time, data, {"vout_final": 1.8, "rc_final": 1.7})


def clamp_case(trip_at_release):
    time = [0.0, 10e-6, 20e-6, 30e-6, 40e-6]
    data = {name: [1.8] * 5 for name in startup_post.COLUMNS}
    data["v(xdut.xcore.hold)"] = [3.0, 3.0, 0.0, 0.0, 0.0]
    data["v(xdut.xcore.xpon.clamp_on)"] = [3.0, 3.0, 3.0, 0.0, 0.0]
    data["v(xdut.xcore.xpon.trip)"] = [0.0, 0.0, 0.0, trip_at_release, 3.0]
    return time, data


def test_clamp_released_by_comparator():
    time, data = clamp_case(3.0)
    result = startup_post.figures(time, data, {"vout_final": 1.8, "rc_final": 1.8})
    assert result["clamp_release_us"] == pytest.approx(30.0)
    assert result["clamp_by_comparator"] == 1


def test_clamp_released_by_timer():
    time, data = clamp_case(0.0)
    result = startup_post.figures(time, data, {"vout_final": 1.8, "rc_final": 1.8})
    assert result["clamp_release_us"] == pytest.approx(30.0)
    assert result["clamp_by_comparator"] == 0


def test_clamp_that_never_falls_fails():
    time, data = clamp_case(3.0)
    data["v(xdut.xcore.xpon.clamp_on)"] = [3.0] * 5
    with pytest.raises(waveform.MeasureError):
        startup_post.figures(time, data, {"vout_final": 1.8, "rc_final": 1.8})


def test_clamp_glitch_before_hold_is_ignored():
    time = [0.0, 5e-6, 10e-6, 20e-6, 30e-6, 40e-6]
    data = {name: [1.8] * 6 for name in startup_post.COLUMNS}
    data["v(xdut.xcore.hold)"] = [1.0, 3.0, 3.0, 0.0, 0.0, 0.0]
    data["v(xdut.xcore.xpon.clamp_on)"] = [1.0, 0.0, 3.0, 3.0, 0.0, 0.0]
    data["v(xdut.xcore.xpon.trip)"] = [0.0, 0.0, 0.0, 0.0, 3.0, 3.0]
    result = startup_post.figures(time, data, {"vout_final": 1.8, "rc_final": 1.8})
    assert result["hold_release_us"] == pytest.approx(20.0)
    assert result["clamp_release_us"] == pytest.approx(30.0)
    assert result["clamp_by_comparator"] == 1
