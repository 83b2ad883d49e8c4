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

# kick decks: the rising edge at 0.2 us, the falling one at 2.2 us
KICK_RISE = (0.2e-6, 2.2e-6)
KICK_FALL = (2.2e-6, 4.2e-6)
SHARE_GRID = np.arange(0.1, 0.75, 0.1)
ALPHA_GRID = np.arange(0.75, 1.001, 0.05)

VSAT7 = 0.1
N_PAIR = 1.3

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
MILLER_CAP = "sky130_fd_pr__cap_mim_m3_1"


class SimulationError(RuntimeError):
    pass


def _window(time, value, start, stop):
    """The samples of a waveform between start and stop, which they must cover."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError("waveform must be two columns of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds non-finite values")
    window = (time >= start) & (time <= stop)
    margin = 0.01 * (stop - start)
    if window.sum() < 10 or time[window][0] > start + margin or time[window][-1] < stop - margin:
        raise ValueError("waveform does not cover the window")
    return time[window], value[window]


def settle_time(time, value, start, stop, band=BAND):
    """Time from start until the output last leaves the band about its value at stop."""
    time, value = _window(time, value, start, stop)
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


def overshoot(time, value, start, stop):
    """Largest rise of a waveform above its value at stop, between start and stop."""
    time, value = _window(time, value, start, stop)
    return float(value.max() - value[-1])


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

    # conductances from the lowest frequency, where the poly's own capacitance does not bias
    # them, and the capacitances fitted over the band with the conductances held
    lowest = int(np.argmin(freq[band]))
    gtop = float((current2[lowest] / (1 - fb2[lowest])).real)
    gbot = float((current2[lowest] / fb2[lowest]).real)
    (ctop,) = _least_squares([s * (1 - fb2)], current2 - gtop * (1 - fb2))
    (cfb,) = _least_squares([s * fb2], current2 - gbot * fb2)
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


def fit_buffer(freq, v1, cz, out, cc, load=LOAD, extra=None, d2=None, cm=None, low=FIT_LOW,
               high=FIT_HIGH):
    """Two-stage buffer parameters from its open-loop node voltages for a 1 V input.

    The miller current follows from cc and the voltage across it, so each node's
    admittances solve linearly: gm1, 1/r1 and c1 at v1, gm6, 1/r2 and c at out. extra is
    a known admittance on out, which is taken off. With the mirror's diode node d2, half of
    gm1 feeds the diode's gmm and its capacitance cm, and the mirror's pole is taken out of
    the first stage. A given cm is held, and gmm is then not fitted.
    """
    freq = np.asarray(freq, dtype=float)
    v1, cz, out = (np.asarray(x, dtype=complex) for x in (v1, cz, out))
    diode = np.ones_like(v1) if d2 is None else np.asarray(d2, dtype=complex)
    if not (freq.shape == v1.shape == cz.shape == out.shape == diode.shape) or freq.ndim != 1:
        raise ValueError("node voltages and frequencies differ in length")
    if not all(np.all(np.isfinite(x)) for x in (freq, v1, cz, out, diode)):
        raise ValueError("open-loop data holds non-finite values")
    band = (freq >= low) & (freq <= high)
    if band.sum() < 10:
        raise ValueError("too few points in the fit band")
    extra = np.zeros_like(out) if extra is None else np.asarray(extra, dtype=complex)
    freq, v1, cz, out, extra, diode = (x[band] for x in (freq, v1, cz, out, extra, diode))

    s = 2j * np.pi * freq
    miller = s * cc * (cz - out)
    # the second stage's gate-drain capacitance cgd6 shows at v1, where it is told apart from
    # c1, and is then taken off at out, where it would merge with c2
    first = [np.ones_like(v1), v1, s * v1, s * (v1 - out)]
    if d2 is None:
        gm1, g1, c1, cgd6 = _least_squares(first, -miller)
    elif cm is not None:
        gm1, g1, c1, cgd6 = _least_squares(first, -miller + s * cm * diode)
    else:
        gm1, g1, c1, cgd6, cm = _least_squares(first + [-s * diode], -miller)
        (gmm,) = _least_squares([diode], 0.5 * gm1 - s * cm * diode)
    gm6, g2, cout = _least_squares([v1, out, s * out],
                                   miller - extra * out - s * cgd6 * (out - v1))
    rz = float(np.median(((v1 - cz) / miller).real))
    params = dict(gm1=gm1, r1=1 / g1, c1=c1, cgd6=cgd6, gm6=gm6, r2=1 / g2, c2=cout - load, rz=rz,
                  cc=cc)
    if d2 is not None and "gmm" in locals():
        params.update(gmm=gmm, cm=cm)
        if min(gmm, cm) <= 0:
            raise ValueError(f"mirror fit gave a non-physical value: {params}")
    if min(gm1, g1, gm6, g2, rz) <= 0:
        raise ValueError(f"open-loop fit gave a non-physical value: {params}")
    return params


def thermal_voltage(celsius):
    return 1.380649e-23 * (celsius + 273.15) / 1.602176634e-19


def inversion_coefficient(width, slope_voltage):
    """Inversion coefficient of a pair device whose gm / I is 1 / width, from
    gm / I = (1 - exp(-sqrt(ic))) / (n Ut sqrt(ic))."""
    target = slope_voltage / width
    if not 0 < target < 1:
        raise ValueError(f"a balance width of {width:.3g} V is below n Ut = {slope_voltage:.3g} V")
    low, high = 1e-6, 1e6
    for _ in range(100):
        middle = np.sqrt(low * high)
        root = np.sqrt(middle)
        if (1 - np.exp(-root)) / root > target:
            low = middle
        else:
            high = middle
    return float(np.sqrt(low * high))


def pair_saturation(ic, thermal):
    """Saturation voltage of a device at inversion coefficient ic, 2 Ut sqrt(ic + 0.25) + 3 Ut."""
    return 2 * thermal * np.sqrt(ic + 0.25) + 3 * thermal


def second_stage(out, drive, vsat6, params, vdd):
    """Current that the model's second stage and its source sink from out at a fixed gate
    drive, as written in the model."""
    i7, vmid, vsat7 = params["i7"], params["vmid"], params["vsat7"]
    quiescent = i7 * np.tanh((vdd - vmid) / vsat7) - vmid / (params["rtop"] + params["rbot"])
    clm = 1 / (params["r2"] * quiescent) - params["clm7"] * i7 / quiescent
    sink = drive * np.tanh(out / vsat6) * (1 + clm * (out - vmid))
    source = i7 * np.tanh((vdd - out) / vsat7) * (1 - params["clm7"] * (out - vmid))
    return sink - source


def triode_saturation(out_low, conductance, params, vdd, step=1e-6):
    """vsat6 for which the second stage's triode factor tanh(out / vsat6) gives the output
    conductance measured at out_low, the stage carrying the current that balances out_low."""
    network = out_low / (params["rtop"] + params["rbot"])

    def slope(vsat6):
        # drive that balances the source less the divider's current at out_low
        drive = ((second_stage(out_low, 0.0, vsat6, params, vdd) * -1 - network)
                 / (second_stage(out_low, 1.0, vsat6, params, vdd)
                    - second_stage(out_low, 0.0, vsat6, params, vdd)))
        return (second_stage(out_low + step, drive, vsat6, params, vdd)
                - second_stage(out_low - step, drive, vsat6, params, vdd)) / (2 * step)

    low, high = 2e-3, 2.0
    if not slope(low) < conductance < slope(high):
        raise ValueError(f"no vsat6 gives {conductance:.3g} S at {out_low:.3g} V")
    for _ in range(60):
        middle = np.sqrt(low * high)
        if slope(middle) < conductance:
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


def fit_tail_node(freq, tail, gm1, low=FIT_LOW, high=FIT_HIGH):
    """Capacitance and conductance of the pair's common source, with both inputs driven by
    1 V: g v + c s v - cgs s (1 - v) = 2 gm1 (1 - v) for the source voltage v."""
    freq = np.asarray(freq, dtype=float)
    tail = np.asarray(tail, dtype=complex)
    if freq.shape != tail.shape or freq.ndim != 1:
        raise ValueError("common-mode data are garbled")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(tail))):
        raise ValueError("common-mode data hold non-finite values")
    band = (freq >= low) & (freq <= high)
    if band.sum() < 10:
        raise ValueError("too few common-mode points")
    s = 2j * np.pi * freq[band]
    tail = tail[band]
    conductance, capacitance, gate = _least_squares([tail, s * tail, -s * (1 - tail)],
                                                   2 * gm1 * (1 - tail))
    if capacitance < 0:
        raise ValueError(f"common-source fit gave a negative capacitance: {capacitance}")
    return dict(ctail=capacitance)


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


def _logical_lines(netlist):
    joined = []
    for line in netlist.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def miller_copy(netlist):
    """A subcircuit holding buffer_ota's capacitors between out and cz, for measuring cc."""
    lines, inside = [], False
    for line in _logical_lines(netlist):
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


