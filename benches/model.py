#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "dac8.osdi"

LOAD = 2e-12
BAND = 2.3e-3
FIT_LOW, FIT_HIGH = 1e3, 20e6
LADDER_HIGH = 3e6

# step deck timing: code 239 loads at 0.2 us, code 16 at 3.2 us, the run ends at 6.2 us
EDGES = ((0.2e-6, 3.2e-6), (3.2e-6, 6.2e-6))

VSAT7 = 0.1

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
MILLER_CAP = "sky130_fd_pr__cap_mim_m3_1"


class SimulationError(RuntimeError):
    pass


def settle_time(time, value, start, stop, band=BAND):
    """Time from start until the output last leaves the band about its value at stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or not np.all(np.isfinite(value)):
        raise ValueError("waveform must be two finite columns of equal length")
    window = (time >= start) & (time <= stop)
    if window.sum() < 10 or time[window][-1] < stop - 0.01 * (stop - start):
        raise ValueError("waveform does not cover the window")
    time, value = time[window], value[window]
    error = np.abs(value - value[-1])
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time):
        return stop - start

    # crossing into the band, interpolated
    t0, t1 = time[last], time[last + 1]
    e0, e1 = error[last], error[last + 1]
    return t0 + (e0 - band) / (e0 - e1) * (t1 - t0) - start


def _least_squares(columns, target):
    matrix = np.vstack([np.concatenate([c.real, c.imag]) for c in columns]).T
    rhs = np.concatenate([target.real, target.imag])
    weight = 1.0 / np.concatenate([np.abs(target), np.abs(target)])
    solution, *_ = np.linalg.lstsq(matrix * weight[:, None], rhs * weight, rcond=None)
    return solution


def fit_network(freq, fb2, current2, fb1, current1, high=FIT_HIGH):
    """Gain network elements from its output driven with 1 V: gain 2 gives rtop, ctop, rbot
    and cfb, gain 1 the bypass resistance. Currents are those drawn from the source."""
    freq = np.asarray(freq, dtype=float)
    fb2, current2, fb1, current1 = (np.asarray(x, dtype=complex)
                                    for x in (fb2, current2, fb1, current1))
    if not (freq.shape == fb2.shape == current2.shape == fb1.shape == current1.shape):
        raise ValueError("network data differ in length")
    if not all(np.all(np.isfinite(x)) for x in (freq, fb2, current2, fb1, current1)):
        raise ValueError("network data hold non-finite values")
    band = freq <= high
    if band.sum() < 10:
        raise ValueError("too few network points")
    s = 2j * np.pi * freq[band]
    fb2, current2, fb1, current1 = fb2[band], current2[band], fb1[band], current1[band]

    gtop, ctop = _least_squares([1 - fb2, s * (1 - fb2)], current2)
    gbot, cfb = _least_squares([fb2, s * fb2], current2)
    top1 = (1 - fb1) * (gtop + s * ctop)
    (gbypass,) = _least_squares([1 - fb1], current1 - top1)
    params = dict(rtop=1 / gtop, ctop=ctop, rbot=1 / gbot, cfb=cfb, rbypass=1 / gbypass)
    if min(gtop, gbot, gbypass) <= 0 or min(ctop, cfb) < 0:
        raise ValueError(f"network fit gave a non-physical value: {params}")
    return params


def network_load(freq, network):
    """Admittance that the gain-2 network puts on out when fb carries no other load."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    top = 1 / network["rtop"] + s * network["ctop"]
    bottom = 1 / network["rbot"] + s * network["cfb"]
    return top * bottom / (top + bottom)


