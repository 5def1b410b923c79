"""Model bench: fit the Verilog-A model at the corner, then compare it with
the transistors on the wake-up step, the line step and supply rejection."""

import os
import sys

from model_fit import fit_from_environment, run_ngspice
from waveform import MeasureError

# printed with the fit, in the units named
SHOWN = {
    "gm_ea": ("gm_ea_us", 1e6), "isat_ea": ("isat_ea_ua", 1e6), "f_ea": ("f_ea_mhz", 1e-6),
    "rz": ("rz_kohm", 1e-3), "cc": ("cc_pf", 1e12), "_cea": ("cea_ff", 1e15),
    "cea_vin": ("cea_vin_ff", 1e15), "go_vss": ("go_vss_ns", 1e9), "go_vin": ("go_vin_ns", 1e9),
    "_ibias_sf": ("ibias_sf_ua", 1e6), "_gm_sf": ("gm_sf_ms", 1e3), "_follower_gain": ("follower_gain", 1),
    "sigma_sf": ("sigma_sf", 1),
    "_cpg": ("cpg_pf", 1e12), "cpg_vin": ("cpg_vin_pf", 1e12),
    "vt_pass": ("vt_pass_v", 1), "n_pass": ("n_pass", 1), "vref": ("vref_v", 1),
    "vref_vin": ("vref_vin_mv_per_v", 1e3), "_tau_vref_vin": ("tau_vref_vin_ns", 1e9),
    "tau_vref_fall": ("tau_vref_fall_ns", 1e9), "tau_vref_rise": ("tau_vref_rise_ns", 1e9),
    "tau_vref_pole": ("tau_vref_pole_ns", 1e9), "ss_vin": ("ss_vin_pct", 100),
}

# the budget of the plan for the capacitance at ea
CEA_BUDGET = 80e-15


def read_line(path, tag, count):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        words = handle.read().split()
    if len(words) != count + 1 or words[0] != tag:
        raise MeasureError(f"{path}: unparsed")
    try:
        return [float(word) for word in words[1:]]
    except ValueError:
        raise MeasureError(f"{path}: a measurement failed") from None


def undershoot_error_pct(model_mv, transistor_mv):
    if transistor_mv <= 0 or model_mv <= 0:
        raise MeasureError("an undershoot is not positive")
    return 100 * abs(model_mv - transistor_mv) / transistor_mv


def largest_excursion(before, low, high):
    """The larger of the rise above and the dip below the level before the
    step, signed: positive for a rise."""
    rise, dip = high - before, before - low
    if rise < 0 or dip < 0:
        raise MeasureError("the level before the step is outside the run's range")
    return rise if rise >= dip else -dip


def line_step_error_pct(model, transistor):
    """Error of the model's largest excursion against the transistors', sign included."""
    if transistor == 0:
        raise MeasureError("the transistors do not move on the line step")
    return 100 * abs(model - transistor) / abs(transistor)


def settled(before, early, what):
    if abs(before - early) > 0.5e-3:
        raise MeasureError(f"{what} did not settle before the step")


def main():
    try:
        params, folder, tokens = fit_from_environment()

        run_ngspice("model_step.sp", folder, tokens)
        level, low = read_line(os.path.join(folder, "model_step.txt"), "model", 2)
        model_mv = 1000 * (level - low)
        run_ngspice("transistor_step.sp", folder, tokens)
        level_t, low_t, early_t, vref_t, clamp_t = read_line(
            os.path.join(folder, "transistor_step.txt"), "transistor", 5)
        if not 1.1 < vref_t < 1.35 or clamp_t > 0.4:
            raise MeasureError("the transistors are not in the working state before the step")
        settled(level_t, early_t, "the transistors")
        transistor_mv = 1000 * (level_t - low_t)
        error = undershoot_error_pct(model_mv, transistor_mv)

        lines = {}
        for side in ("model", "transistor"):
            run_ngspice(f"{side}_line.sp", folder, tokens)
            before, low, high, early = read_line(os.path.join(folder, f"{side}_line.txt"), side, 4)
            settled(before, early, f"the {side} line run")
            lines[side] = (high - before, before - low, largest_excursion(before, low, high))
        line_error = line_step_error_pct(lines["model"][2], lines["transistor"][2])

        rejections = {}
        for side in ("model", "transistor"):
            run_ngspice(f"{side}_rejection.sp", folder, tokens)
            rejections[side] = read_line(os.path.join(folder, f"{side}_rejection.txt"), side, 3)
    except MeasureError as problem:
        sys.exit(f"error: {problem}")

    for key, (name, scale) in SHOWN.items():
        print(f"{name} = {params[key] * scale:.4g}")
    print(f"cea_budget_pct = {100 * params['_cea'] / CEA_BUDGET:.1f}")
    print(f"vout_model = {level:.5f}")
    print(f"vout_transistor = {level_t:.5f}")
    print(f"undershoot_model_mv = {model_mv:.3f}")
    print(f"undershoot_transistor_mv = {transistor_mv:.3f}")
    print(f"undershoot_error_pct = {error:.2f}")
    for side in ("model", "transistor"):
        rise, dip, largest = lines[side]
        print(f"line_rise_{side}_mv = {1000 * rise:.3f}")
        print(f"line_dip_{side}_mv = {1000 * dip:.3f}")
        print(f"line_step_{side}_mv = {1000 * largest:.3f}")
    print(f"line_step_error_pct = {line_error:.2f}")
    for side in ("model", "transistor"):
        for frequency, value in zip(("100hz", "10khz", "1mhz"), rejections[side]):
            print(f"psrr_{frequency}_{side}_db = {value:.2f}")


if __name__ == "__main__":
    main()
