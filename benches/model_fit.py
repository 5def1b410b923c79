"""Parameters of the regulator's Verilog-A model from block simulations."""

import math
import os
import re
import subprocess

import numpy as np

from waveform import MeasureError, read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
OSDI = os.path.join(ROOT, "build", "model", "bitreg.osdi")
BOLTZMANN_OVER_Q = 8.617333e-5

# operating point that the small-signal parts are taken at: the state before
# the wake-up step
LOAD_BEFORE_STEP = 0.1e-3

# hold falls at 5 us in the soft-start deck
SOFT_START_RELEASE = 5.1e-6

# defaults of model/bitreg.va, the fit at tt, for the logic bench when no
# corner is given
DEFAULTS = {
    "vref": 1.224, "vin_on": 0.7972, "tau_ref": 4.339e-06, "tau_ss": 8.095e-06, "vin_fit": 3.3,
    "vref_vin": 0.0002728, "tau_vref_fall": -1.483e-07, "tau_vref_rise": -1.699e-07,
    "tau_vref_pole": 5.495e-07, "ss_vin": 0.001893, "gm_ea": 7.205e-05, "isat_ea": 7.234e-06,
    "f_ea": 8.159e+06, "go_vss": -2.436e-08, "go_vin": 4.272e-08, "ea_mid": 0.841, "ea_low": 0.05,
    "ea_high": 0.05, "rz": 2.349e+05, "cc": 2.617e-10, "cea_vss": -1.288e-14, "cea_vin": 1.007e-13,
    "ibias_sf": 5.353e-05, "go_sf": 1.702e-06, "ispec_sf": 1.483e-05, "vt_sf": 0.876, "n_sf": 1.29,
    "sigma_sf": 0.01975, "pg_fit": 2.504, "cpg_vin": 5.553e-12, "cpg_vss": 1.952e-12,
    "ispec_pass": 0.005116, "vt_pass": 0.972, "n_pass": 1.79, "lambda_pass": 0.338, "ratio": 1.47,
    "step": 0.006142, "rdiv": 1.892e+05,
}


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def ekv(vov, ispec, n, phit):
    """Drain current of the interpolated weak-to-strong inversion law."""
    u = np.asarray(vov, dtype=float) / (2 * n * phit)
    return ispec * np.logaddexp(0, u) ** 2


def ekv_slope(current, ispec, n, phit):
    """Transconductance of the ekv() law where it carries current."""
    root = math.sqrt(current / ispec)
    return 2 * ispec * root * (-math.expm1(-root)) / (2 * n * phit)


def fit_ekv(vsg, current, phit, low, high):
    """Fit ispec, vt and n of ekv() to current against vsg.

    Only points with low <= current <= high count, and the error is taken in
    log current, so that weak and strong inversion weigh alike.
    """
    vsg = np.asarray(vsg, dtype=float)
    current = np.asarray(current, dtype=float)
    keep = (current >= low) & (current <= high)
    if keep.sum() < 8:
        raise MeasureError(f"only {keep.sum()} points between {low:g} and {high:g} A")
    vsg, log_current = vsg[keep], np.log(current[keep])

    def best_ispec(vt, n):
        shape = 2 * np.log(np.logaddexp(0, (vsg[None, :] - vt[:, None]) / (2 * n * phit)))
        log_ispec = np.mean(log_current[None, :] - shape, axis=1)
        error = np.mean((log_current[None, :] - shape - log_ispec[:, None]) ** 2, axis=1)
        return log_ispec, error

    best = None
    for n in np.arange(1.0, 3.0, 0.01):
        vt = np.arange(vsg.min() - 0.6, vsg.max() + 0.2, 0.002)
        log_ispec, error = best_ispec(vt, n)
        index = int(np.argmin(error))
        if best is None or error[index] < best[0]:
            best = (error[index], math.exp(log_ispec[index]), vt[index], n)
    error, ispec, vt, n = best
    if math.sqrt(error) > 0.2:
        raise MeasureError(f"current law misfit of {100 * math.sqrt(error):.0f}% rms")
    return {"ispec": ispec, "vt": float(vt), "n": float(n), "rms_log_error": math.sqrt(error)}


def interpolate_at(x, y, x0):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if not x.min() <= x0 <= x.max():
        raise MeasureError(f"{x0:g} outside the sweep {x.min():g} to {x.max():g}")
    order = np.argsort(x)
    return float(np.interp(x0, x[order], y[order]))


