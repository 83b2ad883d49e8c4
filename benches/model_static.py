#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

import model


def static_error(model_outputs, transistor_outputs, vref):
    """Largest difference of the model's static output from the transistors', in LSB of each
    gain (vref / 256 x gain), over codes 16 to 239: {gain: (error, code)}, the error signed."""
    found = {}
    for gain in (1, 2):
        if gain not in model_outputs or gain not in transistor_outputs:
            raise ValueError(f"no outputs in gain {gain}")
        difference = (np.asarray(model_outputs[gain], dtype=float)
                      - np.asarray(transistor_outputs[gain], dtype=float)) / (vref * gain / 256)
        if difference.shape != (model.linearity.LAST_CODE - model.linearity.FIRST_CODE + 1,):
            raise ValueError(f"outputs in gain {gain} are not codes 16 to 239")
        if not np.all(np.isfinite(difference)):
            raise ValueError(f"outputs in gain {gain} hold non-finite values")
        worst = int(np.argmax(np.abs(difference)))
        found[gain] = (float(difference[worst]), model.linearity.FIRST_CODE + worst)
    return found


def main():
    try:
        workdir = Path(os.environ.get("SIGNOFF_DIR", model.ROOT / "build" / "model_static"))
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vref = float(os.environ["SIGNOFF_VREF"])
    except KeyError as missing:
        print(f"model_static: {missing} is not set", file=sys.stderr)
        return 2
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(model.SPICEINIT)
    if not model.OSDI.exists():
        print(f"model_static: {model.OSDI} is not built", file=sys.stderr)
        return 2

    try:
        card = model.model_card(model.extract(workdir, header, netlist))
        (workdir / "parameters.spice").write_text(card + "\n")
        model_outputs = model.static_transfer(workdir, header, card)
        (workdir / "static.txt").unlink(missing_ok=True)
        model.run_deck(workdir, "static", [header, netlist, model.ROOT / "cells" / "dac8.spice"])
        transistor_outputs = model.read_transfer(workdir / "static.txt")
        errors = static_error(model_outputs, transistor_outputs, vref)
    except (model.SimulationError, ValueError, subprocess.TimeoutExpired) as failure:
        print(f"model_static: {failure}", file=sys.stderr)
        return 1

    for gain, (error, code) in errors.items():
        print(f"* gain {gain}: model against transistors {error:+.3f} LSB at code {code}")
    print(f"static_error_lsb = {max(abs(error) for error, _ in errors.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
