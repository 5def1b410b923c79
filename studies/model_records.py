"""Long records of the Verilog-A model: load-step trains and line steps, with
parameters fitted at the corner, and one transistor train at tt."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from model import read_line  # noqa: E402
from model_fit import fit_from_environment, run_ngspice  # noqa: E402
from waveform import MeasureError, read_wrdata  # noqa: E402

DECKS = os.path.join(ROOT, "studies", "records")

# vout is read this far ahead of each edge's midpoint, clear of the 1 us
# line ramp and the 100 ns load ramp
GUARD = 1e-6
SETTLED_SPAN = 20e-6
SETTLED_BAND = 0.5e-3

EDGE = 100e-9
TRAIN_DELAY = 200e-6
TRAINS = {"1khz": (1e-3, 4), "10khz": (1e-4, 20)}
CAPACITORS = ["100n", "1u"]

LINE_RISE = 200e-6
LINE_RAMP = 1e-6
LINE_HOLD = 500e-6
LINE_LOADS = {"0p1ma": 0.1e-3, "10ma": 10e-3}

# the transistors need the power-on ramp and about 400 us before the first edge
TRANSISTOR_CASE = ("10khz", "100n")
TRANSISTOR_DELAY = 400e-6
TRANSISTOR_PERIODS = 5
PLOT_BEFORE = 20e-6


def run_deck(deck_name, run_name, folder, tokens):
    """Run a deck of studies/records as RUN_NAME.sp in folder."""
    run_ngspice(os.path.join(DECKS, deck_name), folder, tokens, run_name)


def level_crossings(time, value, level):
    """Interpolated times at which value passes level, each with +1 rising or -1 falling."""
    found = []
    for index in range(1, len(value)):
        before, after = value[index - 1] - level, value[index] - level
        if before < 0 <= after or before >= 0 > after:
            t0, t1 = time[index - 1], time[index]
            found.append((t0 + (t1 - t0) * before / (before - after), 1 if after >= 0 else -1))
    return found


def edges(time, drive):
    """Rising and falling midpoints of a two-level drive that starts and ends at its low level.

    The edges must alternate, rising first, and every rising edge must have
    its falling edge.
    """
    if len(time) != len(drive) or len(time) < 2:
        raise MeasureError("time and drive must be equal lists of two points or more")
    low, high = min(drive), max(drive)
    if high <= low:
        raise MeasureError("the drive never moves")
    middle = (low + high) / 2
    if drive[0] >= middle:
        raise MeasureError("the drive does not start at its low level")
    found = level_crossings(time, drive, middle)
    senses = [sense for _, sense in found]
    if senses != [1, -1] * (len(found) // 2) or len(found) % 2:
        raise MeasureError("the drive's edges do not alternate rising, falling")
    return [t for t, sense in found if sense > 0], [t for t, sense in found if sense < 0]


def value_at(time, value, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.6g} s is outside the record, {time[0]:.6g} to {time[-1]:.6g} s")
    for index in range(1, len(time)):
        if time[index] >= at:
            t0, t1 = time[index - 1], time[index]
            return value[index - 1] + (value[index] - value[index - 1]) * (at - t0) / (t1 - t0)
    return value[-1]


def span(time, value, start, stop):
    """Samples strictly inside start to stop, with the interpolated ends added."""
    if stop <= start:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s is empty")
    inside = [(t, v) for t, v in zip(time, value) if start < t < stop]
    points = [(start, value_at(time, value, start))] + inside + [(stop, value_at(time, value, stop))]
    return [t for t, _ in points], [v for _, v in points]


def average(time, value, start, stop):
    """Time-weighted mean from start to stop, trapezoidal."""
    times, values = span(time, value, start, stop)
    area = sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]))
    return area / (stop - start)


def settled_level(time, value, edge):
    """Mean of value over SETTLED_SPAN before edge, which must match the span before it."""
    late = average(time, value, edge - GUARD - SETTLED_SPAN, edge - GUARD)
    early = average(time, value, edge - GUARD - 2 * SETTLED_SPAN, edge - GUARD - SETTLED_SPAN)
    if abs(late - early) > SETTLED_BAND:
        raise MeasureError(f"vout moves {1e3 * (late - early):.2f} mV in the {1e6 * SETTLED_SPAN:.0f} us "
                           f"before the edge at {1e6 * edge:.1f} us: not settled")
    return late


def train_periods(time, vout, setting):
    """Settled light-load level and, for each period, the undershoot below it
    under load, the overshoot above it after the falling edge, and vout at
    the end of the light-load half."""
    rising, falling = edges(time, setting)
    if len(rising) < 2:
        raise MeasureError("a train needs two periods or more")
    spacings = [later - earlier for earlier, later in zip(rising, rising[1:])]
    period = sum(spacings) / len(spacings)
    if max(spacings) - min(spacings) > 0.01 * period:
        raise MeasureError("the train's periods are unequal")
    settled = settled_level(time, vout, rising[0])
    periods = []
    for index, (rise, fall) in enumerate(zip(rising, falling)):
        end = rising[index + 1] if index + 1 < len(rising) else rise + period
        _, loaded = span(time, vout, rise, fall)
        _, light = span(time, vout, fall, end - GUARD)
        periods.append({"undershoot": settled - min(loaded), "overshoot": max(light) - settled,
                        "end_light": value_at(time, vout, end - GUARD)})
    return settled, periods


def worst(periods, key):
    if not periods:
        raise MeasureError("no periods")
    return max(period[key] for period in periods)


def line_deviations(time, vout, vin):
    """For each VIN edge in order: its sense, the settled level before it and
    the largest excursions of vout above and below that level until the next edge."""
    rising, falling = edges(time, vin)
    events = sorted([(t, "rise") for t in rising] + [(t, "fall") for t in falling])
    found = []
    for index, (edge, sense) in enumerate(events):
        settled = settled_level(time, vout, edge)
        stop = events[index + 1][0] - GUARD if index + 1 < len(events) else time[-1]
        _, after = span(time, vout, edge - GUARD, stop)
        found.append({"edge": sense, "settled": settled, "up": max(after) - settled,
                      "down": settled - min(after)})
    return found


def write_wave(path, time, vout, start, stop, origin):
    """vout against time from origin, start to stop, in the wrdata layout that the decks write."""
    times, values = span(time, vout, start, stop)
    with open(path, "w") as handle:
        handle.write(" time                    v(vout)\n")
        for t, v in zip(times, values):
            handle.write(f" {t - origin:.9e}  {v:.9e}\n")


def read_run(folder, name, columns):
    scale, data = read_wrdata(os.path.join(folder, name + ".txt"), columns)
    return scale, [data[column] for column in columns]


def show(name, value, scale=1.0, digits=3):
    print(f"{name} = {value * scale:.{digits}f}", flush=True)


def show_train(prefix, settled, periods):
    show(f"{prefix}_settled_v", settled, digits=5)
    show(f"{prefix}_undershoot_mv", worst(periods, "undershoot"), 1e3)
    show(f"{prefix}_overshoot_mv", worst(periods, "overshoot"), 1e3)
    for number, period in enumerate(periods, start=1):
        show(f"{prefix}_end_light_{number:02d}_v", period["end_light"], digits=5)


def model_trains(folder, tokens):
    waves = {}
    for rate, (period, count) in TRAINS.items():
        for capacitor in CAPACITORS:
            name = f"train_{rate}_{capacitor}_model"
            run_deck("model_train.sp", name, folder, {
                **tokens, "$NAME": name, "$COUT": capacitor, "$DELAY": f"{TRAIN_DELAY:g}",
                "$WIDTH": f"{period / 2 - EDGE:g}", "$PERIOD": f"{period:g}",
                "$STOP": f"{TRAIN_DELAY + count * period:g}"})
            time, (vout, setting) = read_run(folder, name, ["v(vout)", "v(setting)"])
            settled, periods = train_periods(time, vout, setting)
            show_train(name, settled, periods)
            waves[(rate, capacitor)] = (time, vout, setting)
    return waves


def model_lines(folder, tokens):
    fall = LINE_RISE + LINE_RAMP + LINE_HOLD
    for load, current in LINE_LOADS.items():
        for capacitor in CAPACITORS:
            name = f"line_{load}_{capacitor}_model"
            run_deck("model_line.sp", name, folder, {
                **tokens, "$NAME": name, "$COUT": capacitor, "$LOAD": f"{current:g}",
                "$RISE": f"{LINE_RISE:g}", "$RISE_END": f"{LINE_RISE + LINE_RAMP:g}",
                "$FALL": f"{fall:g}", "$FALL_END": f"{fall + LINE_RAMP:g}",
                "$STOP": f"{fall + LINE_RAMP + LINE_HOLD:g}"})
            time, (vout, vin) = read_run(folder, name, ["v(vout)", "v(vin)"])
            for found in line_deviations(time, vout, vin):
                show(f"{name}_{found['edge']}_up_mv", found["up"], 1e3)
                show(f"{name}_{found['edge']}_down_mv", found["down"], 1e3)


def transistor_train(folder, tokens, model_wave):
    rate, capacitor = TRANSISTOR_CASE
    period, _ = TRAINS[rate]
    name = f"train_{rate}_{capacitor}_transistor"
    stop = TRANSISTOR_DELAY + TRANSISTOR_PERIODS * period
    run_deck("transistor_train.sp", name, folder, {
        **tokens, "$NAME": name, "$DELAY": f"{TRANSISTOR_DELAY:g}",
        "$SETTLE_FROM": f"{TRANSISTOR_DELAY - 2 * SETTLED_SPAN:g}",
        "$WIDTH": f"{period / 2 - EDGE:g}", "$PERIOD": f"{period:g}", "$STOP": f"{stop:g}"})
    vref, clamp = read_line(os.path.join(folder, name + "_state.txt"), "transistor", 2)
    if not 1.1 < vref < 1.35 or clamp > 0.4:
        raise MeasureError("the transistors did not reach the working state before the train")
    time, (vout, setting) = read_run(folder, name, ["v(vout)", "v(setting)"])
    settled, periods = train_periods(time, vout, setting)
    show_train(name, settled, periods)

    # both waveforms from the first edge, over the transistor run's span
    first = edges(time, setting)[0][0]
    write_wave(os.path.join(folder, name + "_wave.txt"), time, vout,
               first - PLOT_BEFORE, time[-1], first)
    model_time, model_vout, model_setting = model_wave
    model_first = edges(model_time, model_setting)[0][0]
    write_wave(os.path.join(folder, f"train_{rate}_{capacitor}_model_wave.txt"), model_time, model_vout,
               model_first - PLOT_BEFORE, model_first + TRANSISTOR_PERIODS * period - GUARD, model_first)


def main():
    try:
        _, folder, tokens = fit_from_environment()
        waves = model_trains(folder, tokens)
        model_lines(folder, tokens)
        if os.environ.get("SIGNOFF_CORNER") == "tt":
            transistor_train(folder, tokens, waves[TRANSISTOR_CASE])
    except (MeasureError, OSError) as problem:
        sys.exit(f"error: {problem}")


if __name__ == "__main__":
    main()