def tail_copy(netlist):
    """A subcircuit holding buffer_ota's tail devices, with the tail node brought out."""
    lines = []
    for words in _subcircuits(netlist).get("buffer_ota", []):
        if len(words) < 6 or not words[0].startswith("x") or "pfet" not in words[5]:
            continue
        drain, gate, source = words[1:4]
        if gate == "vbp" and {drain, source} == {"tail", "vdd"}:
            nodes = ["drain" if node == "tail" else node for node in words[1:5]]
            lines.append(" ".join([words[0]] + nodes + words[5:]))
    if not lines:
        raise SimulationError("no tail device in buffer_ota")
    return ".subckt tail_copy drain vbp vdd\n" + "\n".join(lines) + "\n.ends tail_copy\n"


def _sweep(drain_voltage, current, name):
    """A DC sweep's drain voltages and current magnitudes, at least 20 finite points."""
    drain_voltage = np.asarray(drain_voltage, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if drain_voltage.shape != current.shape or drain_voltage.ndim != 1 or len(current) < 20:
        raise ValueError(f"{name} sweep is garbled")
    if not (np.all(np.isfinite(drain_voltage)) and np.all(np.isfinite(current))):
        raise ValueError(f"{name} sweep holds non-finite values")
    return drain_voltage, current


def fit_tail(drain_voltage, current, vdd, vsd_ref, clm_low=0.4, knee=0.1):
    """Tail current at its quiescent source-drain voltage, its relative slope above the knee,
    and the saturation voltage for which tanh(vsd / vsat) gives its current at the knee."""
    drain_voltage, current = _sweep(drain_voltage, current, "tail")
    vsd = vdd - drain_voltage
    keep = vsd >= 0
    order = np.argsort(vsd[keep])
    vsd, current = vsd[keep][order], current[keep][order]
    if not (vsd[0] <= knee < clm_low < vsd[-1] - 0.2 and knee < vsd_ref < vsd[-1]):
        raise ValueError("tail sweep does not span the fit points")
    reference = float(np.interp(vsd_ref, vsd, current))
    band = vsd >= clm_low
    slope = np.polyfit(vsd[band], current[band], 1)[0] / reference
    at_knee = float(np.interp(knee, vsd, current))

    def shape(vsat):
        return (1 + slope * (knee - vsd_ref)) * np.tanh(knee / vsat) / np.tanh(vsd_ref / vsat)

    low, high = 1e-3, 1.0
    target = at_knee / reference
    if not shape(high) < target < shape(low):
        raise ValueError(f"no saturation voltage gives {target:.3g} of the tail current at the knee")
    for _ in range(60):
        middle = np.sqrt(low * high)
        if shape(middle) > target:
            low = middle
        else:
            high = middle
    return dict(itail=reference, lambda_tail=slope, vsat_tail=float(np.sqrt(low * high)))


def mirror_copy(netlist):
    """A subcircuit holding buffer_ota's mirror: its diode on d2 and its output on v1."""
    lines, roles = [], set()
    for words in _subcircuits(netlist).get("buffer_ota", []):
        if len(words) < 6 or not words[0].startswith("x") or "nfet" not in words[5]:
            continue
        drain, gate, source = words[1:4]
        if gate != "d2":
            continue
        for node, role in (("d2", "diode"), ("v1", "output")):
            if {drain, source} == {node, "vss"}:
                nodes = [{"d2": "diode", "v1": "output"}.get(n, n) for n in words[1:5]]
                lines.append(" ".join([words[0]] + nodes + words[5:]))
                roles.add(role)
    if roles != {"diode", "output"}:
        raise SimulationError(f"mirror of buffer_ota not found, only {sorted(roles)}")
    return ".subckt mirror_copy diode output vss\n" + "\n".join(lines) + "\n.ends mirror_copy\n"


def fit_mirror(drain_voltage, current, diode_voltage, low=0.2):
    """Relative slope of the mirror's output current against its drain voltage, above low."""
    drain_voltage, current = _sweep(drain_voltage, current, "mirror")
    band = drain_voltage >= low
    if band.sum() < 10 or not low < diode_voltage < drain_voltage[-1]:
        raise ValueError("mirror sweep does not span its fit band")
    reference = float(np.interp(diode_voltage, drain_voltage, current))
    return float(np.polyfit(drain_voltage[band], current[band], 1)[0] / reference)


def _subcircuits(netlist):
    cells, name = {}, None
    for line in _logical_lines(netlist):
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
    names = ("rtop rbot rbypass ctop cfb rlad clad delay0 delay1 delay2 delay3 delay4 delay5 delay6 delay7 alpha cgs cgb vos itail gm1 gm1_low r1 r1_low c1 c1_low v1q cc rz rz_low "
             "ic npair ctail vsat_pair vsd_ref lambda_tail vsat_tail vsg_offset vsg_slope vsrc_mid d2q vtm cm clmm cgd6 i7 clm7 gm6 gm6_low r2 vmid c2 c2_low vsat6 vsat7 vlow").split()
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
    if result.returncode != 0 or re.search(r"^\s*error|unrecognized parameter|not recognized",
                                           log, re.IGNORECASE | re.MULTILINE):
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
    (workdir / "tail_copy.spice").write_text(tail_copy(text))
    (workdir / "mirror_copy.spice").write_text(mirror_copy(text))
    includes = [header, netlist, "miller.spice", "ladder_bits.spice"]

    log = run_deck(workdir, "blocks", includes)
    operating = read_figures(log, ["out_op", "inp_op", "v1_op", "tail_op", "low_op", "inp_low_op",
                                   "tail_low_op", "d2_op",
                                   "source_current", "source_top", "cc_meas"] + [f"delay_bit{k}" for k in range(8)])
    net = load_columns(workdir / "network.txt", 12)
    network = fit_network(net[:, 0], net[:, 1] + 1j * net[:, 2], -(net[:, 4] + 1j * net[:, 5]),
                          net[:, 7] + 1j * net[:, 8], -(net[:, 10] + 1j * net[:, 11]))

    # the open-loop runs hold the gain-2 network on out, which the model carries itself
    data = load_columns(workdir / "open_loop.txt", 18)
    freq, v1, cz, out, tail, d2 = (data[:, 0],) + tuple(data[:, k] + 1j * data[:, k + 1]
                                                        for k in (1, 4, 7, 10, 16))
    params = fit_buffer(freq, v1, cz, out, operating["cc_meas"], extra=network_load(freq, network),
                        d2=d2)
    params.update(network)

    bottom = load_columns(workdir / "open_loop_low.txt", 12)
    low = fit_buffer(bottom[:, 0], bottom[:, 1] + 1j * bottom[:, 2], bottom[:, 4] + 1j * bottom[:, 5],
                     bottom[:, 7] + 1j * bottom[:, 8], operating["cc_meas"],
                     extra=network_load(bottom[:, 0], network),
                     d2=bottom[:, 10] + 1j * bottom[:, 11], cm=params["cm"])
    for name in ("gm1", "r1", "c1", "rz", "gm6", "c2"):
        params[f"{name}_low"] = low[name]
    params["vlow"] = operating["low_op"]

    # the source's current flows out of its positive node
    params.update(fit_input(freq, tail, v1, -(data[:, 13] + 1j * data[:, 14])))
    params["tail_follow"] = float(np.interp(1e6, freq, tail.real))
    common = load_columns(workdir / "common_mode.txt", 3)
    params.update(fit_tail_node(common[:, 0], common[:, 1] + 1j * common[:, 2], params["gm1"]))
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

    # large signal: the tail source is swept on its own, because its current sags toward the
    # top of the input range. the output source is measured with the second stage cut off
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    run_deck(workdir, "tail", [header, netlist, "tail_copy.spice"])
    sweep = load_columns(workdir / "tail_current.txt", 2)
    params["vsd_ref"] = vdd - operating["tail_op"]
    params.update(fit_tail(sweep[:, 0], sweep[:, 1], vdd, params["vsd_ref"]))
    width = 0.5 * params["itail"] / params["gm1"]
    params["npair"] = N_PAIR
    params["ic"] = inversion_coefficient(width, N_PAIR * thermal_voltage(float(os.environ["SIGNOFF_TEMP"])))
    # the common source's true level: its offset over the gates grows toward the bottom of the
    # range, because the pair's n-well sits at vdd
    middle = operating["inp_op"] + params["vos"]
    bottom = operating["inp_low_op"] + params["vos"]
    params["vsg_offset"] = operating["tail_op"] - middle
    params["vsg_slope"] = (operating["tail_low_op"] - bottom - params["vsg_offset"]) / (bottom - middle)
    params["vsrc_mid"] = middle
    params["d2q"] = operating["d2_op"]
    params["vsat_pair"] = 0.5 * pair_saturation(params["ic"], thermal_voltage(
        float(os.environ["SIGNOFF_TEMP"])))
    params["vtm"] = 0.5 * params["itail"] / params.pop("gmm")

    # the mirror's output follows its drain, at half the tail current
    log = run_deck(workdir, "mirror", [header, netlist, "mirror_copy.spice"],
                   f".param idiode={0.5 * params['itail']:.6g}")
    mirror = load_columns(workdir / "mirror_current.txt", 2)
    params["clmm"] = fit_mirror(mirror[:, 0], mirror[:, 1], read_figures(log, ["diode_op"])["diode_op"])
    if not operating["source_current"] > 0:
        raise SimulationError("the output source gives no current")
    params["i7"] = operating["source_current"] / np.tanh((vdd - vref) / VSAT7)
    top = vref * 239 / 128
    slope = (operating["source_current"] - operating["source_top"]) / (top - vref)
    params["clm7"] = slope / params["i7"]

    # the output conductance at the bottom of the range sets the second stage's triode shape
    params["vsat7"] = VSAT7
    params["vsat6"] = triode_saturation(params["vlow"], 1 / low["r2"], params, vdd)
    return params


def calibrate_charge(workdir, header, netlist, params):
    """Pair gate charge set so that the model's ladder node overshoots at the end of a rising
    step and undershoots at the end of a falling one as the transistors' does, with the input
    stepped through the ladder's resistance. Two values are set: the part of the input
    capacitance that couples to the common source (the rest goes to cgb, which keeps the
    small-signal input admittance), and alpha, the part of it that stays when a device is
    cut off."""
    run_deck(workdir, "kick", [header, netlist],
             f".param rlad={params['rlad']:.6g} clad={params['clad']:.6g}")
    data = load_columns(workdir / "kick_transistors.txt", 2)
    target = np.array([overshoot(data[:, 0], data[:, 1], *KICK_RISE),
                       overshoot(data[:, 0], -data[:, 1], *KICK_FALL)])
    if not np.all(target > 0):
        raise SimulationError(f"the transistors' ladder node shows no kick: {target}")

    def trial(share, alpha):
        cgs = params["cgs"] * share
        cgb = params["cgb"] + params["cgs"] * (1 - share) * (1 - params["tail_follow"])
        return dict(params, cgs=cgs, cgb=cgb, alpha=alpha,
                    **{f"delay{bit}": 0.0 for bit in range(8)})

    def mismatch(share, alpha):
        try:
            run_deck(workdir, "kick_model", [header],
                     f"{model_card(trial(share, alpha))}\n.control\npre_osdi {OSDI}\n.endc")
            data = load_columns(workdir / "kick_model.txt", 2)
        except SimulationError:
            return np.inf, None
        kick = np.array([overshoot(data[:, 0], data[:, 1], *KICK_RISE),
                         overshoot(data[:, 0], -data[:, 1], *KICK_FALL)])
        return float(np.sum(((kick - target) / target) ** 2)), kick

    def search(shares, alphas, best):
        for share in shares:
            for alpha in alphas:
                error, kick = mismatch(share, alpha)
                if error < best[0]:
                    best = (error, share, alpha, kick)
        return best

    # a coarse grid, then a finer one about its best point
    best = search(SHARE_GRID, ALPHA_GRID, (np.inf, None, None, None))
    if best[3] is None:
        raise SimulationError("no gate charge gave a model kick run")
    best = search(best[1] + np.array([-0.05, 0.0, 0.05]),
                  np.clip(best[2] + np.array([-0.025, 0.0, 0.025]), 0.0, 1.0), best)
    chosen = trial(best[1], best[2])
    return {name: chosen[name] for name in ("cgs", "cgb", "alpha")}, target, best[3]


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
        charge, kick_target, kick_model = calibrate_charge(workdir, header, netlist, params)
        params.update(charge)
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
    print("* ladder node kick at the end of the rising and falling step, transistors "
          f"{kick_target[0] * 1e3:.2f} and {kick_target[1] * 1e3:.2f} mV, "
          f"model {kick_model[0] * 1e3:.2f} and {kick_model[1] * 1e3:.2f} mV")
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
