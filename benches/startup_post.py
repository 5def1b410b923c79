"""Power-on figures from the startup deck's waveforms and operating point."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402

COLUMNS = [
    "v(vout)",
    "v(xdut.xcore.rc)",
    "v(xdut.xcore.hold)",
    "v(xdut.xcore.xpon.clamp_on)",
    "v(xdut.xcore.ea)",
    "v(xdut.xcore.vref)",
    "v(xdut.xcore.xpon.trip)",
]
BAND = 0.01


def read_operating_point(path):
    """Named values printed by the deck as 'name = value' lines."""
    if not os.path.isfile(path):
        raise waveform.MeasureError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            parts = line.split("=")
            if len(parts) != 2:
                raise waveform.MeasureError(f"{path}:{number}: unparsed line")
            try:
                values[parts[0].strip()] = float(parts[1])
            except ValueError:
                raise waveform.MeasureError(f"{path}:{number}: unparsed value") from None
    for name in ("vout_final", "rc_final"):
        if name not in values:
            raise waveform.MeasureError(f"{path}: no {name}")
    # a reference that found its zero-current state gives no target to settle to
    if not 1.0 < values["vout_final"] < 2.5:
        raise waveform.MeasureError(f"{path}: operating point vout {values['vout_final']:.4g} V is not regulating")
    return values


def first_fall(time, value, level, after=0.0):
    """Time at which value first falls below level at or after a given time, or None."""
    for index in range(1, len(value)):
        if time[index] >= after and value[index - 1] >= level > value[index]:
            return time[index]
    return None


def figures(time, data, operating_point):
    vout = data["v(vout)"]
    vout_final = operating_point["vout_final"]
    hold = data["v(xdut.xcore.hold)"]
    result = {
        "settle_us": 1e6 * waveform.settle_time(time, vout, vout_final, BAND * vout_final),
        "vout_peak": waveform.peak(vout),
        "vout_end": vout[-1],
        "vout_op": vout_final,
        "rc_end_error_mv": 1000 * (data["v(xdut.xcore.rc)"][-1] - operating_point["rc_final"]),
        "clamp_on_end_v": data["v(xdut.xcore.xpon.clamp_on)"][-1],
        "hold_end_v": hold[-1],
    }
    # hold is judged released below a quarter of its peak
    release = first_fall(time, hold, 0.25 * max(hold))
    if release is None:
        raise waveform.MeasureError("hold never released")
    result["hold_release_us"] = 1e6 * release

    # the clamp is released by the comparator when its trip output is already
    # high as clamp_on falls, else by the timer; the latch can flip while VIN
    # is still too low for hold to set it, so only a fall after hold counts
    clamp = data["v(xdut.xcore.xpon.clamp_on)"]
    clamp_release = first_fall(time, clamp, 0.25 * max(clamp), after=release)
    if clamp_release is None:
        raise waveform.MeasureError("clamp never released")
    index = time.index(clamp_release)
    trip = data["v(xdut.xcore.xpon.trip)"]
    result["clamp_release_us"] = 1e6 * clamp_release
    result["clamp_by_comparator"] = 1 if trip[index] > 0.5 * max(trip) else 0
    return result


def main():
    try:
        folder = waveform.signoff_dir()
        operating_point = read_operating_point(os.path.join(folder, "startup_op.txt"))
        time, data = waveform.read_wrdata(os.path.join(folder, "startup.txt"), COLUMNS)
        result = figures(time, data, operating_point)
    except waveform.MeasureError as error:
        waveform.fail(str(error))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
