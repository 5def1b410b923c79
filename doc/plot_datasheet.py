"""Curves for the datasheet: doc/images/NAME.png from simulations run through studies/datasheet.toml.

Usage: python3 doc/plot_datasheet.py [NAME ...], from the project's root after
make netlist layout; with no names every curve is made.
"""

import math
import os
import subprocess
import sys
import time

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loop_post  # noqa: E402
import waveform  # noqa: E402
from waveform import MeasureError  # noqa: E402

CONFIG = "studies/datasheet.toml"
OUT = os.path.join("build", "datasheet")
IMAGES = os.path.join(ROOT, "doc", "images")
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
NETLIST = "error_amp, gate_buffer and pass_array extracted, the other cells schematic"
SIZE = (7, 4.5)
DPI = 100


class SimulationError(Exception):
    pass


def simulate(name, benches, corners, at=None, config=CONFIG, out=None):
    """Run the benches through signoff into build/datasheet/NAME, or out, and return that folder."""
    out = out or os.path.join(OUT, name)
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners), "--out", out, "-j", "2"]
    for parameter, values in (at or {}).items():
        command += ["--at", f"{parameter}={','.join(values)}"]
    print(" ".join(command), flush=True)
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    elapsed = time.monotonic() - start
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"signoff sim exited {result.returncode} for {' '.join(benches)}")
    print(f"{name}: simulations took {elapsed:.0f} s", flush=True)
    return out


def run_folder(out, bench, corner, at=None):
    """Run folder of one bench, corner and parameter set, named as signoff names it."""
    where = corner + "".join(f"_{parameter}_{value}" for parameter, value in sorted((at or {}).items()))
    folder = os.path.join(ROOT, out, "spec", bench, where)
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder}: no such run folder")
    return folder


def find_edge(time, load):
    """Time at which a rising load step first passes halfway from its first to its last value."""
    if len(time) != len(load) or len(time) < 2:
        raise MeasureError("time and load must be equal lists of two points or more")
    low, high = load[0], load[-1]
    if high <= low:
        raise MeasureError(f"load goes from {low:.4g} to {high:.4g}, not a rising step")
    half = (low + high) / 2
    for index in range(1, len(load)):
        if load[index - 1] < half <= load[index]:
            t0, t1 = time[index - 1], time[index]
            return t0 + (half - load[index - 1]) * (t1 - t0) / (load[index] - load[index - 1])
    raise MeasureError("load never passes halfway")


def window(time, value, start, stop):
    """Samples with start <= time <= stop; the data must cover the whole window."""
    if len(time) != len(value) or not time:
        raise MeasureError("time and value must be equal, non-empty lists")
    if stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} is empty")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"data from {time[0]:.4g} to {time[-1]:.4g} s does not cover {start:.4g} to {stop:.4g} s")
    kept = [(t, v) for t, v in zip(time, value) if start <= t <= stop]
    if len(kept) < 2:
        raise MeasureError(f"fewer than two samples from {start:.4g} to {stop:.4g} s")
    return [t for t, _ in kept], [v for _, v in kept]


def average(time, value):
    """Time-weighted mean of a sampled waveform, trapezoidal."""
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("time and value must be equal lists of two points or more")
    area = sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in zip(time, time[1:], value, value[1:]))
    return area / (time[-1] - time[0])


def check_scale(path, scale, expected):
    """The swept points must be exactly the deck's list, in order."""
    if len(scale) != len(expected) or any(not math.isclose(a, b, rel_tol=1e-6, abs_tol=1e-12) for a, b in zip(scale, expected)):
        raise MeasureError(f"{path}: points {scale}, expected {expected}")


def read_sweep(folder, name, expected):
    path = os.path.join(folder, f"{name}.txt")
    scale, data = waveform.read_wrdata(path, ["vout_table"])
    check_scale(path, scale, expected)
    return scale, data["vout_table"]


