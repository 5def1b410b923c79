"""Settling and hold release of the reference start-up, from its wrdata file."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from waveform import MeasureError, fail, read_wrdata, settle_time, signoff_dir

COLUMNS = ("v(vref)", "v(hold)", "vref_final", "v(xref.na)", "v(xref.nb)")
BAND = 0.01


def hold_release(time, hold):
    """Time of the last fall of hold through half its peak; hold must end released."""
    top = max(hold)
    if top <= 0:
        raise MeasureError("hold never asserted")
    half = top / 2
    if hold[-1] >= half:
        raise MeasureError(f"hold still asserted at {time[-1]:.6g} s")
    for index in range(len(hold) - 1, 0, -1):
        if hold[index - 1] >= half > hold[index]:
            t0, t1 = time[index - 1], time[index]
            v0, v1 = hold[index - 1], hold[index]
            return t0 + (half - v0) * (t1 - t0) / (v1 - v0)
    raise MeasureError("hold has no falling edge")


def measure(path):
    time, data = read_wrdata(path, COLUMNS)
    final = data["vref_final"][0]
    if not 1.1 < final < 1.35:
        raise MeasureError(f"operating point vref = {final:.6g} V is not a bandgap level")
    settle = settle_time(time, data["v(vref)"], final, BAND * final, start=0.0)
    release = hold_release(time, data["v(hold)"])

    # R1 = R2, so the core current goes as 2 vref - na - nb; read at the first
    # sample after the release and against the end of the run
    core = [2 * vref - na - nb for vref, na, nb in zip(data["v(vref)"], data["v(xref.na)"], data["v(xref.nb)"])]
    if core[-1] <= 0:
        raise MeasureError("no core current at the end of the run")
    after = next(index for index, moment in enumerate(time) if moment >= release)
    return {
        "settle_us": settle * 1e6,
        "hold_release_us": release * 1e6,
        "vref_final_v": final,
        "vref_end_v": data["v(vref)"][-1],
        "core_at_release_pct": 100 * core[after] / core[-1],
    }


def main():
    try:
        figures = measure(os.path.join(signoff_dir(), "reference_start.txt"))
    except MeasureError as error:
        fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
