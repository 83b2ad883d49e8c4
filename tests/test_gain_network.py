import os
import re
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells" / "gain_network.spice"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice"

# closest a finger may sit to a bin edge, in nm. extraction gives drawn sizes on the 5 nm grid,
# so four grid steps keep schematic and layout in one bin
CLEARANCE = 20


def instances():
    lines = NETLIST.read_text().splitlines()
    return [line.split() for line in lines if line.startswith("x")]


def parameters(fields):
    return dict(field.split("=", 1) for field in fields if "=" in field)


def bins(model):
    """(lmin, lmax, wmin, wmax) in nm of every bin of a kit MOS model at tt."""
    text = (MODELS / f"sky130_fd_pr__{model}__tt.pm3.spice").read_text()
    found = set()
    pattern = r"lmin\s*=\s*(\S+)\s+lmax\s*=\s*(\S+)\s+wmin\s*=\s*(\S+)\s+wmax\s*=\s*(\S+)"
    for match in re.finditer(pattern, text):
        found.add(tuple(round(float(value) * 1e9) for value in match.groups()))
    return found


def test_ports_and_no_wire_load():
    text = NETLIST.read_text()
    assert ".subckt gain_network out fb range vdd vss\n" in text
    assert not any(line.startswith("cw_") for line in text.splitlines())
    assert " m=" not in text and " nf=" not in text


def test_one_instance_per_drawn_finger():
    found = Counter()
    for fields in instances():
        found[tuple(fields[1:7])] += 1
    nfet = "sky130_fd_pr__nfet_01v8"
    assert found[("bot", "range", "vss", "vss", nfet, "w=2.5")] == 4
    assert found[("out", "range_b", "fb", "vss", nfet, "w=2.2")] == 2
    assert found[("vss", "vss", "vss", "sky130_fd_pr__res_high_po", "w=1.41", "l=311")] == 2


def test_every_mos_has_junctions():
    for fields in instances():
        if "fet" in fields[5]:
            assert {"ad", "as", "pd", "ps"} <= parameters(fields[6:]).keys(), fields[0]


def test_fingers_clear_of_bin_edges():
    checked = 0
    for fields in instances():
        if "fet" not in fields[5]:
            continue
        model = fields[5].removeprefix("sky130_fd_pr__")
        values = parameters(fields[6:])
        width, length = round(float(values["w"]) * 1000), round(float(values["l"]) * 1000)
        table = bins(model)
        assert table, model
        shortest = min(lmin for lmin, _, _, _ in table)
        for lmin, lmax, wmin, wmax in table:
            for edge in (lmin, lmax):
                assert edge == shortest or abs(length - edge) >= CLEARANCE, (fields[0], edge)
            if lmin <= length < lmax:
                for edge in (wmin, wmax):
                    assert abs(width - edge) >= CLEARANCE, (fields[0], edge)
        checked += 1
    assert checked == 8


def test_bin_reader_finds_a_known_edge():
    table = bins("nfet_01v8")
    assert (150, 180, 2000, 3000) in table
    assert not any(wmin == 2500 for _, _, wmin, _ in table)
