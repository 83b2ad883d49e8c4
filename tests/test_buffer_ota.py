import subprocess
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "cells" / "buffer_ota.py"
NETLIST = ROOT / "cells" / "buffer_ota.spice"


def type_out(tmp_path):
    output = tmp_path / "buffer_ota.spice"
    subprocess.run([sys.executable, str(SCRIPT), str(output)], check=True)
    return output.read_text()


def fingers(text):
    """Count of instances by drain, gate, source, bulk, model, w and l."""
    found = Counter()
    for line in text.splitlines():
        if line.startswith("x"):
            found[tuple(line.split()[1:8])] += 1
    return found


def test_committed_netlist_is_typed_out(tmp_path):
    assert type_out(tmp_path) == NETLIST.read_text()


def test_finger_counts(tmp_path):
    found = fingers(type_out(tmp_path))
    nfet, pfet = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"
    assert found[("d2", "d2", "vss", "vss", nfet, "w=6", "l=1.25")] == 32
    assert found[("v1", "d2", "vss", "vss", nfet, "w=6", "l=1.25")] == 32
    assert found[("out", "v1", "vss", "vss", nfet, "w=6", "l=0.75")] == 240
    assert found[("va", "va", "vss", "vss", nfet, "w=6", "l=0.75")] == 22
    assert found[("v1", "inp", "tail", "vdd", pfet, "w=10", "l=2")] == 8
    assert found[("d2", "inn", "tail", "vdd", pfet, "w=10", "l=2")] == 8
    assert found[("tail", "vbp", "vdd", "vdd", pfet, "w=8", "l=1")] == 4
    assert found[("out", "vbp", "vdd", "vdd", pfet, "w=8", "l=1")] == 10


def test_power_down_fingers(tmp_path):
    text = type_out(tmp_path)
    found = fingers(text)
    switch = "sky130_fd_pr__nfet_01v8"
    assert found[("v1", "pd", "vss", "vss", switch, "w=0.5", "l=0.15")] == 1
    assert found[("vz", "pd", "vss", "vss", switch, "w=0.5", "l=0.15")] == 1
    clamp = found[("out", "pd", "vss", "vss", switch, "w=2.5", "l=0.15")]
    assert clamp >= 1
    assert found[("cz", "pd", "vdd", "vss", switch, "w=2.5", "l=0.15")] == 3 * clamp
    gates = [line.split()[2] for line in text.splitlines() if line.startswith("x")]
    assert gates.count("pd") == 2 + 4 * clamp


def test_every_instance_named_once_without_multiplier(tmp_path):
    text = type_out(tmp_path)
    names = [line.split()[0] for line in text.splitlines() if line.startswith("x")]
    assert len(names) == len(set(names))
    assert " m=" not in text and " nf=" not in text
    assert text.count(".subckt buffer_ota ") == 1 and text.rstrip().endswith(".ends buffer_ota")
