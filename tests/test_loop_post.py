import cmath
import math

import pytest

import loop_post
import waveform


def two_pole(frequency, gain=1000.0, first=100.0, second=1e5, third=None):
    value = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    if third:
        value /= 1 + 1j * frequency / third
    return value


FREQUENCY = [10 ** (k / 40) for k in range(0, 361)]


def test_two_pole_margin():
    result = loop_post.margins(FREQUENCY, [two_pole(f) for f in FREQUENCY])
    # |T| = 1 where x^2 (1 + x^2) = 1 with x = f / 100 kHz, so x = 0.786
    assert result["ugf_hz"] == pytest.approx(78.6e3, rel=0.01)
    assert result["pm_deg"] == pytest.approx(180 - 89.93 - 38.17, abs=0.3)
    assert result["gm_db"] is None
    assert result["dc_gain_db"] == pytest.approx(60, abs=0.01)


def test_three_pole_gain_margin():
    result = loop_post.margins(FREQUENCY, [two_pole(f, third=1e6) for f in FREQUENCY])
    # -180 degrees at sqrt(p2 p3 + ...) about 332 kHz, where |T| is about -20.8 dB
    assert result["gm_db"] == pytest.approx(20.8, abs=0.3)
    assert result["pm_deg"] < 51.9


def test_inverted_loop_fails():
    with pytest.raises(waveform.MeasureError):
        loop_post.margins(FREQUENCY, [-two_pole(f) for f in FREQUENCY])


def test_loop_below_unity_fails():
    with pytest.raises(waveform.MeasureError):
        loop_post.margins(FREQUENCY, [two_pole(f, gain=0.5) for f in FREQUENCY])


def test_middlebrook_removes_the_loading():
    # driver impedance and load impedance at the break, gain behind the driver
    gain, source, load = 50.0 * cmath.exp(-0.3j), complex(2e3, 500), complex(1e4, -3e3)
    tv = gain + source / load
    ti = (gain + 1) * load / source
    assert loop_post.middlebrook(tv, ti) == pytest.approx(gain * load / (source + load))


def test_main_reads_its_file(tmp_path, monkeypatch, capsys):
    lines = [" frequency tv_re tv_im ti_re ti_im"]
    source, load = 1.0, 1e6
    for f in FREQUENCY:
        gain = two_pole(f)
        tv = gain + source / load
        ti = (gain + 1) * load / source
        lines.append(f" {f:.9e} {tv.real:.9e} {tv.imag:.9e} {ti.real:.9e} {ti.imag:.9e}")
    (tmp_path / "loop.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    loop_post.main()
    output = capsys.readouterr().out
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}
    assert figures["pm_deg"] == pytest.approx(51.9, abs=0.3)


def test_main_fails_without_its_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        loop_post.main()
    assert stop.value.code != 0
