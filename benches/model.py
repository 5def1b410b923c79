"""Model bench: fit the Verilog-A model at the corner, then compare its
wake-up undershoot with the transistors'."""

import os
import sys

from model_fit import fit_from_environment, run_ngspice
from waveform import MeasureError

# printed with the fit, in the units named
SHOWN = {
    "gm_ea": ("gm_ea_us", 1e6), "isat_ea": ("isat_ea_ua", 1e6), "f_ea": ("f_ea_mhz", 1e-6),
    "rz": ("rz_kohm", 1e-3), "cc": ("cc_pf", 1e12), "cea": ("cea_ff", 1e15),
    "_ibias_sf": ("ibias_sf_ua", 1e6), "_gm_sf": ("gm_sf_ms", 1e3), "cpg": ("cpg_pf", 1e12),
    "vt_pass": ("vt_pass_v", 1), "n_pass": ("n_pass", 1), "vref": ("vref_v", 1),
}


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


def main():
    try:
        params, folder, tokens = fit_from_environment()
        run_ngspice("model_step.sp", folder, tokens)
        settled, low = read_line(os.path.join(folder, "model_step.txt"), "model", 2)
        model_mv = 1000 * (settled - low)
        run_ngspice("transistor_step.sp", folder, tokens)
        settled_t, low_t, early_t, vref_t, clamp_t = read_line(
            os.path.join(folder, "transistor_step.txt"), "transistor", 5)
        if not 1.1 < vref_t < 1.35 or clamp_t > 0.4 or abs(settled_t - early_t) > 0.5e-3:
            raise MeasureError("the transistors did not settle in the working state before the step")
        transistor_mv = 1000 * (settled_t - low_t)
        error = undershoot_error_pct(model_mv, transistor_mv)
    except MeasureError as problem:
        sys.exit(f"error: {problem}")

    for key, (name, scale) in SHOWN.items():
        print(f"{name} = {params[key] * scale:.4g}")
    print(f"vout_model = {settled:.5f}")
    print(f"vout_transistor = {settled_t:.5f}")
    print(f"undershoot_model_mv = {model_mv:.3f}")
    print(f"undershoot_transistor_mv = {transistor_mv:.3f}")
    print(f"undershoot_error_pct = {error:.2f}")


if __name__ == "__main__":
    main()
