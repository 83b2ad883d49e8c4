"""Settling, overshoot and supply figures of the power-down and range-change benches.

Each bench writes BENCH.dat with wrdata (time first, then named columns) and
BENCH_targets.txt with the targets that its operating points gave, as name = value lines.
Every target is absolute: it comes from an operating point with pd low at the code and
range that the output must reach, never from the run's own final value.
"""

import math
import os
import sys
from pathlib import Path

import numpy

from top import BenchError, read

BAND = 2.3e-3
STEP_LEAST = 10 * BAND

# (first, last) of each window in seconds, as benches/stimulus.py is called for each bench
# in the Makefile; a window closes 5 ns before the next edge
STANDBY_ENTRY = (3.0e-6, 5.5e-6)
STANDBY_HOLD = (5.5e-6, 7.0e-6)
STANDBY_CLOCK = (7.0e-6, 8.0e-6)
CLOCK_MHZ = 10.0
LIVE_BEFORE = 2.9e-6
WAKES = (
    ("after the supply ramp, with the code loaded in power-down", 12.0e-6, 14.995e-6),
    ("after a 20 ns pd pulse", 15.021e-6, 17.995e-6),
    ("after 3 us of power-down", 21.0e-6, 24.0e-6),
)
RAMP_END = 12.0e-6
RANGE_CHANGES = (
    ("gain 1 to gain 2", 3.0e-6, 5.495e-6, "target_gain2_v", "target_gain1_v"),
    ("gain 2 to gain 1", 5.5e-6, 8.0e-6, "target_gain1_v", "target_gain2_v"),
)


def read_targets(path, names):
    """name = value lines, each name once and every one of names present."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot read: {error}") from None
    found = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        name = name.strip()
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not equals or not name or not math.isfinite(value):
            raise BenchError(f"{path}:{number}: cannot read {line!r}")
        if name in found:
            raise BenchError(f"{path}:{number}: {name} given twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    return found


def window(time, value, first, last):
    """Samples from first to last, which the run must span."""
    time, value = numpy.asarray(time, dtype=float), numpy.asarray(value, dtype=float)
    if len(time) < 2 or numpy.any(numpy.diff(time) <= 0):
        raise BenchError("time does not rise")
    if not time[0] <= first < last <= time[-1]:
        raise BenchError(f"the run ({time[0] * 1e6:g} to {time[-1] * 1e6:g} us) does not span "
                         f"{first * 1e6:g} to {last * 1e6:g} us")
    keep = (time >= first) & (time <= last)
    if keep.sum() < 3:
        raise BenchError(f"fewer than three samples from {first * 1e6:g} to {last * 1e6:g} us")
    return time[keep], value[keep]


def settle_time(time, value, first, last, target, band=BAND):
    """Seconds from first to the first sample after the last one outside target +- band, up
    to last. An output still outside the band at last, or that never enters it, gives the
    window's length."""
    time, value = window(time, value, first, last)
    outside = numpy.abs(value - target) > band
    if outside[-1]:
        return last - first
    if not outside.any():
        return 0.0
    final = numpy.nonzero(outside)[0][-1]
    return float(time[final + 1] - first)


def value_at(time, value, instant):
    time, value = numpy.asarray(time, dtype=float), numpy.asarray(value, dtype=float)
    if not time[0] <= instant <= time[-1]:
        raise BenchError(f"the run does not reach {instant * 1e6:g} us")
    return float(numpy.interp(instant, time, value))


def overshoot_pct(time, value, first, last, target, start=None):
    """Largest excursion beyond target in the step's direction, in percent of the step from
    the output at first (or start) to target; zero when the output never passes target."""
    begin = value_at(time, value, first) if start is None else start
    step = target - begin
    if abs(step) < STEP_LEAST:
        raise BenchError(f"the output starts {abs(step) * 1e3:.2f} mV from its target at "
                         f"{first * 1e6:g} us, so there is no step to judge")
    _, value = window(time, value, first, last)
    beyond = numpy.max((value - target) * numpy.sign(step))
    return float(max(beyond, 0.0) / abs(step) * 100)


def average(time, value, first, last):
    time, value = window(time, value, first, last)
    return float(numpy.trapezoid(value, time) / (time[-1] - time[0]))


def standby(table, targets):
    time, out, cz, supply, reference = table.T
    target = targets["target_v"]
    before = value_at(time, out, LIVE_BEFORE)
    if abs(before - target) > STEP_LEAST:
        raise BenchError(f"out is {before * 1e3:.2f} mV before power-down, against a target of "
                         f"{target * 1e3:.2f} mV at code 239 in gain 2")
    entry = settle_time(time, out, *STANDBY_ENTRY, 0.0)
    _, cz_entry = window(time, cz, *STANDBY_ENTRY)
    hold = average(time, supply, *STANDBY_HOLD)
    clocked = average(time, supply, *STANDBY_CLOCK)
    return {
        "entry_us": entry * 1e6,
        "cz_min_mv": float(numpy.min(cz_entry)) * 1e3,
        "standby_ua": abs(hold) * 1e6,
        "reference_na": abs(average(time, reference, *STANDBY_HOLD)) * 1e9,
        "clock_ua_per_mhz": (clocked - hold) * 1e6 / CLOCK_MHZ,
    }


def wake(table, targets):
    time, out = table.T[:2]
    target = targets["target_v"]
    _, ramp = window(time, out, 0.0, RAMP_END)
    found = [("ramp_out_mv", None, float(numpy.max(numpy.abs(ramp))) * 1e3)]
    for label, first, last in WAKES:
        found.append(("wake_up_us", label, settle_time(time, out, first, last, target) * 1e6))
        found.append(("overshoot_pct", label, overshoot_pct(time, out, first, last, target)))
    return found


def range_change(table, targets):
    time, out = table.T[:2]
    found = []
    for label, first, last, name, before in RANGE_CHANGES:
        target, start = targets[name], value_at(time, out, first)
        if abs(start - targets[before]) > BAND:
            raise BenchError(f"{label}: out is {start * 1e3:.2f} mV at {first * 1e6:g} us, not "
                             f"settled at {targets[before] * 1e3:.2f} mV")
        found.append(("range_us", label, settle_time(time, out, first, last, target) * 1e6))
        found.append(("overshoot_pct", label, overshoot_pct(time, out, first, last, target)))
    return found


BENCHES = {
    "standby": (("out", "cz", "supply", "reference"), ("target_v",)),
    "wake": (("out",), ("target_v",)),
    "range": (("out",), ("target_gain1_v", "target_gain2_v")),
}


def figures(bench, folder):
    columns, names = BENCHES[bench]
    folder = Path(folder)
    table = read(folder / f"{bench}.dat", ("time",) + columns)
    targets = read_targets(folder / f"{bench}_targets.txt", names)
    if bench == "standby":
        return [(name, None, value) for name, value in standby(table, targets).items()]
    if bench == "wake":
        return wake(table, targets)
    return range_change(table, targets)


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"modes: usage: modes.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1], os.environ.get("SIGNOFF_DIR", "."))
    except BenchError as error:
        print(f"modes: {error}", file=sys.stderr)
        return 1
    for name, label, value in found:
        if label:
            print(f"* {label}")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
