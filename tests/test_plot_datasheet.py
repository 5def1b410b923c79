import os
import shutil
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, os.path.join(ROOT, "doc"))
import plot_datasheet  # noqa: E402
from waveform import MeasureError  # noqa: E402


def test_edge_of_a_rising_step():
    time = [0, 399.9e-6, 400e-6, 400.1e-6, 450e-6]
    load = [0.1e-3, 0.1e-3, 0.1e-3, 10e-3, 10e-3]
    # halfway, 5.05 mA, is reached 50 ns into the 100 ns edge
    assert plot_datasheet.find_edge(time, load) == pytest.approx(400.05e-6, abs=1e-10)


def test_edge_of_a_late_step():
    time = [0, 100e-6, 200e-6, 300e-6]
    load = [1e-3, 1e-3, 1e-3, 3e-3]
    assert plot_datasheet.find_edge(time, load) == pytest.approx(250e-6, abs=1e-10)


def test_falling_step_fails():
    with pytest.raises(MeasureError):
        plot_datasheet.find_edge([0, 1, 2, 3], [10e-3, 10e-3, 0.1e-3, 0.1e-3])


def test_flat_load_fails():
    with pytest.raises(MeasureError):
        plot_datasheet.find_edge([0, 1, 2], [1e-3, 1e-3, 1e-3])


def test_window_keeps_its_span():
    time = [0, 1, 2, 3, 4, 5]
    value = [10, 11, 12, 13, 14, 15]
    assert plot_datasheet.window(time, value, 1.5, 4) == ([2, 3, 4], [12, 13, 14])


def test_window_past_the_data_fails():
    with pytest.raises(MeasureError):
        plot_datasheet.window([0, 1, 2], [0, 1, 2], 1, 3)
    with pytest.raises(MeasureError):
        plot_datasheet.window([0, 1, 2], [0, 1, 2], 2, 1)


def test_average_weights_by_time():
    # 0.9 s at 1 and a 0.1 s ramp from 1 to 3: 1.1, where the plain mean of the samples is 1.67
    assert plot_datasheet.average([0, 0.9, 1.0], [1, 1, 3]) == pytest.approx(1.1)
    assert plot_datasheet.average([0, 0.1, 1.0], [3, 1, 1]) == pytest.approx(1.1)


def test_sweep_reads_every_code():
    codes, vout = plot_datasheet.read_sweep(CASES, "datasheet_trim", plot_datasheet.CODES)
    assert codes == plot_datasheet.CODES
    assert vout[0] == pytest.approx(1.712)
    assert vout[8] == pytest.approx(1.8)
    assert vout[-1] == pytest.approx(1.877)


@pytest.mark.parametrize("name", ["datasheet_trim_missing_code", "datasheet_trim_garbled", "datasheet_trim_absent"])
def test_bad_sweep_fails(name):
    with pytest.raises(MeasureError):
        plot_datasheet.read_sweep(CASES, name, plot_datasheet.CODES)


def test_sweep_with_other_points_fails():
    with pytest.raises(MeasureError):
        plot_datasheet.read_sweep(CASES, "datasheet_trim", [code + 1 for code in plot_datasheet.CODES])


def write_loop(folder, sign=1):
    lines = [" frequency tv_re tv_im ti_re ti_im"]
    for k in range(0, 281):
        frequency = 10 ** (k / 40)
        gain = sign * 1000 / ((1 + 1j * frequency / 100) * (1 + 1j * frequency / 1e5))
        # a 1 ohm driver into a 1 Mohm load, so the injections differ from the gain
        tv = gain + 1e-6
        ti = (gain + 1) * 1e6
        lines.append(f" {frequency:.9e} {tv.real:.9e} {tv.imag:.9e} {ti.real:.9e} {ti.imag:.9e}")
    (folder / "loop.txt").write_text("\n".join(lines) + "\n")


def test_loop_gain_of_two_poles(tmp_path):
    write_loop(tmp_path)
    frequency, magnitude, phase, margins = plot_datasheet.loop_gain(str(tmp_path))
    assert magnitude[0] == pytest.approx(60, abs=0.01)
    at_pole = frequency.index(100.0)
    assert magnitude[at_pole] == pytest.approx(57, abs=0.05)
    assert phase[at_pole] == pytest.approx(-45, abs=0.1)
    assert margins["pm_deg"] == pytest.approx(51.9, abs=0.3)


def test_inverted_loop_fails(tmp_path):
    write_loop(tmp_path, sign=-1)
    with pytest.raises(MeasureError):
        plot_datasheet.loop_gain(str(tmp_path))


def test_missing_loop_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        plot_datasheet.loop_gain(str(tmp_path))


def fake_trim_runs(tmp_path, monkeypatch, broken=None):
    out = tmp_path / "out"
    for corner in plot_datasheet.CORNERS:
        folder = out / "spec" / "trim_dc" / f"{corner}_iload_10m"
        folder.mkdir(parents=True)
        case = "datasheet_trim_garbled" if corner == broken else "datasheet_trim"
        shutil.copy(os.path.join(CASES, f"{case}.txt"), folder / "trim_dc.txt")
    monkeypatch.setattr(plot_datasheet, "simulate", lambda *args, **options: str(out))
    monkeypatch.setattr(plot_datasheet, "IMAGES", str(tmp_path / "images"))


def test_main_draws_the_trim_curve(tmp_path, monkeypatch):
    fake_trim_runs(tmp_path, monkeypatch)
    assert plot_datasheet.main(["trim"]) == 0
    image = tmp_path / "images" / "trim.png"
    assert image.stat().st_size > 10000


def test_main_fails_on_a_garbled_corner(tmp_path, monkeypatch):
    fake_trim_runs(tmp_path, monkeypatch, broken="ss_cold")
    assert plot_datasheet.main(["trim"]) == 1


def test_main_fails_on_a_missing_run(tmp_path, monkeypatch):
    monkeypatch.setattr(plot_datasheet, "simulate", lambda *args, **options: str(tmp_path))
    monkeypatch.setattr(plot_datasheet, "IMAGES", str(tmp_path / "images"))
    assert plot_datasheet.main(["regulation"]) == 1


def test_main_fails_when_a_simulation_fails(tmp_path, monkeypatch):
    def failing(*args, **options):
        raise plot_datasheet.SimulationError("signoff sim exited 1")

    monkeypatch.setattr(plot_datasheet, "simulate", failing)
    monkeypatch.setattr(plot_datasheet, "IMAGES", str(tmp_path / "images"))
    assert plot_datasheet.main(["loop_gain"]) == 1


def test_unknown_plot_is_refused():
    assert plot_datasheet.main(["bode"]) == 2


def test_plateaus_read_each_step_end():
    # a staircase 1, 2, 3 with a slow tail on each step; the last 2 s of each 10 s step read its level
    time = [0.1 * k for k in range(301)]
    value = [1 + int(t // 10) + (0.5 if t % 10 < 3 else 0) for t in time]
    levels = plot_datasheet.plateaus(time[:300], value[:300], [9.5, 19.5, 29.5], 2)
    assert levels == pytest.approx([1, 2, 3], abs=1e-9)


def test_plateau_past_the_run_fails():
    with pytest.raises(MeasureError):
        plot_datasheet.plateaus([0, 1, 2, 3], [1, 1, 1, 1], [2, 4], 1)
