import os

import pytest

import iq_post
from conftest import ROOT, printed, run_post

SCRIPT = os.path.join(ROOT, "benches", "iq_post.py")


def run(case):
    return run_post(SCRIPT, case)



def test_settled_current():
    result = run("iq_settled")
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    # the 200 uA before 100 us lies outside the window
    assert figures["iq_ua"] == pytest.approx(102.0, abs=0.05)
    assert figures["vout_drift_mv"] == pytest.approx(0.0, abs=1e-6)


def test_drifting_vout():
    figures = printed(run("iq_drifting").stdout)
    # centres of the two 10 us edges are 90 us apart: 30 uV/us gives 2.7 mV
    assert figures["vout_drift_mv"] == pytest.approx(2.7, abs=1e-3)
    assert figures["iq_ua"] == pytest.approx(105.0, abs=0.05)


def test_falling_vout_keeps_its_sign():
    figures = printed(run("iq_falling").stdout)
    assert figures["vout_drift_mv"] == pytest.approx(-2.7, abs=1e-3)


def test_short_run_fails():
    result = run("iq_short")
    assert result.returncode != 0
    assert "iq_ua" not in result.stdout


def test_garbled_file_fails():
    result = run("iq_garbled")
    assert result.returncode != 0
    assert "iq_ua" not in result.stdout


def test_missing_file_fails():
    result = run("no_such_case")
    assert result.returncode != 0


def test_regulator_off_fails():
    time = [0.0, 100e-6, 200e-6]
    data = {"v(vout)": [0.0] * 3, "i(vsupply)": [-1e-6] * 3, "v(xdut.xcore.vref)": [0.0] * 3,
            "v(xdut.xcore.xpon.clamp_on)": [0.0] * 3}
    with pytest.raises(iq_post.waveform.MeasureError):
        iq_post.figures(time, data)
