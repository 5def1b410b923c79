"""Settling of a downward trim move, -8 steps at 0.1 mA and 1 uF, for the
model fitted at the corner and for the transistors."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

from model_fit import ROOT, fit_from_environment, run_ngspice
from waveform import MeasureError, read_wrdata, settle_time

DECKS = os.path.join(ROOT, "studies", "trim_settle")
CHANGE = 500e-6


def settling(path, step):
    """Time after the code change until VOUT stays within a quarter step of its end value."""
    time, data = read_wrdata(path, ["v(vout)"])
    vout = data["v(vout)"]
    before = [v for t, v in zip(time, vout) if CHANGE - 20e-6 <= t < CHANGE]
    if not before:
        raise MeasureError(f"{path}: no samples before the code change")
    final = vout[-1]
    return settle_time(time, vout, final, 0.25 * step * final, CHANGE), sum(before) / len(before), final


def main():
    try:
        params, folder, tokens = fit_from_environment()
        for kind in ("model", "transistor"):
            run_ngspice(os.path.join(DECKS, f"{kind}.sp"), folder, tokens)
            settle, before, after = settling(os.path.join(folder, f"{kind}_settle.txt"), params["step"])
            print(f"{kind}_settle_us = {settle * 1e6:.1f}")
            print(f"{kind}_vout_before = {before:.5f}")
            print(f"{kind}_vout_after = {after:.5f}")
    except MeasureError as problem:
        sys.exit(f"error: {problem}")


if __name__ == "__main__":
    main()
