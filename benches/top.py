"""Endpoint INL and step error of the codes loaded through the register.

Reads top.dat, written by the top bench with wrdata (columns named gain, code, out, vref),
and prints inl_lsb and step_error_pct for each gain.
"""

import math
import os
import sys
from pathlib import Path

import numpy

FIRST, LAST = 16, 239
NAMES = ("gain", "code", "out", "vref")


class BenchError(Exception):
    pass


def read(path, names=NAMES):
    """Columns are picked by the names on the first line, which wrdata writes."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot read: {error}") from None
    if not lines:
        raise BenchError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)} in {lines[0]!r}")
    picks = [header.index(name) for name in names]

    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise BenchError(f"{path}:{number}: cannot read {line!r}") from None
        if len(values) != len(header) or not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: expected {len(header)} finite numbers, got {line!r}")
        rows.append([values[pick] for pick in picks])
    if not rows:
        raise BenchError(f"{path}: no data")
    return numpy.array(rows)


def figures(table):
    """Return {gain: (inl_lsb, step_error_pct)} over the loaded codes of each gain."""
    result = {}
    for gain in sorted(set(table[:, 0])):
        rows = table[table[:, 0] == gain]
        codes, out, vref = rows[:, 1], rows[:, 2], rows[:, 3]
        if gain not in (1, 2):
            raise BenchError(f"gain {gain:g} is neither 1 nor 2")
        if any(code != round(code) for code in codes) or len(set(codes)) != len(codes):
            raise BenchError(f"gain {gain:g}: codes are not distinct whole numbers")
        if FIRST not in codes or LAST not in codes or len(codes) < 3:
            raise BenchError(f"gain {gain:g}: codes {FIRST} and {LAST} and one between are needed")

        order = numpy.argsort(codes)
        codes, out = codes[order], out[order]
        if numpy.any(numpy.diff(out) <= 0):
            raise BenchError(f"gain {gain:g}: outputs are not in code order: "
                             + ", ".join(f"{code:.0f}: {value * 1e3:.2f} mV" for code, value in zip(codes, out)))

        step = (out[-1] - out[0]) / (codes[-1] - codes[0])
        ideal = gain * numpy.mean(vref) / 256
        inl = (out - out[0]) / step - (codes - codes[0])
        result[int(gain)] = (float(numpy.max(numpy.abs(inl))), float(abs(step / ideal - 1) * 100))
    return result


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "top.dat")
    try:
        result = figures(read(path))
    except BenchError as error:
        print(f"top: {error}", file=sys.stderr)
        return 1
    for gain, (inl, step_error) in result.items():
        print(f"* gain {gain}")
        print(f"inl_lsb = {inl:.4f}")
        print(f"step_error_pct = {step_error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
