import os
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, os.path.join(ROOT, "studies"))
import model_records  # noqa: E402
from waveform import MeasureError, read_wrdata  # noqa: E402

LIGHT, HEAVY = 0.1e-3, 10e-3
PERIOD = 100e-6


def train(dips, peaks, settled=1.8):
    """A train of len(dips) periods from 100 us, 100 ns edges, with the given
    undershoot and overshoot (V) in each period and vout back at settled in between."""
    time, vout, setting = [0.0], [settled], [LIGHT]
    for index, (dip, peak) in enumerate(zip(dips, peaks)):
        start = 100e-6 + index * PERIOD
        for offset, level, load in [(0, settled, LIGHT), (0.1e-6, settled, HEAVY),
                                    (5e-6, settled - dip, HEAVY), (40e-6, settled, HEAVY),
                                    (50e-6, settled, HEAVY), (50.1e-6, settled, LIGHT),
                                    (52e-6, settled + peak, LIGHT), (90e-6, settled, LIGHT)]:
            time.append(start + offset)
            vout.append(level)
            setting.append(load)
    time.append(100e-6 + len(dips) * PERIOD)
    vout.append(settled)
    setting.append(LIGHT)
    return time, vout, setting


def line(settled=1.8):
    """VIN 3.0 to 3.6 V at 200 us and back at 400 us, each in 1 us."""
    points = [(0, 3.0, settled), (200e-6, 3.0, settled), (200.5e-6, 3.3, settled),
              (201e-6, 3.6, settled + 0.001), (202e-6, 3.6, settled + 0.003),
              (210e-6, 3.6, settled - 0.001), (250e-6, 3.6, settled + 0.0005),
              (400e-6, 3.6, settled + 0.0005), (400.5e-6, 3.3, settled + 0.0005),
              (402e-6, 3.0, settled - 0.0045), (410e-6, 3.0, settled + 0.0015),
              (450e-6, 3.0, settled), (600e-6, 3.0, settled)]
    return [p[0] for p in points], [p[1] for p in points], [p[2] for p in points]


def test_edges_of_a_train():
    time, _, setting = train([0.02, 0.03], [0.01, 0.01])
    rising, falling = model_records.edges(time, setting)
    assert rising == pytest.approx([100.05e-6, 200.05e-6], abs=1e-12)
    assert falling == pytest.approx([150.05e-6, 250.05e-6], abs=1e-12)


def test_drive_starting_high_fails():
    time, _, setting = train([0.02, 0.03], [0.01, 0.01])
    with pytest.raises(MeasureError):
        model_records.edges(time, [HEAVY] + setting[1:])


def test_drive_ending_high_fails():
    time, _, setting = train([0.02, 0.03], [0.01, 0.01])
    with pytest.raises(MeasureError):
        model_records.edges(time, setting[:-1] + [HEAVY])


def test_flat_drive_fails():
    with pytest.raises(MeasureError):
        model_records.edges([0, 1, 2], [LIGHT, LIGHT, LIGHT])


def test_train_from_a_file():
    time, (vout, setting) = model_records.read_run(CASES, "records_train", ["v(vout)", "v(setting)"])
    settled, periods = model_records.train_periods(time, vout, setting)
    assert settled == pytest.approx(1.8, abs=1e-9)
    assert [p["undershoot"] for p in periods] == pytest.approx([0.020, 0.030], abs=1e-9)
    assert [p["overshoot"] for p in periods] == pytest.approx([0.012, 0.015], abs=1e-9)
    assert [p["end_light"] for p in periods] == pytest.approx([1.806, 1.804], abs=1e-9)


@pytest.mark.parametrize("dips, peaks", [([0.02, 0.03], [0.015, 0.01]), ([0.03, 0.02], [0.01, 0.015])])
def test_worst_of_a_train_in_either_order(dips, peaks):
    time, vout, setting = train(dips, peaks)
    _, periods = model_records.train_periods(time, vout, setting)
    assert model_records.worst(periods, "undershoot") == pytest.approx(0.03, abs=1e-9)
    assert model_records.worst(periods, "overshoot") == pytest.approx(0.015, abs=1e-9)


