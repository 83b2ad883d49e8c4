"""Unit order of the R-2R ladder array, written as layout/r2r_order.tcl.

A linear gradient along the array must cancel in the DNL at each of the seven major carries
(code 2^k - 1 to 2^k). That is a weighted centroid: each unit's length change moves the carry's
DNL by its own sensitivity, so the sum of sensitivity times position must vanish for every
carry. A leg that is merely symmetric about the centre does not do it, because the series unit
behind the leg moves the same carry by about as much with the opposite sign (at code 128, -63.7
LSB per unit of fractional change in each of bit 7's two units against +63.7 in xs6).
"""

import argparse
import sys
from pathlib import Path

import numpy as np

FIRST_CODE = 16
LAST_CODE = 239
BITS = 8
CARRIES = [2 ** bit for bit in range(1, BITS)]

# search
STEP = 1e-6
SEED = 1
ROUNDS = 2000
KICKS = 3
GOOD_ENOUGH = 1e-3
DIGITS = 10 ** 6  # the sensitivities' rounding

OUTPUT = Path(__file__).resolve().parent / "r2r_order.tcl"


def ladder_units():
    """(name, net, net) of every unit, in the schematic's order."""
    units = [("xrt0", "n0", "mt"), ("xrt1", "mt", "term")]
    for bit in range(BITS):
        node = "lad" if bit == BITS - 1 else f"n{bit}"
        units.append((f"xr{bit}a", node, f"m{bit}"))
        units.append((f"xr{bit}b", f"m{bit}", f"leg{bit}"))
    for bit in range(BITS - 1):
        upper = "lad" if bit == BITS - 2 else f"n{bit + 1}"
        units.append((f"xs{bit}", f"n{bit}", upper))
    return units


def bit_weights(deviations, units=None):
    """Output at lad for each leg alone at vref = 1, ideal switches, term at ground.

    deviations holds each unit's fractional change from the nominal unit."""
    units = ladder_units() if units is None else units
    deviations = np.asarray(deviations, dtype=float)
    if deviations.shape != (len(units),):
        raise ValueError(f"expected {len(units)} deviations, got shape {deviations.shape}")
    driven = [f"leg{bit}" for bit in range(BITS)] + ["term"]
    nodes = sorted({net for _, *nets in units for net in nets} - set(driven))
    index = {net: position for position, net in enumerate(nodes)}
    if "lad" not in index:
        raise ValueError("the ladder has no node lad")

    conductance = np.zeros((len(nodes), len(nodes)))
    drive = np.zeros((len(nodes), BITS))
    for (name, first, second), deviation in zip(units, deviations):
        if not deviation > -1:
            raise ValueError(f"{name}: deviation {deviation} leaves no resistance")
        g = 1.0 / (1.0 + deviation)
        for near, far in ((first, second), (second, first)):
            if near not in index:
                continue
            conductance[index[near], index[near]] += g
            if far in index:
                conductance[index[near], index[far]] -= g
            elif far != "term":
                drive[index[near], int(far[3:])] += g
    return np.linalg.solve(conductance, drive)[index["lad"]]


def output(code, weights):
    return sum(weights[bit] for bit in range(BITS) if code >> bit & 1)


def carry_steps(outputs):
    """DNL at codes 2, 4 .. 128 in LSB of the endpoint fit over codes 16 to 239, from the
    output at each code (a mapping that holds at least those codes and their predecessors).

    A carry's step does not depend on the bits above it, so the step at 2^k stands for every
    carry into bit k inside the codes that the specification covers."""
    lsb = (outputs[LAST_CODE] - outputs[FIRST_CODE]) / (LAST_CODE - FIRST_CODE)
    if not lsb > 0:
        raise ValueError("the ladder's output does not rise over the codes")
    return np.array([(outputs[code] - outputs[code - 1]) / lsb - 1 for code in CARRIES])


def carry_dnl(weights):
    """carry_steps of an ideal ladder with these bit weights."""
    codes = {FIRST_CODE, LAST_CODE} | {code for carry in CARRIES for code in (carry - 1, carry)}
    return carry_steps({code: output(code, weights) for code in codes})


