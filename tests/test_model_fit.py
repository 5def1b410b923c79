import math
import os
import subprocess

import numpy as np
import pytest

import model_fit
from model import largest_excursion, line_step_error_pct, read_line, settled, undershoot_error_pct
from waveform import MeasureError

PHIT = model_fit.thermal_voltage(27)


def room(u):
    return 0.5 * (1 + np.tanh(u / 0.05))


def test_ekv_fit_recovers_a_known_law():
    vsg = np.arange(0.2, 1.6, 0.05)
    current = model_fit.ekv(vsg - 0.95, 5e-3, 1.6, PHIT)
    law = model_fit.fit_ekv(vsg, current, PHIT, 1e-6, 30e-3)
    assert law["vt"] == pytest.approx(0.95, abs=0.005)
    assert law["n"] == pytest.approx(1.6, abs=0.02)
    assert law["ispec"] == pytest.approx(5e-3, rel=0.05)


def test_ekv_fit_needs_points_in_range():
    vsg = np.arange(0.2, 0.5, 0.05)
    with pytest.raises(MeasureError):
        model_fit.fit_ekv(vsg, np.full(vsg.shape, 1e-9), PHIT, 1e-6, 30e-3)


def test_ekv_fit_refuses_a_curve_it_cannot_follow():
    vsg = np.arange(0.2, 1.6, 0.05)
    current = np.where(vsg > 0.9, 1e-2, 1e-5)
    with pytest.raises(MeasureError):
        model_fit.fit_ekv(vsg, current, PHIT, 1e-6, 30e-3)


def test_transfer_gives_gm_and_saturation():
    difference = np.arange(-0.3, 0.3001, 0.005)
    sink = 7e-6 * np.tanh(70e-6 * difference / 7e-6) + 2e-8
    ota = model_fit.fit_transfer(difference, sink)
    assert ota["gm"] == pytest.approx(70e-6, rel=0.02)
    assert ota["isat"] == pytest.approx(7e-6, rel=0.02)
    assert ota["offset"] == pytest.approx(2e-8, abs=5e-9)


def test_transfer_with_the_input_sense_swapped_fails():
    difference = np.arange(-0.3, 0.3001, 0.005)
    with pytest.raises(MeasureError):
        model_fit.fit_transfer(difference, -7e-6 * np.tanh(10 * difference))


def test_transfer_that_never_saturates_fails():
    difference = np.arange(-0.3, 0.3001, 0.005)
    with pytest.raises(MeasureError):
        model_fit.fit_transfer(difference, 70e-6 * difference)


def test_output_limits_are_told_apart():
    vdd = 3.3
    level = np.arange(0.05, 3.25, 0.01)
    zero = 20e-9 * (level - 0.8)
    sinking = 7e-6 * room(level - 0.15)
    sourcing = -7e-6 * room(vdd - level - 0.3)
    output = model_fit.fit_output(level, zero, sinking, sourcing, (1.1, 1.9), vdd)
    assert output["go"] == pytest.approx(20e-9, rel=0.01)
    assert output["mid"] == pytest.approx(0.8, abs=0.01)
    assert output["low"] == pytest.approx(0.15, abs=0.02)
    assert output["high"] == pytest.approx(0.3, abs=0.02)

    swapped = model_fit.fit_output(level, zero, 7e-6 * room(level - 0.3),
                                   -7e-6 * room(vdd - level - 0.15), (1.1, 1.9), vdd)
    assert swapped["low"] == pytest.approx(0.3, abs=0.02)
    assert swapped["high"] == pytest.approx(0.15, abs=0.02)


def test_output_with_the_saturation_sign_swapped_fails():
    level = np.arange(0.05, 3.25, 0.01)
    zero = 20e-9 * (level - 0.8)
    with pytest.raises(MeasureError):
        model_fit.fit_output(level, zero, -7e-6 * room(level - 0.15),
                             7e-6 * room(3.3 - level - 0.3), (1.1, 1.9), 3.3)


def admittance(freq, cc, rz, go, cea):
    omega = 2j * np.pi * freq
    return go + omega * cea + 1 / (rz + 1 / (omega * cc))


def test_admittance_gives_the_rz_cc_network():
    freq = 10 ** np.arange(0, 9.01, 0.05)
    value = admittance(freq, 250e-12, 235e3, 20e-9, 100e-15)
    network = model_fit.fit_admittance(freq, value.real, value.imag)
    assert network["cc"] == pytest.approx(250e-12, rel=0.02)
    assert network["rz"] == pytest.approx(235e3, rel=0.02)
    assert network["cea"] == pytest.approx(100e-15, rel=0.05)


