"""Quiescent current and the drift of VOUT over the averaging window, from the iq deck."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402

COLUMNS = ["v(vout)", "i(vsupply)", "v(xdut.xcore.vref)", "v(xdut.xcore.xpon.clamp_on)"]
WINDOW = (100e-6, 200e-6)
EDGE = 10e-6


def average(time, value, start, stop):
    """Time average of a piecewise-linear waveform between start and stop."""
    if not time or time[0] > start or time[-1] < stop:
        raise waveform.MeasureError(f"the run does not cover {start * 1e6:g} to {stop * 1e6:g} us")
    area = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]
        at_left = value[index - 1] + (value[index] - value[index - 1]) * (left - time[index - 1]) / span
        at_right = value[index - 1] + (value[index] - value[index - 1]) * (right - time[index - 1]) / span
        area += 0.5 * (at_left + at_right) * (right - left)
    return area / (stop - start)


def figures(time, data):
    start, stop = WINDOW
    vref = average(time, data["v(xdut.xcore.vref)"], start, stop)
    clamp = average(time, data["v(xdut.xcore.xpon.clamp_on)"], start, stop)
    vout_start = average(time, data["v(vout)"], start, start + EDGE)
    vout_end = average(time, data["v(vout)"], stop - EDGE, stop)
    if not (1.1 < vref < 1.35 and clamp < 0.4 and vout_end > 1.5):
        raise waveform.MeasureError("the regulator is not in its working state")
    # the source's current flows into its positive node, so the supply current is its negative
    return {
        "iq_ua": -1e6 * average(time, data["i(vsupply)"], start, stop),
        "vout_0ma": vout_end,
        "vout_drift_mv": 1000 * (vout_end - vout_start),
    }


def main():
    try:
        time, data = waveform.read_wrdata(os.path.join(waveform.signoff_dir(), "iq.txt"), COLUMNS)
        result = figures(time, data)
    except waveform.MeasureError as error:
        waveform.fail(str(error))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