def sensitivities(units=None):
    """DNL at each carry (rows) per unit of fractional change in each unit (columns)."""
    units = ladder_units() if units is None else units
    table = np.zeros((len(CARRIES), len(units)))
    for column in range(len(units)):
        change = np.zeros(len(units))
        change[column] = STEP
        table[:, column] = (carry_dnl(bit_weights(change, units))
                            - carry_dnl(bit_weights(-change, units))) / (2 * STEP)
    # rounded, so that the table is the same on any machine
    return np.round(table, 6)


def positions(count):
    return np.arange(count) - (count - 1) / 2.0


def residuals(table, order):
    """Sum over units of sensitivity times position (in pitches from the centre), per carry.

    order lists unit columns by slot, left to right."""
    order = np.asarray(order)
    if sorted(order.tolist()) != list(range(table.shape[1])):
        raise ValueError("the order must hold every unit exactly once")
    return table[:, order] @ positions(len(order))


def worst(values):
    return float(np.max(np.abs(values)))


def _score(counts):
    """Worst residual plus a small share of the squares, for each column of residuals given as
    whole numbers (see choose_order). The squares are added one carry at a time, in a fixed
    order, so that the score does not depend on how a library orders a sum."""
    values = counts / (2 * DIGITS)
    squares = values[0] * values[0]
    for row in values[1:]:
        squares = squares + row * row
    return np.max(np.abs(values), axis=0) + 1e-3 * squares


def _descend(counts, order, slot, first, second):
    order = order.copy()
    current = counts[:, order] @ slot
    score = _score(current[:, None])[0]
    while True:
        swapped = current[:, None] + ((counts[:, order[first]] - counts[:, order[second]])
                                      * (slot[second] - slot[first]))
        scores = _score(swapped)
        best = int(np.argmin(scores))
        if scores[best] >= score:
            return order, score
        order[[first[best], second[best]]] = order[[second[best], first[best]]]
        current = swapped[:, best]
        score = scores[best]


def choose_order(table):
    """Iterated local search over pair swaps from the schematic's order, with a fixed seed.

    The search runs on whole numbers: the table in units of 1/DIGITS and positions in half
    pitches, so that every residual is exact and two orders that differ only by swapping
    units of equal sensitivity score the same on any machine."""
    count = table.shape[1]
    counts = np.round(np.asarray(table, dtype=float) * DIGITS).astype(np.int64)
    slot = 2 * np.arange(count, dtype=np.int64) - (count - 1)  # positions() in half pitches
    first, second = np.triu_indices(count, 1)
    random = np.random.default_rng(SEED)
    order, score = _descend(counts, np.arange(count), slot, first, second)
    for _ in range(ROUNDS):
        if worst(counts[:, order] @ slot) < GOOD_ENOUGH * 2 * DIGITS:
            break
        trial = order.copy()
        for _ in range(KICKS):
            left, right = random.choice(count, 2, replace=False)
            trial[[left, right]] = trial[[right, left]]
        trial, trial_score = _descend(counts, trial, slot, first, second)
        if trial_score < score:
            order, score = trial, trial_score
    return order


def tcl_text():
    units = ladder_units()
    table = sensitivities(units)
    order = choose_order(table)
    names = [units[column][0] for column in order]
    chosen = residuals(table, order)
    plain = residuals(table, np.arange(len(units)))
    lines = [
        "# generated by layout/r2r_order.py; do not edit, run the script instead",
        "",
        "# residual at codes " + " ".join(str(code) for code in CARRIES)
        + ", LSB per unit of fractional change per pitch",
        "# drawn order " + " ".join(f"{value:.4f}" for value in chosen),
        "# schematic order " + " ".join(f"{value:.1f}" for value in plain),
        "set ladder_order {" + " ".join(names) + "}",
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--check", action="store_true",
                        help="fail if the output differs from what would be written")
    arguments = parser.parse_args(argv)
    text = tcl_text()
    if arguments.check:
        if not arguments.output.is_file() or arguments.output.read_text() != text:
            print(f"{arguments.output} is stale: run layout/r2r_order.py", file=sys.stderr)
            return 1
        return 0
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