def figure(rows=1, columns=1, size=SIZE, **options):
    fig, axes = plt.subplots(rows, columns, figsize=size, dpi=DPI, **options)
    return fig, axes


def save(fig, name, run):
    fig.text(0.01, 0.01, f"{run}\n{NETLIST}", fontsize=6.5, color="0.35")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    path = os.path.join(IMAGES, f"{name}.png")
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    return path


# wake-up load step

STEP_BEFORE = 5e-6
STEP_AFTER = 60e-6
STEP_SETTLED = 10e-6


def plot_wakeup_step():
    out = simulate("wakeup_step", ["wakeup_step"], CORNERS)
    fig, axis = figure()
    for corner in CORNERS:
        path = os.path.join(run_folder(out, "wakeup_step", corner), "wakeup_step.txt")
        time, data = waveform.read_wrdata(path, ["v(vout)", "v(setting)"])
        edge = find_edge(time, data["v(setting)"])
        settled = average(*window(time, data["v(vout)"], edge - STEP_SETTLED, edge - 0.2e-6))
        cut_time, cut_vout = window(time, data["v(vout)"], edge - STEP_BEFORE, edge + STEP_AFTER)
        axis.plot([1e6 * (t - edge) for t in cut_time], [1e3 * (v - settled) for v in cut_vout],
                  color=COLORS[corner], label=f"{corner}, {settled:.4f} V before the step")
    axis.set_xlabel("time from the load edge (µs)")
    axis.set_ylabel("VOUT change (mV)")
    axis.set_xlim(-1e6 * STEP_BEFORE, 1e6 * STEP_AFTER)
    axis.grid(True, alpha=0.3)
    axis.legend(title="0.1 to 10 mA in 100 ns, 100 nF, 0.3 Ω, 1 nH", fontsize=8, title_fontsize=8)
    return [(save(fig, "wakeup_step", f"signoff sim {CONFIG} wakeup_step, {out}"), out)]


# power-on

POWER_ON_CAPACITORS = ["100n", "1u"]
POWER_ON_LABELS = {"100n": "VOUT, 100 nF", "1u": "VOUT, 1 µF"}


def plot_power_on():
    at = {"cout": POWER_ON_CAPACITORS, "iload": ["10m"]}
    out = simulate("power_on", ["power_on"], ["tt"], at)
    fig, axis = figure()
    for number, capacitor in enumerate(POWER_ON_CAPACITORS):
        folder = run_folder(out, "power_on", "tt", {"cout": capacitor, "iload": "10m"})
        time, data = waveform.read_wrdata(os.path.join(folder, "power_on.txt"), ["v(vin)", "v(vout)"])
        micro = [1e6 * t for t in time]
        if number == 0:
            axis.plot(micro, data["v(vin)"], color="0.5", linestyle="--", label="VIN")
        axis.plot(micro, data["v(vout)"], color=f"C{number}", label=POWER_ON_LABELS[capacitor])
    axis.set_xlabel("time from the start of the VIN ramp (µs)")
    axis.set_ylabel("voltage (V)")
    axis.set_xlim(0, 150)
    axis.grid(True, alpha=0.3)
    axis.legend(title="tt, 10 µs ramp to 3.3 V, 10 mA", fontsize=8, title_fontsize=8, loc="lower right")
    return [(save(fig, "power_on", f"signoff sim {CONFIG} power_on, {out}"), out)]


# loop gain

LOOP_LOADS = ["0.1m", "1m", "10m"]
LOOP_LABELS = {"0.1m": "0.1 mA", "1m": "1 mA", "10m": "10 mA"}


