#!/usr/bin/env python3
"""Types out cells/buffer_ota.spice, one instance a drawn finger."""

import argparse
from pathlib import Path

PFET = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8_lvt"

# name, drain, gate, source, bulk, model, finger w, l, fingers, comment
DEVICES = [
    ("tail", "tail", "vbp", "vdd", "vdd", PFET, 8, 1, 4, """
tail, four units of the bias diode
every pmos on vbp is an 8/1 finger, so the mirror ratios hold in whichever bin the finger falls"""),
    ("mp1", "v1", "inp", "tail", "vdd", PFET, 10, 2, 8, """
input pair
160 um2 a device for offset. the n-well goes to vdd, because at 37 mV in and ff, 85 C, 1.62 V
a well tied to the source leaves the pair no drain headroom. l = 2 sits on a bin edge, but the
pair's vsg moves by under 1 mV from l = 1.98 to 2.02, so both sides of it were kept"""),
    ("mp2", "d2", "inn", "tail", "vdd", PFET, 10, 2, 8, None),
    ("mn1", "d2", "d2", "vss", "vss", NFET, 6, 1.25, 32, """
mirror, weak inversion
192/1.25 a side: l clear of the 1 and 2 um bin edges, and 240 um2 a device for offset. at a
w/l of 154 its gate sits about 40 mV below the old 80/1 at fs, 85 C, 1.62 V, which the pair
needs as drain headroom at 37 mV in"""),
    ("mn2", "v1", "d2", "vss", "vss", NFET, 6, 1.25, 32, None),
    ("m6", "out", "v1", "vss", "vss", NFET, 6, 0.75, 240, """
second stage
m6 runs below the mirror's current density, so that at 37.5 mV out, where it is in its linear
region, its gate sits level with the mirror's diode. both pair devices then see the same drain
voltage, and a pair near the edge of saturation at fs, 85 C adds little offset.
l = 0.75 keeps the finger between the 0.5 and 1 um bin edges"""),
    ("m7", "out", "vbp", "vdd", "vdd", PFET, 8, 1, 10, None),
]

MILLER = """
* miller compensation with nulling mos
* rz is about 5.3 kohm at tt, near 7 / gm6 and not (1 + cl / cc) / gm6, because the gate of m6
* is not small against cc. cc is 2.5 pF, because the mirror's and m6's gates sit on the two
* inner poles
xmz v1 vz cz vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* cc in two halves, because the kit's mim cap is at most 30 um a side
xcca out cz sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xccb out cz sky130_fd_pr__cap_mim_m3_1 w=25 l=25
"""

REPLICA = [
    ("m8", "vz", "vbp", "vdd", "vdd", PFET, 8, 1, 1, """
nulling replica
m11 copies m6 at the same current density, so va follows v1, and m10 sets the overdrive of
mz. rz then stays within 6 % of its tt value over the corners, where a fixed gate voltage
lets it move from -9 % to +34 %"""),
    ("m10", "vz", "vz", "va", "vss", NFET, 0.42, 1, 1, None),
    ("m11", "va", "va", "vss", "vss", NFET, 6, 0.75, 22, None),
]


NFET_RVT = "sky130_fd_pr__nfet_01v8"

POWER_DOWN = [
    ("off_v1", "v1", "pd", "vss", "vss", NFET_RVT, 0.5, 0.15, 1, """
power-down
vbp at vdd turns off the tail, m7 and m8. v1 goes to vss rather than vdd, because with inp at
0 v a high v1 would turn mp1 on backwards and feed the mirror. regular vt keeps the off
leakage out of v1, vz, cz and out"""),
    ("off_vz", "vz", "pd", "vss", "vss", NFET_RVT, 0.5, 0.15, 1, None),
    ("clamp", "out", "pd", "vss", "vss", NFET_RVT, 2.5, 0.15, 1, """
out clamp, one finger of the gain network's ground switch"""),
    ("off_cz", "cz", "pd", "vdd", "vss", NFET_RVT, 2.5, 0.15, 3, """
cz is held a threshold below vdd rather than at vss, so that at wake-up cc shares its charge
with m6's 10 pF gate and lifts v1 most of the way to its operating level. from vss, v1 had to
be charged by the first stage alone while m7 drove out, and the output overshot by up to
19 %. three clamp fingers hold cz well above a junction drop below vss at entry"""),
]


def fingers(name, drain, gate, source, bulk, model, width, length, count):
    area = round(0.29 * width, 4)
    perimeter = round(2 * width + 0.58, 4)
    nodes = f"{drain} {gate} {source} {bulk} {model}"
    size = f"w={width} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}"
    if count == 1:
        return [f"x{name} {nodes} {size}"]
    return [f"x{name}_{index} {nodes} {size}" for index in range(count)]


def group(devices):
    lines = []
    for name, drain, gate, source, bulk, model, width, length, count, comment in devices:
        if comment:
            lines.append("")
            lines += ["* " + text if text else "" for text in comment.strip("\n").split("\n")]
        lines += fingers(name, drain, gate, source, bulk, model, width, length, count)
    return lines


def netlist():
    lines = ["* typed out by cells/buffer_ota.py, one instance a drawn finger",
             ".subckt buffer_ota inp inn out vbp pd vdd vss"]
    lines += group(DEVICES)
    lines.append("")
    lines += MILLER.strip("\n").split("\n")
    lines += group(REPLICA)
    lines += group(POWER_DOWN)
    lines.append(".ends buffer_ota")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    args = parser.parse_args()
    args.output.write_text(netlist())


if __name__ == "__main__":
    main()
