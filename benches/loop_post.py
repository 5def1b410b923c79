"""Loop gain, phase margin and gain margin from the loop deck's injections."""

import cmath
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402

COLUMNS = ["tv_re", "tv_im", "ti_re", "ti_im"]


def middlebrook(tv, ti):
    """Loop gain from the voltage and current injection ratios."""
    return (tv * ti - 1) / (tv + ti + 2)


def unwrapped_phase(gain):
    phase = [math.degrees(cmath.phase(value)) for value in gain]
    for index in range(1, len(phase)):
        while phase[index] - phase[index - 1] > 180:
            phase[index] -= 360
        while phase[index] - phase[index - 1] < -180:
            phase[index] += 360
    return phase


def crossing(x0, x1, y0, y1, level):
    """x at which the line through (x0, y0) and (x1, y1) reaches level."""
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def value_at(x0, x1, y0, y1, x):
    return y0 + (x - x0) * (y1 - y0) / (x1 - x0)


def margins(frequency, gain):
    """Phase margin at the first unity crossing and gain margin at the first -180 degree crossing.

    The loop gain must start above unity with a phase near 0 degrees, as a
    negative-feedback loop does below its dominant pole.
    """
    if len(frequency) != len(gain) or len(frequency) < 2:
        raise waveform.MeasureError("frequency and gain must be equal lists of two points or more")
    magnitude_db = [20 * math.log10(abs(value)) for value in gain]
    phase = unwrapped_phase(gain)
    if magnitude_db[0] <= 0:
        raise waveform.MeasureError(f"loop gain starts at {magnitude_db[0]:.3g} dB, below unity")
    if abs(phase[0]) > 90:
        raise waveform.MeasureError(f"loop gain starts at {phase[0]:.4g} degrees: positive feedback or a sign error")

    unity = None
    for index in range(1, len(gain)):
        if magnitude_db[index - 1] > 0 >= magnitude_db[index]:
            low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
            log_f = crossing(low, high, magnitude_db[index - 1], magnitude_db[index], 0)
            crossing_phase = value_at(low, high, phase[index - 1], phase[index], log_f)
            unity = (10 ** log_f, 180 + crossing_phase)
            break
    if unity is None:
        raise waveform.MeasureError("loop gain never falls through unity")

    gain_margin = None
    for index in range(1, len(gain)):
        if phase[index - 1] > -180 >= phase[index]:
            low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
            log_f = crossing(low, high, phase[index - 1], phase[index], -180)
            db = value_at(low, high, magnitude_db[index - 1], magnitude_db[index], log_f)
            gain_margin = -db
            break
    return {"ugf_hz": unity[0], "pm_deg": unity[1], "gm_db": gain_margin, "dc_gain_db": magnitude_db[0]}


def main():
    try:
        frequency, data = waveform.read_wrdata(os.path.join(waveform.signoff_dir(), "loop.txt"), COLUMNS)
        tv = [complex(re, im) for re, im in zip(data["tv_re"], data["tv_im"])]
        ti = [complex(re, im) for re, im in zip(data["ti_re"], data["ti_im"])]
        result = margins(frequency, [middlebrook(v, i) for v, i in zip(tv, ti)])
    except (waveform.MeasureError, ZeroDivisionError, ValueError) as error:
        waveform.fail(str(error))
    for name in ("pm_deg", "ugf_hz", "dc_gain_db"):
        print(f"{name} = {result[name]:.6g}")
    if result["gm_db"] is not None:
        print(f"gm_db = {result['gm_db']:.6g}")
    else:
        print("note: the phase never reaches -180 degrees below 1 GHz, so no gain margin is printed")


if __name__ == "__main__":
    main()