def fit_transfer(difference, sink, window=0.0101):
    """Transconductance at zero input and the saturated current of the ota.

    sink is the current drawn out of the output against the input difference;
    it must rise with the difference and level off at both ends.
    """
    difference = np.asarray(difference, dtype=float)
    sink = np.asarray(sink, dtype=float)
    near = np.abs(difference) <= window
    if near.sum() < 3:
        raise MeasureError("too few points near zero input")
    gm = float(np.polyfit(difference[near], sink[near], 1)[0])
    if gm <= 0:
        raise MeasureError(f"transconductance {gm:g} S is not positive: the input sense is swapped")
    top, bottom = sink[difference.argmax()], sink[difference.argmin()]
    isat = float(top - bottom) / 2
    offset = float(top + bottom) / 2
    if isat <= 0:
        raise MeasureError("the output current does not saturate")
    ends = np.abs(difference) >= 0.8 * np.abs(difference).max()
    slope_at_ends = abs(np.polyfit(difference[ends & (difference > 0)], sink[ends & (difference > 0)], 1)[0])
    if slope_at_ends > 0.1 * gm:
        raise MeasureError("the output current has not levelled off at the end of the sweep")
    return {"gm": gm, "isat": isat, "offset": offset}


def fit_output(level, sink_zero, sink_high, sink_low, window, vdd, saturated_level=None):
    """Output conductance, balance level and swing limits of the ota.

    sink_zero is taken with zero input, sink_high with the input driving the
    output down (sinking) and sink_low driving it up (sourcing, negative
    sink), both of these on saturated_level when it is given. Window is the
    range of output levels the regulator uses.
    """
    level = np.asarray(level, dtype=float)
    sink_zero = np.asarray(sink_zero, dtype=float)
    inside = (level >= window[0]) & (level <= window[1])
    if inside.sum() < 3:
        raise MeasureError("too few points in the output window")
    go, intercept = np.polyfit(level[inside], sink_zero[inside], 1)
    if go <= 0:
        raise MeasureError(f"output conductance {go:g} S is not positive")
    mid = -intercept / go
    if saturated_level is not None:
        level = np.asarray(saturated_level, dtype=float)
        inside = (level >= window[0]) & (level <= window[1])
        if inside.sum() < 3:
            raise MeasureError("too few saturated points in the output window")

    def edge(current, sign):
        if len(current) != len(level):
            raise MeasureError("a saturated sweep does not match its levels")
        current = sign * np.asarray(current, dtype=float)
        full = np.median(current[inside])
        if full <= 0:
            raise MeasureError("saturated current has the wrong sign")
        # where the current holds up to the end of the sweep, the swing
        # reaches that end
        below = np.nonzero(current < full / 2)[0]
        if sign > 0:
            below = below[level[below] < window[0]]
            return float(level[below.max()] if below.size else level.min())
        below = below[level[below] > window[1]]
        return float(level[below.min()] if below.size else level.max())

    low = edge(sink_high, 1)
    high = vdd - edge(sink_low, -1)
    return {"go": float(go), "mid": float(mid), "low": low, "high": high}


def fit_admittance(freq, real, imag, band=(1e6, 3e6)):
    """Cc, Rz, the output conductance and C at ea from the admittance of ea.

    The node sees go + jwCea + 1/(Rz + 1/jwCc): Cc from the lowest frequency,
    Rz from the real part two decades above the zero, Cea from what is left
    of the imaginary part over the band around the ea pole.
    """
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(real, dtype=float) + 1j * np.asarray(imag, dtype=float)
    omega = 2 * np.pi * freq
    cc = float(admittance.imag[0] / omega[0])
    if cc <= 0:
        raise MeasureError("the admittance of ea is not capacitive at low frequency")
    go_low = float(admittance.real[0])
    # rz from where the rz-cc branch is resistive
    rz_guess = None
    for index in range(len(freq)):
        real_part = admittance.real[index]
        if real_part > 0 and omega[index] * cc / real_part > 100:
            rz_guess = 1 / (real_part - go_low)
            break
    if rz_guess is None or rz_guess <= 0:
        raise MeasureError("no frequency where the rz-cc branch is resistive")
    rz = float(rz_guess)
    inside = band_of(freq, band)
    branch = rz_cc_branch(omega[inside], rz, cc)
    cea = float(np.mean((admittance.imag[inside] - branch.imag) / omega[inside]))
    if cea <= 0:
        raise MeasureError("no capacitance left at ea")
    return {"cc": cc, "rz": rz, "go": go_low, "cea": cea}


