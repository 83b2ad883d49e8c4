import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "ladder_gradient.py"

spec = importlib.util.spec_from_file_location("ladder_gradient", SCRIPT)
ladder_gradient = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ladder_gradient)
r2r_order = ladder_gradient.r2r_order
GradientError = ladder_gradient.GradientError

UNITS = r2r_order.ladder_units()
NAMES = [name for name, *_ in UNITS]
HEADER = ".subckt r2r_ladder leg0 leg1 leg2 leg3 leg4 leg5 leg6 leg7 term lad vss"
MODEL = "sky130_fd_pr__res_high_po_1p41"


def netlist(units=UNITS, header=HEADER, dummies=2, length="l=311"):
    lines = ["* r2r_ladder, extracted by Magic", header]
    for number, (name, first, second) in enumerate(units):
        # magic writes a unit's nets in either order
        nets = (first, second) if number % 2 else (second, first)
        lines.append(f"X{number} {nets[0]} {nets[1]} vss {MODEL} {length}")
    for number in range(dummies):
        lines.append(f"X{len(units) + number} vss vss vss {MODEL} l=311")
    lines.append("Cw0 lad vss 1.5e-15")
    lines.append(".ends r2r_ladder")
    return "\n".join(lines) + "\n"


def ideal_carry_dnl(scale):
    deviations = np.array([scale[name] - 1 for name in NAMES])
    return r2r_order.carry_dnl(r2r_order.bit_weights(deviations))


# netlist

def test_every_unit_is_found_by_its_nets():
    lines = ladder_gradient.subcircuit(netlist())
    found = ladder_gradient.identify(lines)
    assert sorted(found) == sorted(NAMES)
    assert lines[found["xs6"]].split()[1:3] in (["n6", "lad"], ["lad", "n6"])


def test_continuation_lines_are_joined():
    text = netlist().replace(f" {MODEL} l=311\nX1 ", f" {MODEL}\n+ l=311\nX1 ", 1)
    found = ladder_gradient.identify(ladder_gradient.subcircuit(text))
    assert len(found) == len(UNITS)


def test_scaled_lengths():
    lines = ladder_gradient.subcircuit(netlist())
    found = ladder_gradient.identify(lines)
    scale = {name: 1.0 for name in NAMES}
    scale["xs6"] = 1.01
    text = ladder_gradient.scaled(lines, found, scale, "ladder_test")
    assert text.splitlines()[0].split()[:2] == [".subckt", "ladder_test"]
    assert "l=314.110000" in text.splitlines()[found["xs6"]]
    assert text.count("l=311.000000") == len(UNITS) - 1


@pytest.mark.parametrize("text", [
    netlist(units=UNITS[:-1]),
    netlist(units=UNITS + UNITS[:1]),
    netlist(units=UNITS[:-1] + [("xs6", "n6", "n9")]),
    netlist(dummies=1),
    netlist(length="l=abc"),
    netlist(length="w=1.41"),
    netlist(header=HEADER.replace("term lad", "lad term")),
    netlist().replace(".ends r2r_ladder\n", ""),
    netlist().replace(MODEL, "sky130_fd_pr__nfet_01v8"),
    "",
], ids=["missing", "twice", "unknown nets", "one dummy", "bad length", "no length", "ports",
        "no ends", "not a resistor", "empty"])
def test_garbled_netlist_fails(text):
    with pytest.raises(GradientError):
        ladder_gradient.identify(ladder_gradient.subcircuit(text))


# gradient

def test_factors_run_half_a_percent_end_to_end():
    rising = ladder_gradient.factors(NAMES, 1)
    falling = ladder_gradient.factors(NAMES, -1)
    assert rising[NAMES[0]] == pytest.approx(0.9975)
    assert rising[NAMES[-1]] == pytest.approx(1.0025)
    assert rising[NAMES[12]] == pytest.approx(1.0)
    assert falling[NAMES[0]] == pytest.approx(1.0025)
    assert falling[NAMES[-1]] == pytest.approx(0.9975)


def test_schematic_order_gradient_known_answer():
    # 479.2 LSB per unit of change per pitch at code 128, and 0.005 / 24 per pitch
    rising = ideal_carry_dnl(ladder_gradient.factors(NAMES, 1))
    falling = ideal_carry_dnl(ladder_gradient.factors(NAMES, -1))
    assert rising[-1] == pytest.approx(0.0998, abs=0.002)
    assert falling[-1] == pytest.approx(-0.0998, abs=0.002)


def test_drawn_order_cancels_the_gradient():
    order = ladder_gradient.read_order(ladder_gradient.ORDER_TCL.read_text())
    for direction in (1, -1):
        dnl = ideal_carry_dnl(ladder_gradient.factors(order, direction))
        assert np.max(np.abs(dnl)) < 1e-4


def test_order_file_must_hold_every_unit():
    with pytest.raises(GradientError):
        ladder_gradient.read_order("set ladder_order {xs0 xs1}\n")
    with pytest.raises(GradientError):
        ladder_gradient.read_order("# nothing here\n")
    text = "set ladder_order {" + " ".join(NAMES) + "}\n"
    assert ladder_gradient.read_order(text) == NAMES
    with pytest.raises(GradientError):
        ladder_gradient.read_order(text + text)


# dnl from simulated outputs

def straight(step=0.6 / 256):
    return {code: code * step for code in ladder_gradient.CODES}


def test_straight_line_has_no_dnl():
    assert ladder_gradient.carry_dnl(straight()) == pytest.approx(np.zeros(7), abs=1e-9)


def test_wide_major_carry():
    voltages = straight()
    lsb = 0.6 / 256
    for code in (128, 239):
        voltages[code] += 0.5 * lsb
    # the endpoint lsb grows by 0.5 / 223 of itself
    expected = 1.5 / (1 + 0.5 / 223) - 1
    assert ladder_gradient.carry_dnl(voltages)[-1] == pytest.approx(expected, abs=1e-9)
    assert ladder_gradient.carry_dnl(voltages)[0] == pytest.approx(1 / (1 + 0.5 / 223) - 1, abs=1e-9)


def test_missing_code_fails():
    voltages = straight()
    del voltages[64]
    with pytest.raises(GradientError):
        ladder_gradient.carry_dnl(voltages)


def test_falling_output_fails():
    voltages = {code: -value for code, value in straight().items()}
    with pytest.raises(GradientError):
        ladder_gradient.carry_dnl(voltages)


def test_results_are_read_per_case():
    lines = [f"result {code} none {value}" for code, value in straight().items()]
    results = ladder_gradient.read_results("\n".join(lines), ["none"])
    assert results["none"] == pytest.approx(np.zeros(7), abs=1e-9)


@pytest.mark.parametrize("line", ["result 128 other 0.3", "result 128 none", "result x none 0.3",
                                  "result 128 none nan"])
def test_garbled_result_fails(line):
    lines = [f"result {code} none {value}" for code, value in straight().items()]
    with pytest.raises(GradientError):
        ladder_gradient.read_results("\n".join(lines + [line]), ["none"])


def test_case_without_results_fails():
    lines = [f"result {code} none {value}" for code, value in straight().items()]
    with pytest.raises(GradientError):
        ladder_gradient.read_results("\n".join(lines), ["none", "drawn_rising"])