def fit_buffer(freq, v1, cz, out, cc, load=LOAD, extra=None, low=FIT_LOW, high=FIT_HIGH):
    """Two-stage buffer parameters from its open-loop node voltages for a 1 V input.

    The miller current follows from cc and the voltage across it, so each node's
    admittances solve linearly: gm1, 1/r1 and c1 at v1, gm6, 1/r2 and c at out. extra is
    a known admittance on out, which is taken off.
    """
    freq = np.asarray(freq, dtype=float)
    v1, cz, out = (np.asarray(x, dtype=complex) for x in (v1, cz, out))
    if not (freq.shape == v1.shape == cz.shape == out.shape) or freq.ndim != 1:
        raise ValueError("node voltages and frequencies differ in length")
    if not all(np.all(np.isfinite(x)) for x in (freq, v1, cz, out)):
        raise ValueError("open-loop data holds non-finite values")
    band = (freq >= low) & (freq <= high)
    if band.sum() < 10:
        raise ValueError("too few points in the fit band")
    extra = np.zeros_like(out) if extra is None else np.asarray(extra, dtype=complex)
    freq, v1, cz, out, extra = freq[band], v1[band], cz[band], out[band], extra[band]

    s = 2j * np.pi * freq
    miller = s * cc * (cz - out)
    gm1, g1, c1 = _least_squares([np.ones_like(v1), v1, s * v1], -miller)
    gm6, g2, cout = _least_squares([v1, out, s * out], miller - extra * out)
    rz = float(np.median(((v1 - cz) / miller).real))
    params = dict(gm1=gm1, r1=1 / g1, c1=c1, gm6=gm6, r2=1 / g2, c2=cout - load, rz=rz, cc=cc)
    if min(gm1, g1, gm6, g2, rz) <= 0:
        raise ValueError(f"open-loop fit gave a non-physical value: {params}")
    return params


def triode_saturation(out_low, conductance, i7, r2, vmid, vdd, vsat7):
    """vsat6 for which the second stage's triode factor tanh(out / vsat6) gives the output
    conductance measured at out_low."""
    i6 = i7 * np.tanh((vdd - out_low) / vsat7) - (out_low - vmid) / r2
    rest = 1 / r2 + i7 / vsat7 / np.cosh((vdd - out_low) / vsat7) ** 2

    def triode(vsat):
        return 2 * i6 / (vsat * np.sinh(2 * out_low / vsat))

    low, high = 2e-3, 2.0
    if not triode(low) + rest < conductance < triode(high) + rest:
        raise ValueError(f"no vsat6 gives {conductance:.3g} S at {out_low:.3g} V")
    for _ in range(60):
        middle = np.sqrt(low * high)
        if triode(middle) + rest < conductance:
            low = middle
        else:
            high = middle
    return float(np.sqrt(low * high))


def fit_input(freq, tail, v1, current, low=FIT_LOW, high=FIT_HIGH):
    """Pair gate capacitances from the input current for a 1 V input: to the common source
    (cgs), to the first stage's output (cgd) and to fixed nodes (cgb)."""
    freq = np.asarray(freq, dtype=float)
    tail, v1, current = (np.asarray(x, dtype=complex) for x in (tail, v1, current))
    if not (freq.shape == tail.shape == v1.shape == current.shape) or freq.ndim != 1:
        raise ValueError("input data differ in length")
    if not all(np.all(np.isfinite(x)) for x in (freq, tail, v1, current)):
        raise ValueError("input data hold non-finite values")
    band = (freq >= low) & (freq <= high)
    if band.sum() < 10:
        raise ValueError("too few points in the fit band")
    s = 2j * np.pi * freq[band]
    cgs, cgd, cgb = _least_squares([s * (1 - tail[band]), s * (1 - v1[band]), s], current[band])
    if cgs < 0 or cgb < 0:
        raise ValueError(f"input fit gave a negative capacitance: {cgs}, {cgb}")
    return dict(cgs=cgs, cgd=cgd, cgb=cgb)