def band_of(freq, band):
    inside = (freq >= band[0] * 0.999) & (freq <= band[1] * 1.001)
    if inside.sum() < 2:
        raise MeasureError(f"fewer than two points from {band[0]:g} to {band[1]:g} Hz")
    return inside


def rz_cc_branch(omega, rz, cc):
    return 1 / (rz + 1 / (1j * omega * cc))


def follow(driven, other, other_self, cross):
    """Current out of a node when pg is left to the follower instead of held.

    driven is the node's own current per volt with pg held, cross its current
    per volt on pg, other the current out of pg per volt of the drive and
    other_self that of pg per volt on pg. pg then moves by -other/other_self.
    """
    driven, other, other_self, cross = (np.asarray(value, dtype=complex)
                                        for value in (driven, other, other_self, cross))
    if np.any(other_self.real <= 0):
        raise MeasureError("the pass gate node has no conductance to hold it")
    return driven - cross * other / other_self


def follower_conductances(pg_from_ea, pg_own, pg_from_supply):
    """Transconductance, drain conductance and bias-source conductance of the
    follower from the currents out of pg at the lowest frequency.

    With ea, pg and the supply held in turn, pg sees -gm from ea, gm + gds +
    gbias from itself and -gbias from the supply.
    """
    gm = -float(np.real(pg_from_ea[0]))
    gbias = -float(np.real(pg_from_supply[0]))
    gds = float(np.real(pg_own[0])) - gm - gbias
    if gm <= 0:
        raise MeasureError("the follower does not pull pg down as ea falls")
    if gds < 0 or gbias < 0:
        raise MeasureError("a conductance at pg is negative")
    return {"gm": gm, "gds": gds, "gbias": gbias}


def fit_supply_admittance(freq, admittance, rz, cc, band=(1e6, 3e6)):
    """Output conductance and capacitance from ea to vin.

    admittance is the current out of ea per volt on vin with ea held. It
    holds the rz-cc branch to vin, which is taken off; what is left is
    -(go_vin + jw cea_vin).
    """
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    omega = 2 * np.pi * freq
    rest = admittance + rz_cc_branch(omega, rz, cc)
    inside = band_of(freq, band)
    return {"go_vin": float(-rest.real[0]),
            "cea_vin": float(np.mean(-rest.imag[inside] / omega[inside]))}


def fit_reference_supply(freq, gain, band=(1e3, 2e5)):
    """vref against the supply as k + jw tau / (1 + jw pole).

    k is the gain at the lowest frequency. pole is searched on a log grid,
    and tau, signed, follows from it by least squares over the band, each
    frequency weighted alike.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    k = float(gain.real[0])
    inside = band_of(freq, band)
    omega = 2 * np.pi * freq[inside]
    rest = gain[inside] - k
    if np.any(np.abs(rest) == 0):
        raise MeasureError("vref does not move with the supply in the band")
    best = None
    for pole in np.logspace(-9, -4, 501):
        shape = 1j * omega / (1 + 1j * omega * pole)
        weight = 1 / np.abs(rest)
        tau = float(np.sum((weight * shape).conj() * weight * rest).real / np.sum(np.abs(weight * shape) ** 2))
        error = float(np.sqrt(np.mean(np.abs(weight * (rest - tau * shape)) ** 2)))
        if best is None or error < best[0]:
            best = (error, tau, float(pole))
    error, tau, pole = best
    if error > 0.3:
        raise MeasureError(f"vref against the supply misfits by {100 * error:.0f}% rms")
    return {"k": k, "tau": tau, "pole": pole, "rms_error": error}


def edge_times(time, value):
    """Midpoint crossings of a two-level waveform, each with +1 rising or -1 falling."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    middle = (value.min() + value.max()) / 2
    side = value >= middle
    found = []
    for index in np.nonzero(side[1:] != side[:-1])[0]:
        v0, v1 = value[index] - middle, value[index + 1] - middle
        t0, t1 = time[index], time[index + 1]
        found.append((float(t0 + (t1 - t0) * v0 / (v0 - v1)), 1 if v1 > v0 else -1))
    return found


