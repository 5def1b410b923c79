"""The model's column of the datasheet: the rows that the model describes,
from the model fitted at the corner."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import numpy as np

from model import read_line
from model_fit import ROOT, fit_from_environment, run_ngspice
from waveform import MeasureError

DECKS = os.path.join(ROOT, "studies", "model_column")
LOADS = (0.1e-3, 10e-3)


def trim_figures(codes, vout):
    """Span down and up from the mid code and the extreme steps, in percent."""
    table = dict(zip(codes, vout))
    if sorted(table) != list(range(-8, 8)):
        raise MeasureError("the trim table needs every code from -8 to +7")
    mid = table[0]
    steps = [100 * (table[code + 1] - table[code]) / mid for code in range(-8, 7)]
    return {"span_down_pct": 100 * (mid - table[-8]) / mid, "span_up_pct": 100 * (table[7] - mid) / mid,
            "step_min_pct": min(steps), "step_max_pct": max(steps),
            "monotonic": 1 if min(steps) > 0 else 0}


def main():
    vcore = float(os.environ.get("SIGNOFF_VCORE", "1.8"))
    try:
        params, folder, tokens = fit_from_environment()

        runs = []
        for load in LOADS:
            runs.append(f"alter vset dc = {load:g}")
            for code in range(-8, 8):
                word = code & 15
                runs += [f"alter vtrim{bit} dc = {vcore if word >> bit & 1 else 0}" for bit in range(4)]
                runs += ["op", f"echo {code} {load:g} $&v(vout) >> dc.txt"]
        run_ngspice(os.path.join(DECKS, "dc.sp"), folder, {**tokens, "$RUNS": "\n".join(runs)})
        table = np.loadtxt(os.path.join(folder, "dc.txt"), skiprows=1, ndmin=2)
        if table.shape != (32, 3):
            raise MeasureError("dc.txt: expected 16 codes at two loads")
        mid = table[table[:, 0] == 0][:, 2]
        print(f"vout_min = {mid.min():.5f}")
        print(f"vout_max = {mid.max():.5f}")
        light = table[table[:, 1] == LOADS[0]]
        for name, value in trim_figures(light[:, 0].astype(int).tolist(), light[:, 2].tolist()).items():
            print(f"trim_{name} = {value:.4g}")

        for esr in ("0", "0.3"):
            run_ngspice(os.path.join(DECKS, "step.sp"), folder, {**tokens, "$ESR": esr if esr != "0" else "1u"})
            settled, low, loaded = read_line(os.path.join(folder, "step.txt"), "model", 3)
            print(f"undershoot_esr_{esr.replace('.', 'p')}_mv = {1000 * (settled - low):.3f}")
            print(f"vout_loaded_esr_{esr.replace('.', 'p')} = {loaded:.5f}")
    except MeasureError as problem:
        sys.exit(f"error: {problem}")


if __name__ == "__main__":
    main()