def test_overshoot_that_stays_high_at_the_end_of_the_light_half():
    time, vout, setting = train([0.02, 0.02], [0.01, 0.01])
    # the second light half stays 4 mV high to its end
    vout = [v + 0.004 if t > 252e-6 else v for t, v in zip(time, vout)]
    _, periods = model_records.train_periods(time, vout, setting)
    assert periods[0]["end_light"] == pytest.approx(1.8, abs=1e-9)
    assert periods[1]["end_light"] == pytest.approx(1.804, abs=1e-9)


def test_one_period_is_not_a_train():
    time, vout, setting = train([0.02], [0.01])
    with pytest.raises(MeasureError):
        model_records.train_periods(time, vout, setting)


def test_record_cut_in_the_last_light_half_fails():
    time, vout, setting = train([0.02, 0.03], [0.01, 0.01])
    keep = [index for index, t in enumerate(time) if t <= 280e-6]
    with pytest.raises(MeasureError):
        model_records.train_periods(*[[series[i] for i in keep] for series in (time, vout, setting)])


def test_drifting_vout_before_the_train_fails():
    time, vout, setting = train([0.02, 0.03], [0.01, 0.01])
    time = [0.0, 50e-6] + time[1:]
    vout = [1.79, 1.79] + vout[1:]
    setting = [LIGHT, LIGHT] + setting[1:]
    with pytest.raises(MeasureError):
        model_records.train_periods(time, vout, setting)


def test_line_deviations_per_edge():
    time, vin, vout = line()
    rise, fall = model_records.line_deviations(time, vout, vin)
    assert rise["edge"] == "rise" and fall["edge"] == "fall"
    assert rise["settled"] == pytest.approx(1.8, abs=1e-9)
    assert rise["up"] == pytest.approx(0.003, abs=1e-9)
    assert rise["down"] == pytest.approx(0.001, abs=1e-9)
    assert fall["settled"] == pytest.approx(1.8005, abs=1e-9)
    assert fall["up"] == pytest.approx(0.001, abs=1e-9)
    assert fall["down"] == pytest.approx(0.005, abs=1e-9)


def test_line_without_a_step_fails():
    time, _, vout = line()
    with pytest.raises(MeasureError):
        model_records.line_deviations(time, vout, [3.3] * len(time))


def test_wave_starts_at_the_first_edge(tmp_path):
    time, vout, _ = train([0.02, 0.03], [0.01, 0.01])
    path = tmp_path / "wave.txt"
    model_records.write_wave(path, time, vout, 80e-6, 300e-6, 100.05e-6)
    scale, data = read_wrdata(str(path), ["v(vout)"])
    assert scale[0] == pytest.approx(-20.05e-6, abs=1e-12)
    assert scale[-1] == pytest.approx(199.95e-6, abs=1e-12)
    assert min(data["v(vout)"]) == pytest.approx(1.77, abs=1e-9)


@pytest.mark.parametrize("name, columns", [
    ("records_train_garbled", ["v(vout)", "v(setting)"]),
    ("records_train_no_setting", ["v(vout)", "v(setting)"]),
    ("records_missing", ["v(vout)", "v(setting)"]),
])
def test_bad_record_fails(name, columns):
    with pytest.raises(MeasureError):
        model_records.read_run(CASES, name, columns)


def test_truncated_record_fails():
    time, (vout, setting) = model_records.read_run(CASES, "records_train_cut", ["v(vout)", "v(setting)"])
    with pytest.raises(MeasureError):
        model_records.train_periods(time, vout, setting)


def test_deck_with_a_token_left_fails(tmp_path):
    with pytest.raises(MeasureError, match=r"\$COUT"):
        model_records.run_deck("model_train.sp", "left", str(tmp_path), {
            "$OSDI": "x", "$TEMP": "27", "$VDD": "3.3", "$NAME": "left", "$DELAY": "1",
            "$WIDTH": "1", "$PERIOD": "2", "$STOP": "3"})
    assert not os.listdir(tmp_path)