def fit_reference_steps(time, vin, vref, hold, guard=0.5e-6, span=1e-6):
    """Kick of vref on a falling and a rising supply step, as a time constant.

    For each edge the area of vref above its level before the edge, less the
    level it settles to, is divided by the supply step, so that a small
    signal of the form jw tau gives tau. The level before each edge is the
    mean over span, guard ahead of it, and the settled level the mean over
    span, guard ahead of the next edge or the end.
    """
    time, vin, vref, hold = (np.asarray(value, dtype=float) for value in (time, vin, vref, hold))
    found = edge_times(time, vin)
    if [sense for _, sense in found] != [-1, 1]:
        raise MeasureError("the supply must step down once and then up once")
    if hold.max() > 0.4:
        raise MeasureError("hold rose during the supply steps")
    stops = [found[1][0], time[-1] + guard]
    taus = {}
    for (edge, sense), stop in zip(found, stops):
        start = edge - guard - span
        if start < time[0]:
            raise MeasureError("no settled span before a supply edge")

        def mean(low, high, value):
            inside = (time >= low) & (time <= high)
            if inside.sum() < 2:
                raise MeasureError("too few samples to average")
            return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

        before = mean(start, edge - guard, vref)
        if not 1.1 < before < 1.35:
            raise MeasureError(f"vref is {before:.3f} V before a supply edge: not the working state")
        after = mean(stop - guard - span, stop - guard, vref)
        step = mean(stop - guard - span, stop - guard, vin) - mean(start, edge - guard, vin)
        inside = (time >= edge - guard) & (time <= stop - guard)
        excess = vref[inside] - before - (after - before) * (time[inside] >= edge)
        taus["fall" if sense < 0 else "rise"] = float(np.trapezoid(excess, time[inside]) / step)
    return taus


def fit_soft_start_supply(freq, gain, tau_ss, band=(1e5, 1e6)):
    """Share of a supply step that reaches ss at once, with vref held.

    ss is taken as k jw tau_ss / (1 + jw tau_ss) of the supply, fitted by
    least squares over the band.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    inside = band_of(freq, band)
    omega = 2 * np.pi * freq[inside]
    shape = 1j * omega * tau_ss / (1 + 1j * omega * tau_ss)
    return float(np.sum(shape.conj() * gain[inside]).real / np.sum(np.abs(shape) ** 2))


def fit_pole(freq, real, imag):
    """Dc transconductance and its pole from the phase lag near 30 degrees."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(real, dtype=float) + 1j * np.asarray(imag, dtype=float)
    gm = float(gain.real[0])
    if gm <= 0:
        raise MeasureError("transconductance is not positive at low frequency")
    lag = -np.angle(gain)
    if lag.max() < math.radians(30):
        raise MeasureError("the transconductance lags less than 30 degrees in the sweep")
    index = int(np.nonzero(lag >= math.radians(30))[0][0])
    pole = float(freq[index] / math.tan(lag[index]))
    return {"gm": gm, "pole": pole}


def fit_capacitance(freq, imag, at):
    """Capacitance of a node from the imaginary part of its admittance."""
    value = interpolate_at(freq, imag, at) / (2 * np.pi * at)
    if value <= 0:
        raise MeasureError("the node is not capacitive")
    return value


