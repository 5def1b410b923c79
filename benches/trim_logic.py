"""Trim search in Icarus around the regulator's Verilog-A model, one ngspice run a case."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from model_fit import DEFAULTS, OSDI, fit_from_environment, model_card, simulate  # noqa: E402
from waveform import MeasureError, fail, read_wrdata, signoff_dir  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "trim_search.sv")
WRAPPER = os.path.join(ROOT, "benches", "trim_logic_top.sv")

TARGET = 1.800
CODES = list(range(-8, 8))
ESR = 0.1
CLOCK_PERIOD = 1e-6
RESET_RELEASE = 50.2e-6
START_RISE = 100.2e-6
START_FALL = 103.2e-6
# after the last bit the run goes on long enough to see done and the code held
HOLD_AFTER = 100e-6
COLUMNS = ["v(vout)", "v(done)", "v(trim0)", "v(trim1)", "v(trim2)", "v(trim3)"]


@dataclass
class Case:
    offset_pct: float
    cout: str
    iload: float

    @property
    def name(self):
        sign = "minus" if self.offset_pct < 0 else "plus"
        offset = f"{abs(self.offset_pct):.1f}".replace(".", "p")
        load = f"{self.iload * 1e3:g}".replace(".", "p")
        return f"{sign}{offset}_{self.cout}_{load}ma"

    def label(self):
        return f"offset {self.offset_pct:+.1f}%, {self.cout}F, {self.iload * 1e3:g} mA"


# offsets across the trim range at both capacitors and load ends, then one
# target beyond each end of the range
CASES = [Case(offset, cout, iload)
         for offset in (-4.0, -1.7, 0.2, 2.6, 4.6)
         for cout in ("100n", "1u")
         for iload in (0.1e-3, 10e-3)]
CASES += [Case(-6.5, "1u", 0.1e-3), Case(6.5, "1u", 0.1e-3)]

NETWORK = """\
vsupply vin 0 {supply}
nreg vin vout 0 trim0 trim1 trim2 trim3 regulator
lbond vout pad 1n
resr pad cap {esr}
cout cap 0 {cout}
bload vout 0 i = {iload} * tanh(max(v(vout), 0) / 0.1)
"""

DC_DECK = """\
trim codes of the regulator model, one operating point a code
.control
pre_osdi {osdi}
.endc
.include {card}
.temp {temp}
{network}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
.nodeset v(vout)={target}

.control
set num_threads=1
echo "code vout" > {result}
{runs}
.endc
.end
"""

TRANSIENT_DECK = """\
trim search around the regulator model
.control
pre_osdi {osdi}
.endc
.include {card}
.temp {temp}
.options method=gear
{network}
* tester's comparator, half a step above the target
vthreshold threshold 0 {threshold}
acompare [%vd(vout threshold)] [above] comparator
.model comparator adc_bridge in_low=0 in_high=0 rise_delay=1n fall_delay=1n

* clock, reset and start at the core level
vclock clock 0 pulse(0 {vcore} {half_period} 10n 10n {high_time} {period})
vreset reset_n 0 pwl(0 0 {reset} 0 {reset_edge} {vcore})
vstart start 0 pwl(0 0 {start} 0 {start_edge} {vcore} {stop} {vcore} {stop_edge} 0)
ainputs [clock reset_n start] [clock_d reset_d start_d] core_in
.model core_in adc_bridge in_low={in_low} in_high={in_high} rise_delay=1n fall_delay=1n

alogic [clock_d reset_d start_d above] [done_d trim3_d trim2_d trim1_d trim0_d] search
.model search d_cosim simulation="ivlng" sim_args=["{logic}"]

* trim pins driven through the wiring resistance into the switch gates
aoutputs [done_d trim3_d trim2_d trim1_d trim0_d] [done trim3_out trim2_out trim1_out trim0_out] core_out
.model core_out dac_bridge out_low=0 out_high={vcore} t_rise=5n t_fall=5n
rtrim0 trim0_out trim0 1k
rtrim1 trim1_out trim1 1k
rtrim2 trim2_out trim2 1k
rtrim3 trim3_out trim3 1k
ctrim0 trim0 0 20f
ctrim1 trim1 0 20f
ctrim2 trim2 0 20f
ctrim3 trim3 0 20f

