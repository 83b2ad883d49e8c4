#!/usr/bin/env python3
import argparse
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
ORDER_SCRIPT = ROOT / "layout" / "r2r_order.py"
ORDER_TCL = ROOT / "layout" / "r2r_order.tcl"
SWITCH = ROOT / "cells" / "ladder_switch.spice"

spec = importlib.util.spec_from_file_location("r2r_order", ORDER_SCRIPT)
r2r_order = importlib.util.module_from_spec(spec)
spec.loader.exec_module(r2r_order)

GRADIENT = 0.005
VDD = 1.8
VREF = 0.6
CELL = "r2r_ladder"
CODES = sorted({r2r_order.FIRST_CODE, r2r_order.LAST_CODE}
               | {code for carry in r2r_order.CARRIES for code in (carry - 1, carry)})
PORTS = [f"leg{bit}" for bit in range(r2r_order.BITS)] + ["term", "lad", "vss"]


class GradientError(RuntimeError):
    pass


def read_order(text):
    """Unit names by slot from the generated Tcl file, left to right."""
    found = re.findall(r"^set ladder_order \{([^}]*)\}\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise GradientError(f"ladder_order is set {len(found)} times, not once")
    order = found[0].split()
    expected = sorted(name for name, *_ in r2r_order.ladder_units())
    if sorted(order) != expected:
        raise GradientError("ladder_order does not hold every unit of the ladder exactly once")
    return order


def subcircuit(text):
    """Lines of the ladder's subcircuit with continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    starts = [number for number, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", CELL]]
    if len(starts) != 1:
        raise GradientError(f"expected one .subckt {CELL}, found {len(starts)}")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if lines[end].lower().startswith(".ends"):
            return lines[start:end + 1]
    raise GradientError(f".subckt {CELL} has no .ends")


def identify(lines):
    """Line number of each unit in the subcircuit, found by its two terminal nets."""
    header = lines[0].split()[2:]
    if header != PORTS:
        raise GradientError(f"ports {' '.join(header)} are not {' '.join(PORTS)}")
    wanted = {frozenset(nets): name for name, *nets in r2r_order.ladder_units()}
    found = {}
    dummies = 0
    for number, line in enumerate(lines[1:-1], 1):
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0][0].lower() == "c":
            continue
        if len(fields) < 5 or "res_high_po" not in fields[4]:
            raise GradientError(f"not a ladder unit: {line!r}")
        length = [field for field in fields[5:] if field.lower().startswith("l=")]
        if len(length) != 1:
            raise GradientError(f"no single length in {line!r}")
        try:
            value = float(length[0][2:])
        except ValueError:
            raise GradientError(f"length is not a number in {line!r}")
        if not value > 0:
            raise GradientError(f"length is not positive in {line!r}")
        nets = frozenset(fields[1:3])
        if nets == {"vss"}:
            dummies += 1
            continue
        if nets not in wanted:
            raise GradientError(f"no unit joins {' and '.join(fields[1:3])}")
        name = wanted[nets]
        if name in found:
            raise GradientError(f"{name} appears twice")
        found[name] = number
    missing = sorted(set(wanted.values()) - set(found))
    if missing:
        raise GradientError(f"units missing: {' '.join(missing)}")
    if dummies != 2:
        raise GradientError(f"expected two dummies, found {dummies}")
    return found


def factors(order, direction):
    """Length factor of each unit for a linear gradient of GRADIENT from the first slot to the last."""
    middle = (len(order) - 1) / 2.0
    return {name: 1 + direction * GRADIENT * (slot - middle) / (len(order) - 1)
            for slot, name in enumerate(order)}


def scaled(lines, found, scale, name):
    result = list(lines)
    result[0] = " ".join([".subckt", name] + PORTS)
    for unit, number in found.items():
        fields = result[number].split()
        for position, field in enumerate(fields):
            if field.lower().startswith("l="):
                fields[position] = f"l={float(field[2:]) * scale[unit]:.6f}"
        result[number] = " ".join(fields)
    return "\n".join(result) + "\n"


def carry_dnl(voltages):
    """DNL at codes 2, 4 .. 128 from the outputs at CODES, in LSB of the endpoint fit."""
    missing = [code for code in CODES if code not in voltages]
    if missing:
        raise GradientError(f"no output at codes {missing}")
    try:
        return r2r_order.carry_steps(voltages)
    except ValueError as error:
        raise GradientError(str(error))


def cases(order):
    plain = [name for name, *_ in r2r_order.ladder_units()]
    result = {"none": {name: 1.0 for name in plain}}
    for placement, slots in (("drawn", order), ("schematic", plain)):
        for label, direction in (("rising", 1), ("falling", -1)):
            result[f"{placement}_{label}"] = factors(slots, direction)
    return result


def kit_root():
    if not os.environ.get("PDK_ROOT"):
        raise GradientError("PDK_ROOT is not set")
    return os.environ["PDK_ROOT"]


def deck(text, order):
    lines = subcircuit(text)
    found = identify(lines)
    parts = [
        "ladder DNL at the major carries under a length gradient",
        f".lib {kit_root()}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        ".temp 27",
        f".include {SWITCH}",
        f"vvdd vdd 0 {VDD}",
        "vvss vss 0 0",
        f"vref vref 0 {VREF}",
    ]
    # an ideal reference and ideal bit levels, so that the table holds the ladder and its switches alone
    parts += [f"vbit{bit} q{bit} 0 dc 0" for bit in range(r2r_order.BITS)]
    names = list(cases(order).items())
    for case, scale in names:
        parts.append(scaled(lines, found, scale, f"ladder_{case}"))
        for bit in range(r2r_order.BITS):
            parts.append(f"xsw{bit}_{case} q{bit} leg{bit}_{case} vref vdd vss ladder_switch")
        parts.append(f"xswt_{case} vss term_{case} vref vdd vss ladder_switch")
        legs = " ".join(f"leg{bit}_{case}" for bit in range(r2r_order.BITS))
        parts.append(f"x{case} {legs} term_{case} lad_{case} vss ladder_{case}")
    parts.append(".control")
    for code in CODES:
        for bit in range(r2r_order.BITS):
            parts.append(f"alter vbit{bit} dc = {VDD if code >> bit & 1 else 0}")
        parts.append("op")
        for case, _ in names:
            parts.append(f"let value = v(lad_{case})")
            parts.append(f'echo "result {code} {case} $&value"')
        parts.append("destroy all")
    parts += [".endc", ".end"]
    return "\n".join(parts) + "\n"


def read_results(output, names):
    voltages = {name: {} for name in names}
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] != ["result"]:
            continue
        if len(fields) != 4 or fields[2] not in voltages:
            raise GradientError(f"garbled result line {line!r}")
        try:
            code, value = int(fields[1]), float(fields[3])
        except ValueError:
            raise GradientError(f"garbled result line {line!r}")
        if not np.isfinite(value):
            raise GradientError(f"not a finite output in {line!r}")
        voltages[fields[2]][code] = value
    return {name: carry_dnl(values) for name, values in voltages.items()}


def table(results):
    width = max(len(name) for name in results)
    rows = ["case".ljust(width) + "".join(f"{code:>9}" for code in r2r_order.CARRIES)]
    for name, values in results.items():
        rows.append(name.ljust(width) + "".join(f"{value:9.4f}" for value in values))
    return "\n".join(rows)


def main(argv):
    parser = argparse.ArgumentParser(description="DNL at the major carries of the extracted ladder "
                                     "under a 0.5 % length gradient, in LSB")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "ladder_gradient")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.netlist.is_file():
            raise GradientError(f"{arguments.netlist} is missing")
        order = read_order(ORDER_TCL.read_text())
        arguments.out.mkdir(parents=True, exist_ok=True)
        (arguments.out / "gradient.sp").write_text(deck(arguments.netlist.read_text(), order))
        (arguments.out / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(arguments.out.resolve()))
        result = subprocess.run(["ngspice", "-b", "gradient.sp"], cwd=arguments.out,
                                capture_output=True, text=True, env=environment)
        (arguments.out / "gradient.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise GradientError(f"ngspice failed, see {arguments.out / 'gradient.log'}")
        results = read_results(result.stdout, list(cases(order)))
    except GradientError as error:
        print(f"ladder_gradient: {error}", file=sys.stderr)
        return 1
    text = table(results)
    (arguments.out / "table.txt").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