def fit_ladder(freq, impedance, high=LADDER_HIGH):
    """Output resistance and capacitance of the ladder node from its impedance."""
    freq = np.asarray(freq, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if freq.shape != impedance.shape or freq.ndim != 1 or not np.all(np.isfinite(impedance)):
        raise ValueError("ladder impedance data is garbled")
    band = freq <= high
    if band.sum() < 5:
        raise ValueError("too few ladder points")
    admittance = 1 / impedance[band]
    rlad = 1 / admittance[0].real
    clad = float(np.median(admittance.imag / (2 * np.pi * freq[band])))
    if rlad <= 0 or clad < 0:
        raise ValueError("ladder fit gave a non-physical value")
    return dict(rlad=rlad, clad=clad)


def read_figures(text, names):
    """Values printed as 'name = number' by ngspice; each name must appear once or more."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
        if not found:
            raise SimulationError(f"{name} missing from the simulation output")
        figures[name] = float(found[-1])
    return figures


def miller_copy(netlist):
    """A subcircuit holding buffer_ota's capacitors between out and cz, for measuring cc."""
    lines, inside = [], False
    for line in netlist.splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "buffer_ota"
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if not inside or len(words) < 3 or {words[1], words[2]} != {"out", "cz"}:
            continue
        if words[0].startswith("c") or (words[0].startswith("x") and MILLER_CAP in words):
            lines.append(" ".join([words[0], "a" if words[1] == "out" else "b",
                                   "a" if words[2] == "out" else "b"] + words[3:]))
    if not any(line.startswith("x") for line in lines):
        raise SimulationError("no miller capacitor between out and cz in buffer_ota")
    return ".subckt miller_copy a b\n" + "\n".join(lines) + "\n.ends miller_copy\n"


def _subcircuits(netlist):
    cells, name = {}, None
    for line in netlist.splitlines():
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            name = words[1] if len(words) > 1 else None
            cells[name] = []
        elif words[0] == ".ends":
            name = None
        elif name is not None:
            cells[name].append(words)
    return cells


def mirror_widths(netlist):
    """Total widths of the pmos that copy vbp: the bias diode, the tail and the output source."""
    cells = _subcircuits(netlist)
    if "buffer_ota" not in cells or "bias_core" not in cells:
        raise SimulationError("buffer_ota or bias_core missing from the netlist")
    widths = dict(diode=0.0, tail=0.0, source=0.0)
    for cell, role, node in (("bias_core", "diode", "vbp"), ("buffer_ota", "tail", "tail"),
                             ("buffer_ota", "source", "out")):
        for words in cells[cell]:
            if len(words) < 6 or not words[0].startswith("x") or "pfet" not in words[5]:
                continue
            drain, gate, source = words[1:4]
            if gate == "vbp" and {drain, source} == {node, "vdd"}:
                found = [w for w in words[6:] if w.startswith("w=")]
                if len(found) != 1:
                    raise SimulationError(f"no width on {words[0]} in {cell}")
                widths[role] += float(found[0][2:])
    if min(widths.values()) <= 0:
        raise SimulationError(f"a vbp mirror device was not found: {widths}")
    return widths


def ladder_bits():
    """Eight copies of the ladder, each with one bit set and fed from its own reference."""
    lines = [".subckt ladder_bits vdd vss " + " ".join(f"lad{k}" for k in range(8))]
    for bit in range(8):
        lines.append(f"vref{bit} ref{bit}_ideal vss dc {{vref}}" + " ac 1")
        lines.append(f"rref{bit} ref{bit}_ideal ref{bit} 100")
        for leg in range(8):
            drive = "vdd" if leg == bit else "vss"
            lines.append(f"xsw{bit}_{leg} {drive} leg{bit}_{leg} ref{bit} vdd vss ladder_switch")
        lines.append(f"xswt{bit} vss term{bit} ref{bit} vdd vss ladder_switch")
        legs = " ".join(f"leg{bit}_{leg}" for leg in range(8))
        lines.append(f"xlad{bit} {legs} term{bit} lad{bit} vss r2r_ladder")
    lines.append(".ends ladder_bits")
    return "\n".join(lines) + "\n"


def model_card(params):
    names = ("rtop rbot rbypass ctop cfb rlad clad delay0 delay1 delay2 delay3 delay4 delay5 delay6 delay7 cgs cgb vos itail gm1 gm1_low r1 r1_low c1 c1_low v1q cc rz rz_low "
             "i7 gm6 gm6_low r2 vmid c2 c2_low vsat6 vsat7 vlow").split()
    return ".model dac8model dac8 " + " ".join(f"{name}={params[name]:.6g}" for name in names)


def run_deck(workdir, name, includes, extra=""):
    body = (DECKS / f"{name}.sp").read_text().splitlines()
    lines = [body[0]] + [f".include {path}" for path in includes] + [extra] + body[1:]
    deck = workdir / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True,
                            text=True, timeout=900)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise SimulationError(f"{name}.sp failed, see {name}.log")
    return log


def load_columns(path, columns):
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < columns:
        raise SimulationError(f"{path.name} has {data.shape[1]} columns, not {columns}")
    return data


