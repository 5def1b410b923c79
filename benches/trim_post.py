"""Trim span, step and monotonicity from the VOUT of each code that trim.sp writes."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import MeasureError, fail, signoff_dir  # noqa: E402

CODES = list(range(-8, 8))
RESULTS = "trim_codes.txt"

# a settled point moves less than a tenth of a step over the last 50 us of its plateau
SETTLE_LIMIT = 1e-3

# the deck holds the first code 400 us for power-on, then each code 300 us
FIRST_END = 400e-6
HELD = 300e-6


def read_codes(path):
    """Return VOUT for codes -8 to +7 from lines of code, VOUT, settled VOUT and the run's end time."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != ["code", "vout", "vout_settled", "run_end"]:
        raise MeasureError(f"{path}: missing header")
    vout = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 4:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected 4")
        try:
            code, value, settled, run_end = (float(field) for field in fields)
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line") from None
        if not all(math.isfinite(x) for x in (code, value, settled, run_end)):
            raise MeasureError(f"{path}:{number}: value not finite")
        expected = CODES[len(vout)] if len(vout) < len(CODES) else None
        if code != expected:
            raise MeasureError(f"{path}:{number}: code {fields[0]}, expected {expected}")
        # a transient that stopped early leaves the later measures at their old values
        plateau_end = FIRST_END + HELD * len(vout)
        if run_end < plateau_end * (1 - 1e-6):
            raise MeasureError(f"{path}:{number}: the run ends at {run_end:.4g} s, before code {expected} ends at {plateau_end:.4g} s")
        if abs(settled - value) > SETTLE_LIMIT:
            raise MeasureError(f"{path}:{number}: code {expected} moves {settled - value:.3g} V after its operating point")
        vout.append(value)
    if len(vout) != len(CODES):
        raise MeasureError(f"{path}: {len(vout)} codes, expected {len(CODES)}")
    return vout


def figures(vout):
    """Span, steps and monotonicity in percent of the mid code, codes -8 to +7 in order."""
    if len(vout) != len(CODES):
        raise MeasureError(f"{len(vout)} codes, expected {len(CODES)}")
    if not all(math.isfinite(value) for value in vout):
        raise MeasureError("value not finite")
    mid = vout[CODES.index(0)]
    if mid <= 0:
        raise MeasureError(f"mid code VOUT {mid} is not positive")
    steps = [100.0 * (upper - lower) / mid for lower, upper in zip(vout, vout[1:])]
    return {
        "span_down_pct": 100.0 * (mid - vout[0]) / mid,
        "span_up_pct": 100.0 * (vout[-1] - mid) / mid,
        "step_min_pct": min(steps),
        "step_max_pct": max(steps),
        "monotonic": 1 if all(step > 0 for step in steps) else 0,
        "vout_mid_v": mid,
    }


def main():
    try:
        result = figures(read_codes(os.path.join(signoff_dir(), RESULTS)))
    except MeasureError as error:
        fail(str(error))
    for name, value in result.items():
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