def test_admittance_takes_cea_in_its_band():
    freq = 10 ** np.arange(0, 9.01, 0.05)
    value = admittance(freq, 250e-12, 235e3, 20e-9, 90e-15)
    # 50 fF more above 20 MHz must not reach the fit
    value = value + 2j * np.pi * freq * 50e-15 * (freq > 20e6)
    network = model_fit.fit_admittance(freq, value.real, value.imag)
    assert network["cea"] == pytest.approx(90e-15, rel=0.03)


def test_admittance_without_capacitance_fails():
    freq = 10 ** np.arange(0, 9.01, 0.05)
    with pytest.raises(MeasureError):
        model_fit.fit_admittance(freq, np.full(freq.shape, 1e-6), np.zeros(freq.shape))


def test_pole_of_the_transconductance():
    freq = 10 ** np.arange(3, 9.01, 0.05)
    gain = 70e-6 / (1 + 1j * freq / 8e6)
    fit = model_fit.fit_pole(freq, gain.real, gain.imag)
    assert fit["gm"] == pytest.approx(70e-6, rel=0.01)
    assert fit["pole"] == pytest.approx(8e6, rel=0.03)


def test_pole_beyond_the_sweep_fails():
    freq = 10 ** np.arange(3, 6.01, 0.05)
    gain = 70e-6 / (1 + 1j * freq / 8e6)
    with pytest.raises(MeasureError):
        model_fit.fit_pole(freq, gain.real, gain.imag)


def test_capacitance_of_a_node():
    freq = 10 ** np.arange(4, 8.01, 0.05)
    imag = 2 * np.pi * freq * 7.5e-12
    assert model_fit.fit_capacitance(freq, imag, 1e6) == pytest.approx(7.5e-12, rel=0.01)
    with pytest.raises(MeasureError):
        model_fit.fit_capacitance(freq, -imag, 1e6)


def test_divider_ratio_and_step():
    codes = np.arange(-8, 8)
    fit = model_fit.fit_divider(codes, 1.47 * (1 + 0.0062 * codes))
    assert fit["ratio"] == pytest.approx(1.47, rel=1e-6)
    assert fit["step"] == pytest.approx(0.0062, rel=1e-4)


def test_divider_needs_every_code_and_a_rising_ratio():
    codes = np.arange(-8, 7)
    with pytest.raises(MeasureError):
        model_fit.fit_divider(codes, 1.47 * (1 + 0.0062 * codes))
    codes = np.arange(-8, 8)
    with pytest.raises(MeasureError):
        model_fit.fit_divider(codes, 1.47 * (1 - 0.0062 * codes))


def test_reference_start_time_constant():
    time = np.arange(0, 100e-6, 0.05e-6)
    vin = np.minimum(time / 10e-6, 1) * 3.3
    start = 2e-6
    vref = np.where(time > start, 1.2 * (1 - np.exp(-(time - start) / 4e-6)), 0)
    reference = model_fit.fit_reference_start(time, vin, vref, 1.2)
    assert reference["tau"] == pytest.approx(4e-6, rel=0.02)
    assert reference["vin_on"] == pytest.approx(3.3 * (start + 4e-6 * math.log(2)) / 10e-6, rel=0.02)


def test_reference_that_never_rises_fails():
    time = np.arange(0, 100e-6, 0.05e-6)
    with pytest.raises(MeasureError):
        model_fit.fit_reference_start(time, time * 0, time * 0, 1.2)


def test_undershoot_error_is_a_magnitude_against_the_transistors():
    assert undershoot_error_pct(23.0, 25.0) == pytest.approx(8.0)
    assert undershoot_error_pct(25.0, 23.0) == pytest.approx(8.6957, rel=1e-4)
    with pytest.raises(MeasureError):
        undershoot_error_pct(-1.0, 25.0)