def extract(workdir, header, netlist):
    text = Path(netlist).read_text()
    (workdir / "miller.spice").write_text(miller_copy(text))
    (workdir / "ladder_bits.spice").write_text(ladder_bits())
    widths = mirror_widths(text)
    includes = [header, netlist, "miller.spice", "ladder_bits.spice"]

    log = run_deck(workdir, "blocks", includes)
    operating = read_figures(log, ["out_op", "inp_op", "v1_op", "low_op", "bias_supply",
                                   "source_current", "cc_meas"] + [f"delay_bit{k}" for k in range(8)])
    net = load_columns(workdir / "network.txt", 12)
    network = fit_network(net[:, 0], net[:, 1] + 1j * net[:, 2], -(net[:, 4] + 1j * net[:, 5]),
                          net[:, 7] + 1j * net[:, 8], -(net[:, 10] + 1j * net[:, 11]))

    # the open-loop runs hold the gain-2 network on out, which the model carries itself
    data = load_columns(workdir / "open_loop.txt", 15)
    freq, v1, cz, out, tail = (data[:, 0],) + tuple(data[:, k] + 1j * data[:, k + 1]
                                                    for k in (1, 4, 7, 10))
    params = fit_buffer(freq, v1, cz, out, operating["cc_meas"], extra=network_load(freq, network))
    params.update(network)

    bottom = load_columns(workdir / "open_loop_low.txt", 9)
    low = fit_buffer(bottom[:, 0], bottom[:, 1] + 1j * bottom[:, 2], bottom[:, 4] + 1j * bottom[:, 5],
                     bottom[:, 7] + 1j * bottom[:, 8], operating["cc_meas"],
                     extra=network_load(bottom[:, 0], network))
    for name in ("gm1", "r1", "c1", "rz", "gm6", "c2"):
        params[f"{name}_low"] = low[name]
    params["vlow"] = operating["low_op"]

    # the source's current flows out of its positive node
    params.update(fit_input(freq, tail, v1, -(data[:, 13] + 1j * data[:, 14])))
    ladder = load_columns(workdir / "ladder.txt", 3)
    params.update(fit_ladder(ladder[:, 0], ladder[:, 1] + 1j * ladder[:, 2]))

    # each leg's delay beyond the output pole, which the model's ladder node adds itself
    for bit in range(8):
        delay = operating[f"delay_bit{bit}"]
        if not delay > 0:
            raise SimulationError(f"ladder delay of bit {bit} is not positive")
        params[f"delay{bit}"] = max(delay - params["rlad"] * params["clad"], 0.0)
    params["v1q"] = operating["v1_op"]
    params["vos"] = operating["out_op"] / 2 - operating["inp_op"]
    params["vmid"] = operating["out_op"]

    # large signal: the tail copies the bias diode, whose current is half the bias core's
    # supply current. the output source is measured with the second stage cut off
    bias = operating["bias_supply"] / 2
    params["itail"] = bias * widths["tail"] / widths["diode"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    if not operating["source_current"] > 0:
        raise SimulationError("the output source gives no current")
    params["i7"] = operating["source_current"] / np.tanh((vdd - vref) / VSAT7)

    # the output conductance at the bottom of the range sets the second stage's triode shape
    params["vsat7"] = VSAT7
    params["vsat6"] = triode_saturation(params["vlow"], 1 / low["r2"], params["i7"], params["r2"],
                                        params["vmid"], vdd, VSAT7)
    return params


def settle_both(path):
    data = load_columns(path, 2)
    return [settle_time(data[:, 0], data[:, 1], start, stop) for start, stop in EDGES]


def main():
    try:
        workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model"))
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 2
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    if not OSDI.exists():
        print(f"model: {OSDI} is not built", file=sys.stderr)
        return 2

    try:
        params = extract(workdir, header, netlist)
        card = model_card(params)
        (workdir / "parameters.spice").write_text(card + "\n")

        run_deck(workdir, "step", [header, netlist, ROOT / "cells" / "dac8.spice"])
        transistors = settle_both(workdir / "step_transistors.txt")
        run_deck(workdir, "step_model", [header], f"{card}\n.control\npre_osdi {OSDI}\n.endc")
        model = settle_both(workdir / "step_model.txt")
    except (SimulationError, ValueError, subprocess.TimeoutExpired) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    print("* " + card)
    errors = []
    for edge, slow, fast in zip(("rise", "fall"), transistors, model):
        if slow <= 0:
            print(f"model: the transistors never leave the band on the {edge} edge", file=sys.stderr)
            return 1
        errors.append(100 * abs(fast - slow) / slow)
        print(f"* {edge}: transistors {slow * 1e6:.4f} us, model {fast * 1e6:.4f} us")
        print(f"settle_us = {fast * 1e6:.6g}")
    print(f"settle_error_pct = {max(errors):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