.control
set num_threads=1
save v(vout) v(done) v(trim0) v(trim1) v(trim2) v(trim3)
tran 1u {end}
linearize v(vout) v(done) v(trim0) v(trim1) v(trim2) v(trim3)
set wr_vecnames
set wr_singlescale
wrdata {result} v(vout) v(done) v(trim0) v(trim1) v(trim2) v(trim3)
.endc
.end
"""


def wait_cycles(path=RTL):
    with open(path) as handle:
        found = re.search(r"parameter\s+int\s+WAIT_CYCLES\s*=\s*(\d+)", handle.read())
    if not found:
        raise MeasureError(f"{path}: no WAIT_CYCLES default")
    return int(found.group(1))


def read_dc(path):
    """VOUT of codes -8 to +7 from the lines of code and VOUT that the DC deck writes."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != ["code", "vout"]:
        raise MeasureError(f"{path}: missing header")
    vout = []
    for number, fields in enumerate(lines[1:], start=2):
        expected = CODES[len(vout)] if len(vout) < len(CODES) else None
        try:
            code, value = int(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number}: unparsed line") from None
        if len(fields) != 2 or code != expected or not math.isfinite(value) or not 0 < value < 5:
            raise MeasureError(f"{path}:{number}: expected code {expected} and one VOUT")
        vout.append(value)
    if len(vout) != len(CODES):
        raise MeasureError(f"{path}: {len(vout)} codes, expected {len(CODES)}")
    return vout


def expected_code(vout, target=TARGET):
    """The code whose VOUT lies nearest the target."""
    if len(vout) != len(CODES):
        raise MeasureError(f"{len(vout)} codes, expected {len(CODES)}")
    distance = [abs(value - target) for value in vout]
    return CODES[distance.index(min(distance))]


def threshold(vout, target=TARGET):
    """Comparator threshold: the target plus half the mean step."""
    if len(vout) != len(CODES):
        raise MeasureError(f"{len(vout)} codes, expected {len(CODES)}")
    step = (vout[-1] - vout[0]) / (len(vout) - 1)
    if step <= 0:
        raise MeasureError(f"VOUT does not rise with the code (mean step {step:.4g} V)")
    return target + step / 2


def code_from_pins(levels, vcore):
    """Two's-complement code from the levels of TRIM0 to TRIM3, None while a level lies between the rails."""
    if len(levels) != 4:
        raise MeasureError(f"{len(levels)} trim levels, expected 4")
    word = 0
    for bit, level in enumerate(levels):
        if level > 0.8 * vcore:
            word |= 1 << bit
        elif level >= 0.2 * vcore:
            return None
    return word - 16 if word & 8 else word


def outcome(time_points, data, vcore, start):
    """Final code, the time at which done rose after start, and whether done was high before start.

    The rise counts only if done is still high at the end.
    """
    done = data["v(done)"]
    early = any(level > 0.5 * vcore for moment, level in zip(time_points, done) if moment <= start)
    rise = next((moment for moment, level in zip(time_points, done) if moment > start and level > 0.5 * vcore), None)
    if rise is not None and done[-1] < 0.5 * vcore:
        rise = None
    final = code_from_pins([data[f"v(trim{bit})"][-1] for bit in range(4)], vcore)
    return final, rise, early


def model_params():
    """The card fitted at signoff's corner, else the model's defaults."""
    if not os.environ.get("SIGNOFF_HEADER"):
        return dict(DEFAULTS)
    return fit_from_environment()[0]