def test_result_lines(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("model 1.80041 1.77721\n")
    assert read_line(str(good), "model", 2) == [1.80041, 1.77721]
    failed = tmp_path / "failed.txt"
    failed.write_text("model 1.80041 $&vout_low\n")
    with pytest.raises(MeasureError):
        read_line(str(failed), "model", 2)
    with pytest.raises(MeasureError):
        read_line(str(tmp_path / "missing.txt"), "model", 2)
    with pytest.raises(MeasureError):
        read_line(str(good), "transistor", 2)


def test_model_settles_on_its_divider_law(tmp_path):
    assert os.path.isfile(model_fit.OSDI), "make model first"
    params = dict(model_fit.DEFAULTS)
    (tmp_path / "card.inc").write_text(model_fit.model_card(params, "bitreg_fit") + "\n")
    deck = f"""model settled output at two codes
.control
pre_osdi {model_fit.OSDI}
.endc
.include card.inc
vsupply vin 0 3.3
nreg vin vout 0 trim0 trim1 trim2 trim3 bitreg_fit
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
iload vout 0 1m
.nodeset v(vout)=1.8
.control
op
echo "mid $&v(vout)" > codes.txt
alter vtrim3 dc = 1.8
op
echo "low $&v(vout)" >> codes.txt
.endc
.end
"""
    (tmp_path / "codes.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "codes.sp"], cwd=tmp_path, check=True, capture_output=True)
    values = dict(line.split() for line in (tmp_path / "codes.txt").read_text().splitlines())
    expected = params["vref"] * params["ratio"]
    assert float(values["mid"]) == pytest.approx(expected, rel=2e-3)
    assert float(values["low"]) == pytest.approx(expected * (1 - 8 * params["step"]), rel=2e-3)


def test_output_that_swings_to_the_ends_of_the_sweep():
    level = np.arange(0.05, 3.25, 0.01)
    zero = 20e-9 * (level - 0.8)
    output = model_fit.fit_output(level, zero, np.full(level.shape, 2e-6),
                                  np.full(level.shape, -2e-6), (1.1, 1.9), 3.3)
    assert output["low"] == pytest.approx(0.05)
    assert output["high"] == pytest.approx(3.3 - 3.24)


def test_ekv_slope_matches_the_derivative():
    phit = PHIT
    for vov in (-0.2, 0.0, 0.5):
        current = float(model_fit.ekv(vov, 20e-6, 1.3, phit))
        step = 1e-6
        slope = float(model_fit.ekv(vov + step, 20e-6, 1.3, phit) - model_fit.ekv(vov - step, 20e-6, 1.3, phit)) / (2 * step)
        assert model_fit.ekv_slope(current, 20e-6, 1.3, phit) == pytest.approx(slope, rel=1e-4)


def test_soft_start_time_constant():
    time = np.arange(0, 80e-6, 0.05e-6)
    release = 5.1e-6
    ss = np.where(time > release, 1.22 * (1 - np.exp(-(time - release) / 8e-6)), 0.0)
    assert model_fit.fit_soft_start(time, ss, 1.22, release) == pytest.approx(8e-6, rel=0.01)
    slower = np.where(time > release, 1.22 * (1 - np.exp(-(time - release) / 16e-6)), 0.0)
    assert model_fit.fit_soft_start(time, slower, 1.22, release) == pytest.approx(16e-6, rel=0.01)


def test_soft_start_that_was_not_discharged_fails():
    time = np.arange(0, 80e-6, 0.05e-6)
    with pytest.raises(MeasureError):
        model_fit.fit_soft_start(time, np.full(time.shape, 1.0), 1.22, 5.1e-6)


def follower_runs(freq, ce, cgs, cp, gm, gds):
    """Admittances of ea and pg, each held in turn, for a follower with its
    gate-source capacitance cgs between them."""
    omega = 2j * np.pi * freq
    ea_own = omega * (ce + cgs)
    pg_from_ea = -gm - omega * cgs
    pg_own = gm + gds + omega * (cp + cgs)
    ea_from_pg = -omega * cgs
    return ea_own, pg_from_ea, pg_own, ea_from_pg


def test_follower_takes_the_gate_source_capacitance_off_ea():
    freq = 10 ** np.arange(5, 7.01, 0.05)
    ea_own, pg_from_ea, pg_own, ea_from_pg = follower_runs(freq, 90e-15, 60e-15, 7.5e-12, 0.75e-3, 17e-6)
    following = model_fit.follow(ea_own, pg_from_ea, pg_own, ea_from_pg)
    gain = -pg_from_ea / pg_own
    expected = 2j * np.pi * freq * (90e-15 + 60e-15 * (1 - gain))
    assert np.allclose(following, expected, rtol=1e-9)
    at_1mhz = np.argmin(abs(freq - 1e6))
    assert following.imag[at_1mhz] / (2 * np.pi * 1e6) == pytest.approx(91.4e-15, rel=0.01)
    # a follower of the opposite sense doubles the capacitance instead
    swapped = model_fit.follow(ea_own, -pg_from_ea, pg_own, ea_from_pg)
    assert swapped.imag[at_1mhz] / (2 * np.pi * 1e6) > 200e-15


def test_follower_with_a_floating_pass_gate_fails():
    freq = 10 ** np.arange(5, 7.01, 0.05)
    ea_own, pg_from_ea, pg_own, ea_from_pg = follower_runs(freq, 90e-15, 60e-15, 7.5e-12, 0.75e-3, 17e-6)
    with pytest.raises(MeasureError):
        model_fit.follow(ea_own, pg_from_ea, pg_own.imag * 1j, ea_from_pg)


def test_supply_admittance_of_ea():
    freq = 10 ** np.arange(0, 9.01, 0.05)
    omega = 2j * np.pi * freq
    branch = 1 / (235e3 + 1 / (omega * 250e-12))
    value = -(42e-9 + omega * 100e-15) - branch
    fit = model_fit.fit_supply_admittance(freq, value, 235e3, 250e-12)
    assert fit["go_vin"] == pytest.approx(42e-9, rel=0.02)
    assert fit["cea_vin"] == pytest.approx(100e-15, rel=0.03)
    reversed_sense = model_fit.fit_supply_admittance(freq, 42e-9 + omega * 100e-15 - branch, 235e3, 250e-12)
    assert reversed_sense["go_vin"] == pytest.approx(-42e-9, rel=0.02)
    assert reversed_sense["cea_vin"] == pytest.approx(-100e-15, rel=0.03)


def reference_gain(freq, k, tau, pole):
    omega = 2j * np.pi * freq
    return k + omega * tau / (1 + omega * pole)


@pytest.mark.parametrize("tau", [-160e-9, 80e-9])
def test_reference_against_the_supply(tau):
    freq = 10 ** np.arange(1, 7.01, 0.05)
    fit = model_fit.fit_reference_supply(freq, reference_gain(freq, 2.7e-4, tau, 540e-9))
    assert fit["k"] == pytest.approx(2.7e-4, rel=1e-3)
    assert fit["tau"] == pytest.approx(tau, rel=0.03)
    assert fit["pole"] == pytest.approx(540e-9, rel=0.05)


def test_reference_against_the_supply_that_misfits():
    freq = 10 ** np.arange(1, 7.01, 0.05)
    rng = np.random.default_rng(1)
    noise = rng.normal(size=freq.shape) + 1j * rng.normal(size=freq.shape)
    with pytest.raises(MeasureError):
        model_fit.fit_reference_supply(freq, 1e-3 * noise)


def test_reference_against_the_supply_needs_the_band():
    freq = 10 ** np.arange(1, 2.51, 0.05)
    with pytest.raises(MeasureError):
        model_fit.fit_reference_supply(freq, reference_gain(freq, 2.7e-4, -160e-9, 540e-9))


def test_soft_start_against_the_supply():
    freq = 10 ** np.arange(3, 7.01, 0.05)
    omega = 2j * np.pi * freq
    for share in (2e-3, -4e-3):
        gain = share * omega * 8e-6 / (1 + omega * 8e-6)
        assert model_fit.fit_soft_start_supply(freq, gain, 8e-6) == pytest.approx(share, rel=1e-6)


def test_largest_excursion_keeps_its_sign():
    assert largest_excursion(1.8, 1.7988, 1.8107) == pytest.approx(0.0107)
    assert largest_excursion(1.8, 1.7893, 1.8012) == pytest.approx(-0.0107)
    with pytest.raises(MeasureError):
        largest_excursion(1.8, 1.801, 1.81)


def test_line_step_error_against_the_transistors():
    assert line_step_error_pct(12.3, 10.7) == pytest.approx(14.953, rel=1e-4)
    assert line_step_error_pct(10.7, 12.3) == pytest.approx(13.008, rel=1e-4)
    assert line_step_error_pct(21.4, 10.7) == pytest.approx(100)
    assert line_step_error_pct(-10.7, 10.7) == pytest.approx(200)
    with pytest.raises(MeasureError):
        line_step_error_pct(1.0, 0.0)


def test_level_that_drifts_before_a_step_fails():
    settled(1.8003, 1.8, "run")
    with pytest.raises(MeasureError):
        settled(1.8006, 1.8, "run")
    with pytest.raises(MeasureError):
        settled(1.8, 1.8006, "run")


def test_model_follows_its_reference_slope_on_the_supply(tmp_path):
    assert os.path.isfile(model_fit.OSDI), "make model first"
    params = {**model_fit.DEFAULTS, "vref_vin": 0.01}
    (tmp_path / "card.inc").write_text(model_fit.model_card(params, "bitreg_fit") + "\n")
    deck = f"""model output at both ends of the supply
.control
pre_osdi {model_fit.OSDI}
.endc
.include card.inc
vsupply vin 0 3.0
nreg vin vout 0 trim0 trim1 trim2 trim3 bitreg_fit
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
iload vout 0 10m
.nodeset v(vout)=1.8
.control
op
echo "low $&v(vout)" > supply.txt
alter vsupply dc = 3.6
op
echo "high $&v(vout)" >> supply.txt
.endc
.end
"""
    (tmp_path / "supply.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "supply.sp"], cwd=tmp_path, check=True, capture_output=True)
    values = dict(line.split() for line in (tmp_path / "supply.txt").read_text().splitlines())
    shift = float(values["high"]) - float(values["low"])
    assert shift == pytest.approx(0.6 * 0.01 * params["ratio"], rel=0.1)


def supply_steps(tau_fall, tau_rise, pole=0.6e-6, k=2.7e-4, base=1.224):
    """vin down by 0.6 V at 5 us and back at 30 us, each in 1 us, and a vref
    that follows it with a slope k and a kick tau dvin/dt through one pole."""
    time = np.arange(0, 55e-6, 5e-9)
    vin = np.interp(time, [0, 5e-6, 6e-6, 30e-6, 31e-6, 55e-6], [3.6, 3.6, 3.0, 3.0, 3.6, 3.6])
    slope = np.gradient(vin, time)
    kick = np.zeros_like(time)
    for index in range(1, len(time)):
        tau = tau_fall if slope[index] < 0 else tau_rise
        step = time[index] - time[index - 1]
        kick[index] = kick[index - 1] + step * (tau * slope[index] - kick[index - 1]) / pole
    return time, vin, base + k * (vin - 3.6) + kick, np.zeros_like(time)


@pytest.mark.parametrize("tau_fall, tau_rise", [(-140e-9, -165e-9), (-165e-9, -140e-9)])
def test_reference_kick_on_each_supply_edge(tau_fall, tau_rise):
    time, vin, vref, hold = supply_steps(tau_fall, tau_rise)
    taus = model_fit.fit_reference_steps(time, vin, vref, hold)
    assert taus["fall"] == pytest.approx(tau_fall, rel=0.02)
    assert taus["rise"] == pytest.approx(tau_rise, rel=0.02)


def test_reference_kick_needs_the_working_state_and_both_edges():
    time, vin, vref, hold = supply_steps(-140e-9, -165e-9)
    with pytest.raises(MeasureError):
        model_fit.fit_reference_steps(time, vin, vref, hold + 3.0 * (time > 40e-6))
    with pytest.raises(MeasureError):
        model_fit.fit_reference_steps(time, vin, vref - 1.2, hold)
    cut = time < 25e-6
    with pytest.raises(MeasureError):
        model_fit.fit_reference_steps(time[cut], vin[cut], vref[cut], hold[cut])


def test_follower_conductances_from_the_held_runs():
    found = model_fit.follower_conductances([-0.74e-3], [0.7578e-3], [-2.83e-6])
    assert found["gm"] == pytest.approx(0.74e-3)
    assert found["gbias"] == pytest.approx(2.83e-6)
    assert found["gds"] == pytest.approx(0.7578e-3 - 0.74e-3 - 2.83e-6)
    with pytest.raises(MeasureError):
        model_fit.follower_conductances([0.74e-3], [0.7578e-3], [-2.83e-6])
    with pytest.raises(MeasureError):
        model_fit.follower_conductances([-0.76e-3], [0.7578e-3], [-2.83e-6])


def test_output_limits_on_a_coarser_saturated_sweep():
    vdd = 3.3
    level = np.arange(0.05, 3.25, 0.05)
    coarse = np.arange(0.05, 3.25, 0.1)
    zero = 20e-9 * (level - 0.8)
    output = model_fit.fit_output(level, zero, 7e-6 * room(coarse - 0.35), -7e-6 * room(vdd - coarse - 0.55),
                                  (1.1, 1.9), vdd, coarse)
    assert output["go"] == pytest.approx(20e-9, rel=0.01)
    assert output["low"] == pytest.approx(0.35, abs=0.1)
    assert output["high"] == pytest.approx(0.55, abs=0.1)
    with pytest.raises(MeasureError):
        model_fit.fit_output(level, zero, 7e-6 * room(coarse - 0.35), -7e-6 * room(vdd - coarse - 0.55),
                             (1.1, 1.9), vdd)