def loop_gain(folder):
    """Frequency, magnitude in dB, unwrapped phase in degrees and margins from the loop deck's file."""
    frequency, data = waveform.read_wrdata(os.path.join(folder, "loop.txt"), loop_post.COLUMNS)
    tv = [complex(re, im) for re, im in zip(data["tv_re"], data["tv_im"])]
    ti = [complex(re, im) for re, im in zip(data["ti_re"], data["ti_im"])]
    try:
        gain = [loop_post.middlebrook(v, i) for v, i in zip(tv, ti)]
        magnitude = [20 * math.log10(abs(value)) for value in gain]
    except (ZeroDivisionError, ValueError) as error:
        raise MeasureError(f"{folder}: {error}") from None
    return frequency, magnitude, loop_post.unwrapped_phase(gain), loop_post.margins(frequency, gain)


def plot_loop_gain():
    at = {"cout": ["100n"], "esr": ["0.0"], "iload": LOOP_LOADS}
    out = simulate("loop_gain", ["loop"], ["tt"], at)
    fig, (top, bottom) = figure(2, 1, size=(7, 6), sharex=True)
    for number, load in enumerate(LOOP_LOADS):
        folder = run_folder(out, "loop", "tt", {"cout": "100n", "esr": "0.0", "iload": load})
        frequency, magnitude, phase, margins = loop_gain(folder)
        label = f"{LOOP_LABELS[load]}, {margins['pm_deg']:.1f}° at {margins['ugf_hz'] / 1e3:.0f} kHz"
        top.semilogx(frequency, magnitude, color=f"C{number}", label=label)
        bottom.semilogx(frequency, phase, color=f"C{number}", label=label)
    top.axhline(0, color="0.5", linewidth=0.8)
    bottom.axhline(-180, color="0.5", linewidth=0.8)
    top.set_ylabel("loop gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.grid(True, which="both", alpha=0.3)
    top.legend(title="tt, 100 nF, zero ESR; load, phase margin at crossover", fontsize=8, title_fontsize=8)
    return [(save(fig, "loop_gain", f"signoff sim {CONFIG} loop (the sign-off loop bench), {out}"), out)]


# trim

CODES = list(range(-8, 8))


def plot_trim():
    out = simulate("trim", ["trim_dc"], CORNERS, {"iload": ["10m"]})
    fig, axis = figure()
    for corner in CORNERS:
        folder = run_folder(out, "trim_dc", corner, {"iload": "10m"})
        codes, vout = read_sweep(folder, "trim_dc", CODES)
        axis.plot(codes, vout, marker="o", markersize=3.5, color=COLORS[corner], label=corner)
    axis.set_xlabel("trim code (two's complement, 0000 is 0)")
    axis.set_ylabel("VOUT (V)")
    axis.set_xticks(CODES)
    axis.grid(True, alpha=0.3)
    axis.legend(title="10 mA, operating points", fontsize=8, title_fontsize=8)
    return [(save(fig, "trim", f"signoff sim {CONFIG} trim_dc, {out}"), out)]


# line and load regulation

STAIRCASE_ENDS = [400e-6, 700e-6, 1000e-6, 1300e-6, 1600e-6]
PLATEAU_READ = 20e-6
LOADS = [1e-4, 2e-4, 3e-4, 5e-4, 7e-4, 1e-3, 1.5e-3, 2e-3, 3e-3, 5e-3, 7e-3, 1e-2]


def plateaus(time, value, ends, span):
    """Mean of value over the last span of each plateau that ends at a time in ends."""
    return [average(*window(time, value, end - span, end)) for end in ends]


def plot_regulation():
    out = simulate("regulation", ["line_staircase", "load_dc"], CORNERS)
    fig, (left, right) = figure(1, 2, size=(9, 4.2), sharey=True)
    for corner in CORNERS:
        path = os.path.join(run_folder(out, "line_staircase", corner), "line_staircase.txt")
        time, data = waveform.read_wrdata(path, ["v(vin)", "v(vout)"])
        supply = plateaus(time, data["v(vin)"], STAIRCASE_ENDS, PLATEAU_READ)
        vout = plateaus(time, data["v(vout)"], STAIRCASE_ENDS, PLATEAU_READ)
        left.plot(supply, vout, marker="o", markersize=3, color=COLORS[corner], label=corner)
        load, vout = read_sweep(run_folder(out, "load_dc", corner), "load_dc", LOADS)
        right.plot([1e3 * i for i in load], vout, marker="o", markersize=3, color=COLORS[corner], label=corner)
    left.set_xlabel("VIN (V)")
    left.set_ylabel("VOUT (V)")
    right.set_xlabel("load current (mA)")
    right.set_xscale("log")
    right.set_xticks([0.1, 0.2, 0.5, 1, 2, 5, 10], ["0.1", "0.2", "0.5", "1", "2", "5", "10"])
    for axis in (left, right):
        axis.grid(True, which="both", alpha=0.3)
        axis.ticklabel_format(axis="y", useOffset=False)
    left.legend(title="10 mA, end of each 300 µs step", fontsize=8, title_fontsize=8)
    right.legend(title="corner supply, operating points", fontsize=8, title_fontsize=8)
    return [(save(fig, "regulation", f"signoff sim {CONFIG} line_staircase load_dc, {out}"), out)]


# model against transistors on the 10 kHz load-step train

RECORDS_CONFIG = "studies/model_records.toml"
RECORDS_OUT = os.path.join("build", "records_tt")
TRAIN_PERIOD = 100e-6
TRAIN_BEFORE = 20e-6


def plot_model_train():
    out = simulate("model_train", ["records"], ["tt"], config=RECORDS_CONFIG, out=RECORDS_OUT)
    folder = run_folder(out, "records", "tt")
    fig, axis = figure()
    ends, lows, highs = [], [], []
    for kind, color, label in (("transistor", "tab:blue", "transistors, drawn core extracted"),
                               ("model", "tab:orange", "Verilog-A model fitted at tt")):
        path = os.path.join(folder, f"train_10khz_100n_{kind}_wave.txt")
        time, data = waveform.read_wrdata(path, ["v(vout)"])
        axis.plot([1e6 * t for t in time], data["v(vout)"], color=color, linewidth=1, label=label)
        ends.append(time[-1])
        lows.append(min(data["v(vout)"]))
        highs.append(max(data["v(vout)"]))
    for number in range(int(min(ends) / TRAIN_PERIOD + 0.5)):
        start = 1e6 * number * TRAIN_PERIOD
        axis.axvspan(start, start + 0.5e6 * TRAIN_PERIOD, color="0.92", zorder=0)
    axis.set_xlabel("time from the first load edge (µs), 10 mA in the shaded halves")
    axis.set_ylabel("VOUT (V)")
    axis.set_xlim(-1e6 * TRAIN_BEFORE, 1e6 * min(ends))
    # room for the legend under the curves
    axis.set_ylim(min(lows) - 0.4 * (max(highs) - min(lows)), max(highs) + 0.05 * (max(highs) - min(lows)))
    axis.ticklabel_format(axis="y", useOffset=False)
    axis.grid(True, alpha=0.3)
    axis.legend(title="tt, 10 kHz train, 100 ns edges, 100 nF, 0.3 Ω, 1 nH", fontsize=8, title_fontsize=8,
                loc="lower right")
    run = f"signoff sim {RECORDS_CONFIG} records --corner tt, {out}; model fitted on the same netlists"
    return [(save(fig, "model_train", run), out)]


PLOTS = {
    "wakeup_step": plot_wakeup_step,
    "power_on": plot_power_on,
    "loop_gain": plot_loop_gain,
    "trim": plot_trim,
    "regulation": plot_regulation,
    "model_train": plot_model_train,
}


def main(names):
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        print(f"error: no plot named {', '.join(unknown)}; plots: {', '.join(PLOTS)}", file=sys.stderr)
        return 2
    os.makedirs(IMAGES, exist_ok=True)
    failed = []
    for name in names or list(PLOTS):
        try:
            for image, out in PLOTS[name]():
                print(f"{os.path.relpath(image, ROOT)} from {out}")
        except (MeasureError, SimulationError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"error: not made: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
