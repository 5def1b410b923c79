import pytest

import waveform
from conftest import CASES


def test_settle_time_of_a_linear_ramp():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    value = [0.0, 0.5, 1.0, 1.0, 1.0]
    # enters the 10 % band at 0.9, on the segment from 1 to 2
    assert waveform.settle_time(time, value, 1.0, 0.1) == pytest.approx(1.8)
    assert waveform.settle_time(time, value, 1.0, 0.1, start=0.5) == pytest.approx(1.3)


def test_settle_time_takes_the_last_exit_in_either_order():
    time = [0, 1, 2, 3, 4, 5, 6]
    large_first = [0, 1.5, 1.0, 1.2, 1.0, 1.0, 1.0]
    large_last = [0, 1.2, 1.0, 1.5, 1.0, 1.0, 1.0]
    assert waveform.settle_time(time, large_first, 1.0, 0.1) == pytest.approx(3.5)
    assert waveform.settle_time(time, large_last, 1.0, 0.1) == pytest.approx(3.8)


def test_settle_time_from_below_and_above():
    time = [0, 1, 2]
    assert waveform.settle_time(time, [0.0, 0.8, 1.0], 1.0, 0.1) == pytest.approx(1.5)
    assert waveform.settle_time(time, [2.0, 1.2, 1.0], 1.0, 0.1) == pytest.approx(1.5)


def test_settle_time_inside_from_the_start():
    assert waveform.settle_time([1, 2], [1.0, 1.0], 1.0, 0.1) == 1


def test_unsettled_waveform_fails():
    with pytest.raises(waveform.MeasureError):
        waveform.settle_time([0, 1, 2], [0.0, 0.5, 0.8], 1.0, 0.1)


def test_bad_arguments_fail():
    with pytest.raises(waveform.MeasureError):
        waveform.settle_time([0, 1], [1.0], 1.0, 0.1)
    with pytest.raises(waveform.MeasureError):
        waveform.settle_time([0, 1], [1.0, 1.0], 1.0, 0.0)


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-6 3 4\n 2e-6 5 6\n")
    time, data = waveform.read_wrdata(str(path), ["v(a)", "v(b)"])
    assert time == [0, 1e-6, 2e-6]
    assert data["v(a)"] == [1, 3, 5]
    assert data["v(b)"] == [2, 4, 6]


@pytest.mark.parametrize("text", [
    " time v(a) v(b)\n 0 1 2\n 1e-6 3\n",
    " time v(a) v(b)\n 0 1 2\n 1e-6 3 x\n",
    " time v(a) v(c)\n 0 1 2\n 1e-6 3 4\n",
    " time v(a) v(b)\n 0 1 2\n 0 3 4\n",
    " time v(a) v(b)\n 0 1 2\n 1e-6 nan 4\n",
    " time v(a) v(b)\n 0 1 2\n",
])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(waveform.MeasureError):
        waveform.read_wrdata(str(path), ["v(a)", "v(b)"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(waveform.MeasureError):
        waveform.read_wrdata(str(tmp_path / "none.txt"), ["v(a)"])


def test_peak_picks_the_larger_in_either_order():
    assert waveform.peak([1.0, 2.0, 1.5]) == 2.0
    assert waveform.peak([1.5, 1.0, 2.0]) == 2.0
