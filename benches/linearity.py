"""DNL, endpoint INL and monotonicity of the settled outputs written by benches/linearity.sp."""

import math
import os
import sys

import numpy as np

FIRST_CODE = 16
LAST_CODE = 239
DATA_NAME = "linearity.txt"


class BadSweep(Exception):
    pass


def read_sweep(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BadSweep(f"cannot read {path}: {error.strerror}")

    outputs = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise BadSweep(f"{path}:{number}: expected code and output, got {line!r}")
        try:
            code, output = float(fields[0]), float(fields[1])
        except ValueError:
            raise BadSweep(f"{path}:{number}: not a number in {line!r}")
        if not (math.isfinite(code) and math.isfinite(output)):
            raise BadSweep(f"{path}:{number}: not a finite number in {line!r}")
        if abs(code - round(code)) > 1e-3:
            raise BadSweep(f"{path}:{number}: code {code} is not an integer")
        code = int(round(code))
        if code in outputs:
            raise BadSweep(f"{path}:{number}: code {code} appears twice")
        outputs[code] = output

    wanted = range(FIRST_CODE, LAST_CODE + 1)
    missing = [code for code in wanted if code not in outputs]
    if missing:
        raise BadSweep(f"{path}: {len(missing)} codes missing, first {missing[0]}")
    extra = sorted(set(outputs) - set(wanted))
    if extra:
        raise BadSweep(f"{path}: codes outside {FIRST_CODE} to {LAST_CODE}, first {extra[0]}")
    return np.array([outputs[code] for code in wanted])


def linearity(outputs):
    span = outputs[-1] - outputs[0]
    if not span > 0:
        raise BadSweep(f"the output does not rise from code {FIRST_CODE} to {LAST_CODE} (span {span:.6g} V)")
    lsb = span / (LAST_CODE - FIRST_CODE)

    steps = np.diff(outputs)
    dnl = steps / lsb - 1
    ideal = outputs[0] + lsb * np.arange(len(outputs))
    inl = (outputs - ideal) / lsb

    # a flat step (a missing code) counts as non-monotonic
    monotonic = bool(np.all(steps > 0))
    dnl_worst = float(np.max(np.abs(dnl)))
    return {
        "lsb_mv": lsb * 1e3,
        "dnl_lsb": dnl_worst,
        "dnl_code": FIRST_CODE + 1 + int(np.argmax(np.abs(dnl))),
        "inl_lsb": float(np.max(np.abs(inl))),
        "inl_code": FIRST_CODE + int(np.argmax(np.abs(inl))),
        "monotonic": int(monotonic),
        "good": int(monotonic and dnl_worst <= 0.5),
    }


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], DATA_NAME)
    else:
        print("linearity: give the sweep file or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        figures = linearity(read_sweep(path))
    except BadSweep as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    print(f"lsb {figures['lsb_mv']:.5f} mV, worst dnl at code {figures['dnl_code']}, "
          f"worst inl at code {figures['inl_code']}")
    for name in ("dnl_lsb", "inl_lsb"):
        print(f"{name} = {figures[name]:.5f}")
    for name in ("monotonic", "good"):
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