def fit_divider(codes, ratios):
    """Ratio vout/fb at the mid code and its relative step per code."""
    codes = np.asarray(codes, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if sorted(codes.tolist()) != list(range(-8, 8)):
        raise MeasureError("the divider needs every code from -8 to +7")
    slope, intercept = np.polyfit(codes, ratios, 1)
    if slope <= 0:
        raise MeasureError("the ratio falls with the code")
    return {"ratio": float(intercept), "step": float(slope / intercept)}


def crossing(time, value, level):
    """First time the waveform rises through level, interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = np.nonzero(value >= level)[0]
    if not above.size or above[0] == 0:
        raise MeasureError(f"the waveform never rises through {level:g}")
    k = above[0]
    return float(time[k - 1] + (level - value[k - 1]) * (time[k] - time[k - 1]) / (value[k] - value[k - 1]))


def fit_reference_start(time, vin, vref, final):
    """Supply level at which the reference comes up and its time constant.

    The model takes the reference as final * on(vin) through one pole, so
    vin_on is the supply when vref passes half its final value and tau the
    time from half to 90% over ln 5.
    """
    half = crossing(time, vref, 0.5 * final)
    ninety = crossing(time, vref, 0.9 * final)
    tau = (ninety - half) / math.log(5)
    if tau <= 0:
        raise MeasureError("the reference does not rise")
    return {"vin_on": interpolate_at(time, vin, half), "tau": tau}


def fit_soft_start(time, ss, final, release):
    """Time constant of the soft start from its 10% to 90% rise after release."""
    time = np.asarray(time, dtype=float)
    ss = np.asarray(ss, dtype=float)
    after = time >= release
    if after.sum() < 3:
        raise MeasureError("no samples after the release")
    if ss[after][0] > 0.1 * final:
        raise MeasureError("the soft-start node was not discharged at the release")
    rise = crossing(time[after], ss[after], 0.9 * final) - crossing(time[after], ss[after], 0.1 * final)
    return rise / math.log(9)


def run_ngspice(deck_name, folder, values, run_name=None):
    """Write a deck (one of the fitting decks, or a path) into folder as
    RUN_NAME.sp with its tokens filled in, and run it."""
    with open(os.path.join(DECKS, deck_name)) as handle:
        text = handle.read()
    for token in sorted(values, key=len, reverse=True):
        text = text.replace(token, values[token])
    left = sorted(set(re.findall(r"\$[A-Z][A-Z_]*", text)))
    if left:
        raise MeasureError(f"{deck_name}: tokens left unfilled: {', '.join(left)}")
    run_name = run_name or os.path.basename(deck_name)[:-3]
    with open(os.path.join(folder, run_name + ".sp"), "w") as handle:
        handle.write(text)
    return simulate(run_name + ".sp", folder)


def simulate(deck, folder):
    """Run ngspice in batch on a deck in folder; any error line voids the run."""
    log = os.path.splitext(deck)[0] + ".log"
    environment = dict(os.environ, ROOT=ROOT)
    result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=folder, env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    path = os.path.join(folder, log)
    if not os.path.isfile(path):
        raise MeasureError(f"{deck}: ngspice wrote no log (exit {result.returncode})")
    with open(path) as handle:
        output = handle.read()
    bad = [line for line in output.splitlines()
           if line.lower().lstrip().startswith("error") or "error:" in line.lower()]
    if result.returncode != 0 or bad:
        raise MeasureError(f"{deck} failed: {'; '.join(bad[:3]) or result.returncode}")
    return output


def read_columns(path, columns):
    scale, data = read_wrdata(path, columns)
    data = {name: np.asarray(value) for name, value in data.items()}
    return np.asarray(scale), data


def read_bias(path, low=1.1, high=1.35):
    """vref and the two bias sink currents from the operating point of the core."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        words = handle.read().split()
    if len(words) != 5 or words[0] != "reference":
        raise MeasureError(f"{path}: unparsed")
    try:
        vref, hold, sink_ea, sink_buf = (float(word) for word in words[1:])
    except ValueError:
        raise MeasureError(f"{path}: unparsed") from None
    if not low < vref < high or hold > 0.4:
        raise MeasureError(f"{path}: the reference is not in its working state (vref {vref:.3f} V, hold {hold:.2f} V)")
    if sink_ea <= 0 or sink_buf <= 0:
        raise MeasureError(f"{path}: a bias current is not a sink")
    return vref, sink_ea, sink_buf


REFERENCE_BIAS = """xref vin 0 vref ibias_ea_ref ibias_buf_ref hold vref bias_gate bias_gate reference
vsense_ea ibias_ea ibias_ea_ref 0
vsense_buf ibias_buf ibias_buf_ref 0
* res_xhigh_po can give a false operating point, so the search starts from
* the working state
.nodeset v(vref)=1.22 v(hold)=0 v(xref.na)=0.7 v(xref.nb)=0.7 v(xref.xcore.e2)=0.64
+ v(xref.xstart.nkr)=1.22 v(xref.xstart.nkr2)=0.75
"""


def reference_bias(folder, values):
    """Operating point of the reference loaded by the opened core.

    The sweeps then bias the core from sources at these values, because
    under hspice compatibility every sweep point with res_xhigh_po in the
    circuit falls back to gmin stepping, which made one corner's fit take
    ten minutes.
    """
    with open(os.path.join(folder, "bias.inc"), "w") as handle:
        handle.write(REFERENCE_BIAS)
    for gmin in ("1e-10", "1e-9"):
        run_ngspice("core_op.sp", folder, {**values, "$GMIN": gmin})
        try:
            vref, sink_ea, sink_buf = read_bias(os.path.join(folder, "core_op.txt"))
            break
        except MeasureError as problem:
            failure = problem
    else:
        raise failure
    with open(os.path.join(folder, "bias.inc"), "w") as handle:
        handle.write(f"vvref vref 0 {vref:.6f}\nvhold hold 0 0\n"
                     f"isink_ea ibias_ea 0 {sink_ea:.6e}\nisink_buf ibias_buf 0 {sink_buf:.6e}\n")
    return vref, sink_ea, gmin


def reference_steps(folder, values, gmin):
    """Kick of vref on the supply steps, from the working state.

    The transient starts from an operating point that can land
    res_xhigh_po in a false state, at a gmin that need not be the one that
    served the opened core, so each gmin is tried in turn.
    """
    failure = None
    for trial in dict.fromkeys((gmin, "1e-10", "1e-9", "1e-12")):
        # the resistor model's power function can overflow on the way to a
        # false state, which ends that run; the next gmin is tried then
        try:
            run_ngspice("reference_line.sp", folder, {**values, "$GMIN": trial})
        except MeasureError as error:
            failure = str(error)
            continue
        time, steps = read_columns(os.path.join(folder, "reference_line.txt"), ["v(vin)", "v(vref)", "v(hold)"])
        if 1.1 < steps["v(vref)"][0] < 1.35 and steps["v(hold)"][0] < 0.4:
            return fit_reference_steps(time, steps["v(vin)"], steps["v(vref)"], steps["v(hold)"])
        failure = f"vref {steps['v(vref)'][0]:.3f} V, hold {steps['v(hold)'][0]:.2f} V"
    raise MeasureError(f"reference_line.sp: no gmin gave the working state ({failure})")


def fit_corner(header, netlist, folder, vdd, temp, vcore=1.8):
    """Every model parameter at one corner, from the block decks run in folder."""
    os.makedirs(folder, exist_ok=True)
    phit = thermal_voltage(temp)
    values = {"$SIGNOFF_HEADER": header, "$SIGNOFF_NETLIST": netlist, "$ROOT": ROOT,
              "$TOP": f"{vdd - 0.05:.3f}"}
    params = {}

    # follower and pass array against the pass gate, ea where a 1 mA pass
    # gate would put it
    with open(os.path.join(folder, "levels.inc"), "w") as handle:
        handle.write(f".param ea_level={vdd - 2.0:.3f} pg_level={vdd - 1.0:.3f}\n")
    params["vref"], sink_ea, gmin = reference_bias(folder, values)
    freq, gain = read_columns(os.path.join(folder, "vref_supply.txt"), ["rr", "ri"])
    line = fit_reference_supply(freq, gain["rr"] + 1j * gain["ri"])
    params.update(vin_fit=vdd, vref_vin=line["k"], tau_vref_pole=line["pole"])
    params["_tau_vref_vin"] = line["tau"]
    kick = reference_steps(folder, values, gmin)
    params.update(tau_vref_fall=kick["fall"], tau_vref_rise=kick["rise"])
    run_ngspice("core_dc.sp", folder, values)
    pg, near = read_columns(os.path.join(folder, "core_dc_near.txt"), ["pass", "follower"])
    _, far = read_columns(os.path.join(folder, "core_dc_far.txt"), ["pass"])
    vsg_pass = vdd - pg
    law = fit_ekv(vsg_pass, near["pass"], phit, 1e-6, 30e-3)
    params.update(ispec_pass=law["ispec"], vt_pass=law["vt"], n_pass=law["n"])
    ratio = interpolate_at(vsg_pass, far["pass"] / near["pass"], law["vt"] + 0.2)
    vsd_near, vsd_far = vdd - 1.8, vdd - 1.6
    params["lambda_pass"] = max(0.0, (ratio - 1) / (vsd_far - ratio * vsd_near))

    # bias source from vin, read where the follower is off
    ea_guess = vdd - 2.0
    off = (pg - ea_guess) < 0.1
    if off.sum() < 4:
        raise MeasureError("too few points with the follower off")
    go_sf, ibias0 = np.polyfit(vdd - pg[off], -near["follower"][off], 1)
    if ibias0 <= 0 or go_sf < 0:
        raise MeasureError("the follower bias source does not source current")
    params["ibias_sf"], params["go_sf"] = float(ibias0), float(go_sf)
    bias = ibias0 + go_sf * (vdd - pg)
    follower = fit_ekv(pg - ea_guess, near["follower"] + bias, phit, 0.1 * ibias0, 40 * ibias0)
    params.update(ispec_sf=follower["ispec"], vt_sf=follower["vt"], n_sf=follower["n"])

    # operating levels before the wake-up step
    vsg_before = law["vt"] + 2 * law["n"] * phit * math.log(math.expm1(math.sqrt(LOAD_BEFORE_STEP / law["ispec"])))
    pg_level = vdd - vsg_before
    ibias = ibias0 + go_sf * vsg_before
    vsg_follower = follower["vt"] + 2 * follower["n"] * phit * math.log(math.expm1(math.sqrt(ibias / follower["ispec"])))
    ea_level = pg_level - vsg_follower
    params["_gm_sf"] = ekv_slope(ibias, follower["ispec"], follower["n"], phit)
    params["_ibias_sf"] = ibias
    with open(os.path.join(folder, "levels.inc"), "w") as handle:
        handle.write(f".param ea_level={ea_level:.4f} pg_level={pg_level:.4f}\n")
    params["_pg_level"], params["_ea_level"] = pg_level, ea_level

    # error amplifier and pass gate node
    run_ngspice("core_ea.sp", folder, values)
    _, fine = read_columns(os.path.join(folder, "ea_transfer_near.txt"), ["difference", "sink"])
    _, transfer = read_columns(os.path.join(folder, "ea_transfer.txt"), ["difference", "sink"])
    ota = fit_transfer(np.concatenate([fine["difference"], transfer["difference"]]),
                       np.concatenate([fine["sink"], transfer["sink"]]))
    params.update(gm_ea=ota["gm"], isat_ea=ota["isat"])
    level, zero = read_columns(os.path.join(folder, "ea_output_zero.txt"), ["sink"])
    saturated, sinking = read_columns(os.path.join(folder, "ea_output_sink.txt"), ["sink"])
    _, sourcing = read_columns(os.path.join(folder, "ea_output_source.txt"), ["sink"])
    output = fit_output(level, zero["sink"], sinking["sink"], sourcing["sink"],
                        (ea_level - 0.4, ea_level + 0.4), vdd, saturated)
    params.update(ea_mid=output["mid"], ea_low=output["low"], ea_high=output["high"])

    # pg follows ea through the follower as built: the three runs hold ea
    # and pg and drive ea, pg and the supply in turn
    runs = {}
    for name in ("ea", "pg", "supply"):
        freq, run = read_columns(os.path.join(folder, f"{name}_admittance.txt"), ["yr", "yi", "pr", "pq"])
        runs[name] = (run["yr"] + 1j * run["yi"], run["pr"] + 1j * run["pq"])
        if len(freq) != len(runs["ea"][0]):
            raise MeasureError(f"{name}_admittance.txt: the sweeps differ")
    ea_own, pg_from_ea = runs["ea"]
    ea_from_pg, pg_own = runs["pg"]
    ea_from_supply, pg_from_supply = runs["supply"]
    sweep = freq
    following = follow(ea_own, pg_from_ea, pg_own, ea_from_pg)
    params["_follower_gain"] = float((-pg_from_ea[0] / pg_own[0]).real)
    network = fit_admittance(freq, following.real, following.imag)
    supply = fit_supply_admittance(freq, follow(ea_from_supply, pg_from_supply, pg_own, ea_from_pg),
                                   network["rz"], network["cc"])
    params.update(rz=network["rz"], cc=network["cc"], go_vin=supply["go_vin"],
                  go_vss=output["go"] - supply["go_vin"], cea_vin=supply["cea_vin"],
                  cea_vss=network["cea"] - supply["cea_vin"])
    params["_cea"] = network["cea"]
    freq, gain = read_columns(os.path.join(folder, "ea_transconductance.txt"), ["gr", "gi"])
    params["f_ea"] = fit_pole(freq, gain["gr"], gain["gi"])["pole"]
    cpg = fit_capacitance(sweep, pg_own.imag, 1e6)
    params["cpg_vin"] = fit_capacitance(sweep, -pg_from_supply.imag, 1e6)
    params["cpg_vss"] = cpg - params["cpg_vin"]
    params["_cpg"] = cpg

    # the follower's drain conductance shifts its gate drive, so its law is
    # fitted again on that shifted drive
    conductance = follower_conductances(pg_from_ea, pg_own, pg_from_supply)
    sigma = conductance["gds"] / conductance["gm"]
    drive = pg - ea_guess + sigma * (pg - pg_level)
    follower = fit_ekv(drive, near["follower"] + bias, phit, 0.1 * ibias0, 40 * ibias0)
    params.update(ispec_sf=follower["ispec"], vt_sf=follower["vt"], n_sf=follower["n"],
                  sigma_sf=sigma, pg_fit=pg_level)
    params["_gm_sf"] = ekv_slope(ibias, follower["ispec"], follower["n"], phit)

    # divider
    runs = []
    for code in range(-8, 8):
        word = code & 15
        for bit in range(4):
            runs.append(f"alter vtrim{bit} dc = {vcore if word >> bit & 1 else 0}")
        runs.append("op")
        runs.append(f"echo {code} $&v(fb) $&i(vdrive) >> divider.txt")
    run_ngspice("divider.sp", folder, {**values, "$CODE_RUNS": "\n".join(runs)})
    table = np.loadtxt(os.path.join(folder, "divider.txt"), skiprows=1, ndmin=2)
    if table.shape != (16, 3):
        raise MeasureError("divider.txt: expected 16 codes")
    divider = fit_divider(table[:, 0], 1.8 / table[:, 1])
    params.update(ratio=divider["ratio"], step=divider["step"])
    params["rdiv"] = float(1.8 / np.median(np.abs(table[:, 2])))

    # reference start-up
    run_ngspice("reference_start.sp", folder, values)
    time, start = read_columns(os.path.join(folder, "reference_start.txt"), ["v(vin)", "v(vref)", "v(hold)"])
    reference = fit_reference_start(time, start["v(vin)"], start["v(vref)"], params["vref"])
    params.update(vin_on=reference["vin_on"], tau_ref=reference["tau"])

    # soft start after hold, and ss against the supply with vref held
    held = {**values, "$VREF": f"{params['vref']:.6f}", "$SINK_EA": f"{sink_ea:.6e}"}
    run_ngspice("soft_start.sp", folder, held)
    time, soft = read_columns(os.path.join(folder, "soft_start.txt"), ["v(ss)"])
    params["tau_ss"] = fit_soft_start(time, soft["v(ss)"], params["vref"], SOFT_START_RELEASE)
    run_ngspice("soft_start_supply.sp", folder, held)
    freq, gain = read_columns(os.path.join(folder, "ss_supply.txt"), ["sr", "si"])
    params["ss_vin"] = fit_soft_start_supply(freq, gain["sr"] + 1j * gain["si"], params["tau_ss"])
    return params


def model_card(params, name):
    """A .model line for bitreg_model with every parameter of the model."""
    fields = [f"{key}={value:.6g}" for key, value in sorted(params.items()) if not key.startswith("_")]
    return f".model {name} bitreg_model (\n+ " + "\n+ ".join(fields) + ")"


def fit_from_environment():
    """Fit at the corner that signoff names in the environment, write the
    card into the run folder, and return the parameters, the folder and the
    tokens of the model and transistor decks."""
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        vcore = float(os.environ.get("SIGNOFF_VCORE", "1.8"))
    except (KeyError, ValueError) as problem:
        raise MeasureError(f"the corner is not set ({problem})") from None
    if not os.path.isfile(OSDI):
        raise MeasureError(f"{OSDI} is missing; run make model")
    params = fit_corner(header, netlist, folder, vdd, temp, vcore)
    with open(os.path.join(folder, "card.inc"), "w") as handle:
        handle.write(model_card(params, "bitreg_fit") + "\n")
    tokens = {"$SIGNOFF_HEADER": header, "$SIGNOFF_NETLIST": netlist, "$ROOT": ROOT, "$OSDI": OSDI,
              "$VDD": f"{vdd:g}", "$TEMP": f"{temp:g}", "$VCORE": f"{vcore:g}"}
    return params, folder, tokens