def compiler():
    """The iverilog of ngspice's own installation: d_cosim runs the compiled
    logic on that installation's vvp runtime, which refuses another version's
    output, and a distribution's older iverilog may come first on PATH."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise MeasureError("ngspice not found")
    beside = os.path.join(os.path.dirname(os.path.realpath(ngspice)), "iverilog")
    if os.access(beside, os.X_OK):
        return beside
    found = shutil.which("iverilog")
    if found is None:
        raise MeasureError("iverilog not found")
    return found


def build(folder):
    """The logic for d_cosim; the model is the one that make model compiles."""
    iverilog = compiler()
    if not os.path.isfile(OSDI):
        raise MeasureError(f"{OSDI} is missing; run make model")
    command = [iverilog, "-g2012", "-o", os.path.join(folder, "trim_logic.vvp"), RTL, WRAPPER]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:500]}")


def run_case(case, params, folder, settings):
    card = f"{case.name}.inc"
    with open(os.path.join(folder, card), "w") as handle:
        handle.write(model_card({**params, "vref": params["vref"] * (1 + case.offset_pct / 100)}, "regulator") + "\n")
    network = NETWORK.format(supply=settings["vdd"], esr=ESR, cout=case.cout, iload=case.iload)

    # settled VOUT of every code
    runs = []
    for code in CODES:
        word = code & 15
        runs += [f"alter vtrim{bit} dc = {settings['vcore'] if word >> bit & 1 else 0}" for bit in range(4)]
        runs += ["op", f"echo {code} $&v(vout) >> dc_{case.name}.txt"]
    deck = f"dc_{case.name}.cir"
    with open(os.path.join(folder, deck), "w") as handle:
        handle.write(DC_DECK.format(osdi=OSDI, card=card, temp=settings["temp"], network=network,
                                    target=TARGET, result=f"dc_{case.name}.txt", runs="\n".join(runs)))
    simulate(deck, folder)
    vout = read_dc(os.path.join(folder, f"dc_{case.name}.txt"))

    # the search
    vcore = settings["vcore"]
    end = math.ceil((START_FALL + 4 * settings["wait"] * CLOCK_PERIOD + HOLD_AFTER) / CLOCK_PERIOD) * CLOCK_PERIOD
    deck = f"search_{case.name}.cir"
    with open(os.path.join(folder, deck), "w") as handle:
        handle.write(TRANSIENT_DECK.format(
            osdi=OSDI, card=card, temp=settings["temp"], network=network,
            threshold=f"{threshold(vout):.6f}", vcore=vcore, period=CLOCK_PERIOD,
            half_period=CLOCK_PERIOD / 2, high_time=CLOCK_PERIOD / 2 - 10e-9,
            reset=RESET_RELEASE, reset_edge=RESET_RELEASE + 10e-9,
            start=START_RISE, start_edge=START_RISE + 10e-9, stop=START_FALL, stop_edge=START_FALL + 10e-9,
            in_low=f"{vcore / 3:.3f}", in_high=f"{2 * vcore / 3:.3f}", logic="trim_logic.vvp",
            end=f"{end:.6g}", result=f"search_{case.name}.txt"))
    simulate(deck, folder)
    time_points, data = read_wrdata(os.path.join(folder, f"search_{case.name}.txt"), COLUMNS)
    if time_points[-1] < end - CLOCK_PERIOD / 2:
        raise MeasureError(f"{deck}: the run ends at {time_points[-1]:.4g} s, before {end:.4g} s")
    final, rise, early = outcome(time_points, data, vcore, START_RISE)
    return vout, expected_code(vout), final, rise, early


def main():
    started = time.time()
    try:
        if os.environ.get("SIGNOFF_DIR"):
            folder = signoff_dir()
        else:
            folder = os.path.join(ROOT, "build", "trim_logic")
            os.makedirs(folder, exist_ok=True)
        settings = {
            "vdd": float(os.environ.get("SIGNOFF_VDD", "3.3")),
            "temp": float(os.environ.get("SIGNOFF_TEMP", "27")),
            "vcore": float(os.environ.get("SIGNOFF_VCORE", "1.8")),
            "wait": wait_cycles(),
        }
        build(folder)
        params = model_params()
        print(f"model card: {'fitted at ' + os.environ.get('SIGNOFF_CORNER', '?') if os.environ.get('SIGNOFF_HEADER') else 'defaults'}, "
              f"wait {settings['wait']} cycles, fit and build {time.time() - started:.1f} s")
        failures = 0
        for case in CASES:
            begun = time.time()
            vout, expected, final, rise, early = run_case(case, params, folder, settings)
            missed = rise is None or early or final != expected
            failures += missed
            code = "unknown" if final is None else f"{final:+d}"
            when = "never" if rise is None else f"at {rise * 1e3:.3f} ms"
            before = ", done high before start" if early else ""
            print(f"{'miss' if missed else 'pass'}: {case.label()}: code {code}, expected {expected:+d} "
                  f"({vout[CODES.index(expected)]:.4f} V), done {when}{before}, {time.time() - begun:.1f} s")
    except MeasureError as error:
        fail(str(error))
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
