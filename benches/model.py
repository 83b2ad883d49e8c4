#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import linearity

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "dac8.osdi"

LOAD = 2e-12
BAND = 2.3e-3
FIT_LOW, FIT_HIGH = 1e3, 20e6
LADDER_HIGH = 3e6
LADDER_BITS_HIGH = 30e6

# step deck timing: the second code loads at 0.2 us, the first again one hold later, and the
# run ends after a second hold
START = 0.2e-6
HOLD = 3e-6


def edges(hold=HOLD):
    return ((START, START + hold), (START + hold, START + 2 * hold))


EDGES = edges()

# steps on the model and the transistors: (figure, first code, second code, gain, hold). the
# first is the specification's; no fit or calibration uses any of them. the hold is long enough
# for a ladder node that carries 15 pF to settle, so that such a fault still gives a figure
EVENTS = (("settle_error_pct", 16, 239, 2, 8e-6),
          ("settle_error_gain1_pct", 16, 239, 1, 8e-6),
          ("settle_error_carry_pct", 120, 136, 2, 8e-6))

# loop gain of the model at these codes in both gains
LOOP_CODES = (16, 128, 239)

# charge deck: the input ramps across the pair from 1 us to 21 us
CHARGE_SPAN = 0.4
CHARGE_START = 1e-6

VSAT7 = 0.1
N_PAIR = 1.3

# wake-up on the model and the transistors, each from its operating point in power-down: pd
# falls at RELEASE and the run ends a window later. the transistors wake in 0.3 to 0.6 us
WAKE_CODE, WAKE_GAIN = 239, 2
RELEASE = 0.1e-6
WAKE_WINDOW = 2e-6

# core block run: pd falls 20 ns after the start, with the core off from its initial point
CORE_RELEASE = 20e-9
CORE_WINDOW = 0.5e-6
CLAMP_DRAIN = 10e-3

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


def settle_time(time, value, start, stop, target, band=BAND):
    """Time from start until the output last leaves the band about target, an operating
    point. An output still outside the band at stop never settles, which is an error."""
    time, value = _window(time, value, start, stop)
    error = np.abs(value - target)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time):
        raise ValueError(f"the output ends {error[-1] * 1e3:.3g} mV from its target of "
                         f"{target:.6g} V and never settles")

    # crossing into the band, interpolated
    t0, t1 = time[last], time[last + 1]
    e0, e1 = error[last], error[last + 1]
    return t0 + (e0 - band) / (e0 - e1) * (t1 - t0) - start


def wake_time(time, value, start, stop, target, band=BAND):
    """Time from pd falling at start until the output last enters the band about target, an
    operating point. An output still outside the band at stop gives the window's length,
    stop - start. An output inside the band when pd falls was never held off, which is an error."""
    time, value = _window(time, value, start, stop)
    error = np.abs(value - target)
    if error[0] <= band:
        raise ValueError(f"the output is {error[0] * 1e3:.3g} mV from its target of {target:.6g} V "
                         f"when pd falls, so power-down did not hold it")
    last = np.nonzero(error > band)[0][-1]
    if last + 1 >= len(time):
        return stop - start
    t0, t1 = time[last], time[last + 1]
    e0, e1 = error[last], error[last + 1]
    return t0 + (e0 - band) / (e0 - e1) * (t1 - t0) - start


def wake_error(model_time, transistor_time, length):
    """Model's wake-up time against the transistors', in percent of the transistors'. Two
    outputs that both run to the window's length are not compared."""
    if not (np.isfinite(model_time) and np.isfinite(transistor_time)) or transistor_time <= 0:
        raise ValueError(f"no wake-up time to compare: model {model_time}, transistors {transistor_time}")
    if model_time >= length and transistor_time >= length:
        raise ValueError("neither the model nor the transistors wake within the run")
    return 100 * abs(model_time - transistor_time) / transistor_time


def level_at(time, value, at):
    """The waveform's value at a time that it covers, interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise ValueError("waveform must be two columns of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds non-finite values")
    if np.any(np.diff(time) < 0) or not time[0] <= at <= time[-1]:
        raise ValueError(f"waveform does not cover {at:.6g} s in order")
    return float(np.interp(at, time, value))


def fit_bias_state(time, current, start, reference, stop=None):
    """Delay and time constant of the bias core's start after pd falls at start, from the
    buffer's supply current against its operating point, reference: the current's last rises
    through half and through nine tenths of reference, held to 1 - exp(-(t - delay) / tau)."""
    time = np.asarray(time, dtype=float)
    if stop is None:
        stop = time[-1] if time.ndim == 1 and len(time) else start
    time, current = _window(time, current, start, stop)
    if not reference > 0:
        raise ValueError(f"the operating point draws no supply current ({reference:.3g} A)")
    share = current / reference
    crossings = []
    for level in (0.5, 0.9):
        below = np.nonzero(share < level)[0]
        if len(below) == 0 or below[-1] + 1 >= len(time):
            raise ValueError(f"the supply current does not rise through {level:.0%} of its operating "
                             f"point after pd falls")
        k = below[-1]
        crossings.append(time[k] + (level - share[k]) / (share[k + 1] - share[k])
                         * (time[k + 1] - time[k]) - start)
    half, most = crossings
    tau = (most - half) / np.log(5)
    # a rise that reaches half sooner than an exponential from pd falling gets no delay
    return dict(tdelay=max(half - tau * np.log(2), 0.0), tbias=tau)


def clamp_resistance(voltage, current):
    """On-resistance of the out clamp from its drain voltage and the current that it sinks."""
    if not (np.isfinite(voltage) and np.isfinite(current)) or voltage <= 0 or current <= 0:
        raise ValueError(f"the clamp sinks {current:.3g} A at {voltage:.3g} V")
    return voltage / current


def off_capacitance(total, miller, gate_drain):
    """Capacitance of out besides the miller capacitor and m6's gate-drain capacitance, from
    the total on out with v1 and cz held at vss, where m6 is off."""
    if not all(np.isfinite(x) for x in (total, miller, gate_drain)):
        raise ValueError("the capacitance on out is not a number")
    rest = total - miller - gate_drain
    if rest <= 0:
        raise ValueError(f"out carries {total:.3g} F with m6 off, no more than its miller and "
                         f"gate-drain capacitors ({miller:.3g} F, {gate_drain:.3g} F)")
    return rest


def read_points(text, name):
    """Rows printed as 'name = x y' by ngspice, at least five of them."""
    rows = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
    try:
        points = np.array(rows, dtype=float)
    except ValueError as garbled:
        raise SimulationError(f"{name} holds a value that is not a number") from garbled
    if len(points) < 5 or not np.all(np.isfinite(points)):
        raise SimulationError(f"{name} has {len(points)} usable rows, not five or more")
    return points


def fit_gate_shape(levels, capacitance, v1q, gate_drain, above=0.1):
    """Shape of the capacitance on v1 against its level, up to above over v1q, as the model
    writes it: (1 + depth tanh((v - knee) / width)) / (1 + depth tanh((v1q - knee) / width)),
    fitted to the measured capacitance less m6's gate-drain part, against its value at v1q. A
    grid of knees and widths, each with its best depth."""
    levels = np.asarray(levels, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    if levels.ndim != 1 or levels.shape != capacitance.shape or np.any(np.diff(levels) <= 0):
        raise ValueError("v1 capacitance data are garbled or out of order")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(capacitance))):
        raise ValueError("v1 capacitance data hold non-finite values")
    keep = levels <= v1q + above
    if keep.sum() < 5 or not levels[0] < v1q < levels[keep][-1]:
        raise ValueError(f"v1 capacitance data do not span v1q = {v1q:.3g} V")
    reference = float(np.interp(v1q, levels, capacitance)) - gate_drain
    if reference <= 0 or np.any(capacitance[keep] <= gate_drain):
        raise ValueError("v1 carries no capacitance besides m6's gate-drain part")
    level, share = levels[keep], (capacitance[keep] - gate_drain) / reference
    best = None
    for knee in np.linspace(0.0, 0.8, 81):
        for width in np.geomspace(0.03, 0.5, 60):
            slope, middle = np.tanh((level - knee) / width), np.tanh((v1q - knee) / width)
            column = slope - share * middle
            depth = float(np.dot(column, share - 1) / np.dot(column, column))
            if abs(depth) >= 0.95:
                continue
            misfit = float(np.sqrt(np.mean(((1 + depth * slope) / (1 + depth * middle) - share) ** 2)))
            if best is None or misfit < best[0]:
                best = (misfit, depth, knee, width)
    if best is None or best[0] > 0.1:
        raise ValueError("no shape fits the capacitance on v1 within 10 %")
    misfit, depth, knee, width = best
    return dict(c1_depth=depth, c1_knee=float(knee), c1_width=float(width), gate_misfit=misfit)


def _least_squares(columns, target):
    matrix = np.vstack([np.concatenate([c.real, c.imag]) for c in columns]).T
    rhs = np.concatenate([target.real, target.imag])
    weight = 1.0 / np.concatenate([np.abs(target), np.abs(target)])
    solution, *_ = np.linalg.lstsq(matrix * weight[:, None], rhs * weight, rcond=None)
    return solution


def fit_network(freq, fb2, current2, fb1, current1, high=FIT_HIGH):
    """Gain network elements from its output driven with 1 V: gain 2 gives rtop, ctop, rbot,
    cfb and cnet, the network's own capacitance on out (the out end of Rtop's body), and gain 1
    the bypass resistance. Currents are those drawn from the source."""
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
    ctop, cnet = _least_squares([s * (1 - fb2), s * np.ones_like(s)], current2 - gtop * (1 - fb2))
    top = (1 - fb2) * (gtop + s * ctop)
    (cfb,) = _least_squares([s * fb2], top - gbot * fb2)
    top1 = (1 - fb1) * (gtop + s * ctop) + s * cnet
    (gbypass,) = _least_squares([1 - fb1], current1 - top1)
    params = dict(rtop=1 / gtop, ctop=ctop, rbot=1 / gbot, cfb=cfb, cnet=cnet, rbypass=1 / gbypass)
    # a capacitance that is zero comes back as rounding noise of either sign
    cnet = 0.0 if abs(cnet) < 1e-9 * ctop else cnet
    params["cnet"] = cnet
    if min(gtop, gbot, gbypass) <= 0 or min(ctop, cfb, cnet) < 0:
        raise ValueError(f"network fit gave a non-physical value: {params}")
    return params


def network_load(freq, network):
    """Admittance that the gain-2 network puts on out when fb carries no other load."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    top = 1 / network["rtop"] + s * network["ctop"]
    bottom = 1 / network["rbot"] + s * network["cfb"]
    return top * bottom / (top + bottom) + s * network["cnet"]


def fit_buffer(freq, v1, cz, out, d2, cc, load=LOAD, extra=None, low=FIT_LOW, high=FIT_HIGH):
    """Two-stage buffer parameters from its open-loop node voltages for a 1 V input.

    The pair sends half of gm1 into v1 and half into the mirror's diode d2, and the device on
    v1 passes gds of v1 over to the diode's side through the common source. The diode node
    gives gmm, cm and gds against half of gm1, and v1 then gives gm1, the rest of its
    conductance (gv1, the mirror's output), c1 and cgd6, with the miller current from cc and
    the voltage across it. out gives gm6, 1/r2 and its capacitance, less the load and extra, a
    known admittance on out.
    """
    freq = np.asarray(freq, dtype=float)
    v1, cz, out, d2 = (np.asarray(x, dtype=complex) for x in (v1, cz, out, d2))
    if not (freq.shape == v1.shape == cz.shape == out.shape == d2.shape) or freq.ndim != 1:
        raise ValueError("node voltages and frequencies differ in length")
    if not all(np.all(np.isfinite(x)) for x in (freq, v1, cz, out, d2)):
        raise ValueError("open-loop data holds non-finite values")
    band = (freq >= low) & (freq <= high)
    if band.sum() < 10:
        raise ValueError("too few points in the fit band")
    extra = np.zeros_like(out) if extra is None else np.asarray(extra, dtype=complex)
    freq, v1, cz, out, d2, extra = (x[band] for x in (freq, v1, cz, out, d2, extra))

    s = 2j * np.pi * freq
    diode, charge, drain = _least_squares([d2, s * d2, -v1], np.ones_like(d2))
    miller = s * cc * (cz - out)
    # the second stage's gate-drain capacitance cgd6 shows at v1, where it is told apart from
    # c1, and is then taken off at out, where it would merge with c2
    gm1, gv1, c1, cgd6 = _least_squares([0.5 * (1 + drain * v1 + diode * d2), v1, s * v1,
                                         s * (v1 - out)], -miller)
    gm6, g2, cout = _least_squares([v1, out, s * out],
                                   miller - extra * out - s * cgd6 * (out - v1))
    rz = float(np.median(((v1 - cz) / miller).real))
    # a drain conductance that is zero comes back as rounding noise of either sign
    gds = 0.5 * gm1 * drain
    gds = 0.0 if abs(gds) < 1e-9 * abs(gv1) else gds
    params = dict(gm1=gm1, gds=gds, gv1=gv1, c1=c1, cgd6=cgd6, gmm=0.5 * gm1 * diode,
                  cm=0.5 * gm1 * charge, gm6=gm6, r2=1 / g2, c2=cout - load, rz=rz, cc=cc)
    if min(gm1, gv1, params["gmm"], params["cm"], gm6, g2, rz) <= 0 or params["gds"] < 0:
        raise ValueError(f"open-loop fit gave a non-physical value: {params}")
    return params


def pair_modulation(gds, itail):
    """Channel-length modulation of a pair device from the fit's gds. A change of v1 moves the
    common source so that the tail's current stays, and half of the v1 device's own drain
    conductance lambda x itail / 2 reaches the diode's side, so gds is half of it."""
    return 2 * gds / (0.5 * itail)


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
    """Output resistance of the ladder node from its impedance at the lowest frequency."""
    freq = np.asarray(freq, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if freq.shape != impedance.shape or freq.ndim != 1 or not np.all(np.isfinite(impedance)):
        raise ValueError("ladder impedance data is garbled")
    band = freq <= high
    if band.sum() < 5:
        raise ValueError("too few ladder points")
    rlad = 1 / (1 / impedance[band][np.argmin(freq[band])]).real
    if rlad <= 0:
        raise ValueError("ladder fit gave a non-physical value")
    return rlad


def ladder_response(freq, rlad, cunit, clad):
    """Response at lad of each bit's source, normalised, and the output impedance, of an r-2r
    ladder of units rlad whose capacitance cunit is split over their two ends, with clad more
    on lad. Nodes: n0 to n6, lad, the legs' middles m0 to m7 and the termination's middle."""
    nodes = 17
    lad, middle, termination = 7, 8, 16
    conductance = np.zeros((nodes, nodes))
    capacitance = np.zeros(nodes)

    def unit(a, b=None):
        for node in (a, b):
            if node is not None:
                conductance[node, node] += 1 / rlad
                capacitance[node] += 0.5 * cunit
        if b is not None:
            conductance[a, b] -= 1 / rlad
            conductance[b, a] -= 1 / rlad

    for k in range(7):
        unit(k, k + 1)
    for k in range(8):
        unit(middle + k, k)
        unit(middle + k)
    unit(0, termination)
    unit(termination)
    capacitance[lad] += clad

    s = 2j * np.pi * np.asarray(freq, dtype=float)
    admittance = conductance[None, :, :] + s[:, None, None] * np.diag(capacitance)[None, :, :]
    drive = np.zeros((nodes, 9))
    drive[middle:middle + 8, :8] = np.eye(8) / rlad
    drive[lad, 8] = 1.0
    solution = np.linalg.solve(admittance, np.broadcast_to(drive, (len(s), nodes, 9)))
    weights = 2.0 ** np.arange(8) / 256
    return solution[:, lad, :8] / weights, solution[:, lad, 8]


def fit_ladder_charge(freq, responses, rlad, high=LADDER_BITS_HIGH):
    """Unit capacitance and the extra capacitance on lad that fit each bit's response at lad,
    with each bit fed alone. A coarse grid, then a simplex search from its best point."""
    # each bit's error counts by its weight, because the drawn ladder's wiring couples the
    # low bits' nodes to lad by a few tenths of a femtofarad, which the lumped ladder cannot
    # hold, and a bit's share of the output is its weight
    weights = 2.0 ** np.arange(8) / 256
    freq = np.asarray(freq, dtype=float)
    responses = np.asarray(responses, dtype=complex)
    if responses.shape != (len(freq), 8) or not np.all(np.isfinite(responses)):
        raise ValueError("ladder bit responses are garbled")
    band = freq <= high
    if band.sum() < 10 or freq[0] > 0.01 * high:
        raise ValueError("too few ladder bit points, or none near dc")
    measured = responses[band] / responses[0].real

    def misfit(cunit, clad):
        found, _ = ladder_response(freq[band], rlad, cunit, clad)
        error = np.sum(np.abs(found - measured) ** 2 * weights ** 2, axis=1)
        return float(np.sqrt(np.mean(error) / np.sum(weights ** 2)))

    units, extras = np.geomspace(5e-15, 500e-15, 25), np.geomspace(0.5e-15, 500e-15, 25)
    _, cunit, clad = min((misfit(cunit, clad), cunit, clad) for cunit in units for clad in extras)

    # nelder-mead on the logarithms from the grid's best point
    def cost(point):
        return misfit(*np.exp(point))

    simplex = np.log([[cunit, clad], [1.2 * cunit, clad], [cunit, 1.2 * clad]])
    costs = np.array([cost(point) for point in simplex])
    for _ in range(200):
        order = np.argsort(costs)
        simplex, costs = simplex[order], costs[order]
        if np.max(np.abs(simplex[1:] - simplex[0])) < 1e-5:
            break
        centre = simplex[:2].mean(axis=0)
        reflected = centre + (centre - simplex[2])
        reflected_cost = cost(reflected)
        if reflected_cost < costs[0]:
            expanded = centre + 2 * (centre - simplex[2])
            expanded_cost = cost(expanded)
            simplex[2], costs[2] = ((expanded, expanded_cost) if expanded_cost < reflected_cost
                                    else (reflected, reflected_cost))
        elif reflected_cost < costs[1]:
            simplex[2], costs[2] = reflected, reflected_cost
        else:
            contracted = centre + 0.5 * (simplex[2] - centre)
            contracted_cost = cost(contracted)
            if contracted_cost < costs[2]:
                simplex[2], costs[2] = contracted, contracted_cost
            else:
                simplex[1:] = simplex[0] + 0.5 * (simplex[1:] - simplex[0])
                costs[1:] = [cost(point) for point in simplex[1:]]
    best = int(np.argmin(costs))
    cunit, clad = np.exp(simplex[best])
    if costs[best] > 0.05:
        raise ValueError(f"no ladder capacitance fits the bit responses within 5 % ({costs[best]:.3g})")
    return dict(cunit=float(cunit), clad=float(clad), ladder_misfit=float(costs[best]))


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


def clamp_copy(netlist):
    """A subcircuit holding buffer_ota's power-down clamp on out."""
    rename = {"out": "drain", "pd": "gate"}
    lines = []
    for words in _subcircuits(netlist).get("buffer_ota", []):
        if len(words) < 6 or not words[0].startswith("x") or "nfet" not in words[5]:
            continue
        if words[2] == "pd" and {words[1], words[3]} == {"out", "vss"} and words[4] == "vss":
            lines.append(" ".join([words[0]] + [rename.get(n, n) for n in words[1:5]] + words[5:]))
    if not lines:
        raise SimulationError("no power-down clamp on out in buffer_ota")
    return ".subckt clamp_copy drain gate vss\n" + "\n".join(lines) + "\n.ends clamp_copy\n"


def probe_copy(netlist):
    """buffer_ota as buffer_probe, with v1 and cz brought out as two more ports."""
    lines, inside, nets = [], False, set()
    for line in _logical_lines(netlist):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == "buffer_ota":
            inside = True
            lines.append(" ".join([words[0], "buffer_probe"] + words[2:] + ["v1", "cz"]))
        elif inside and words[:1] and words[0].lower() == ".ends":
            lines.append(".ends buffer_probe")
            break
        elif inside:
            lines.append(line)
            nets.update(word.lower() for word in words[1:])
    if not inside or not lines[-1].startswith(".ends"):
        raise SimulationError("no buffer_ota in the netlist")
    if not {"v1", "cz"} <= nets:
        raise SimulationError("buffer_ota has no v1 or no cz net")
    return "\n".join(lines) + "\n"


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


def pair_copy(netlist):
    """A subcircuit holding buffer_ota's input pair and the capacitors on its gates, with v1
    and d2 brought out as drain1 and drain2. Other nodes that a capacitor reaches go to vss."""
    keep = {"inp", "inn", "tail", "vbp", "vdd", "vss"}
    rename = {"v1": "drain1", "d2": "drain2"}
    lines, gates = [], set()
    for words in _subcircuits(netlist).get("buffer_ota", []):
        if words[0].startswith("x") and len(words) > 5 and "pfet" in words[5] and words[2] in ("inp", "inn"):
            lines.append(" ".join([words[0]] + [rename.get(n, n) for n in words[1:5]] + words[5:]))
            gates.add(words[2])
        elif words[0].startswith("c") and len(words) > 3 and {"inp", "inn"} & set(words[1:3]):
            nodes = [rename.get(n, n if n in keep else "vss") for n in words[1:3]]
            lines.append(" ".join([words[0]] + nodes + words[3:]))
    if gates != {"inp", "inn"}:
        raise SimulationError(f"input pair of buffer_ota not found, only {sorted(gates)}")
    return (".subckt pair_copy inp inn drain1 drain2 tail vbp vdd vss\n" + "\n".join(lines)
            + "\n.ends pair_copy\n")


def inversion_charge(ic, share):
    """Inversion charge at a saturated device's source, normalised, for share times the
    current of inversion coefficient ic: sqrt(ic share + 1/4) - 1/2."""
    return np.sqrt(ic * np.asarray(share) + 0.25) - 0.5


def fit_charge(time, inp, current_inp, current_inn, source, level, width, ic, start=CHARGE_START):
    """Pair gate charge from a ramp of inp across the pair while inn stays at level: cgb to
    fixed nodes, cgs to the true source voltage and qch, the channel's charge at balance,
    which follows the inversion charge for each device's share 1 -+ tanh(vd / 2 width) of the
    tail current. Currents flow into the gates. Returns the values and the rms misfit as a
    part of the charge's span."""
    columns = [np.asarray(x, dtype=float) for x in (time, inp, current_inp, current_inn, source)]
    if len({x.shape for x in columns}) != 1 or columns[0].ndim != 1:
        raise ValueError("charge data differ in length")
    if not all(np.all(np.isfinite(x)) for x in columns):
        raise ValueError("charge data hold non-finite values")
    time, inp, current_inp, current_inn, source = (x[columns[0] >= start] for x in columns)
    if len(time) < 50 or np.any(np.diff(time) <= 0):
        raise ValueError("too few charge points, or time out of order")

    def integral(current):
        return np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])

    charge_inp, charge_inn = integral(current_inp), integral(current_inn)
    x = np.tanh((inp - level) / (2 * width))
    ones, zeros = np.ones_like(time), np.zeros_like(time)
    matrix = np.vstack([
        np.column_stack([inp, inp - source, -inversion_charge(ic, 1 - x), ones, zeros]),
        np.column_stack([zeros, level - source, -inversion_charge(ic, 1 + x), zeros, ones])])
    target = np.concatenate([charge_inp, charge_inn])

    # a capacitance that comes out negative is held at zero and the rest fitted again
    free = [0, 1, 2, 3, 4]
    while True:
        part, *_ = np.linalg.lstsq(matrix[:, free], target, rcond=None)
        solution = np.zeros(5)
        solution[free] = part
        negative = [k for k in free[:-2] if solution[k] < 0]
        if not negative:
            break
        free.remove(min(negative, key=lambda k: solution[k]))
    cgb, cgs, channel = solution[:3]
    misfit = float(np.sqrt(np.mean((matrix @ solution - target) ** 2)) / np.ptp(charge_inp))
    if cgb + cgs + channel <= 0:
        raise ValueError("charge fit found no gate charge")
    return dict(cgb=cgb, cgs=cgs, qch=channel * float(inversion_charge(ic, 1.0))), misfit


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
    names = ("rtop rbot rbypass ctop cfb cnet rlad cunit clad weight0 weight1 weight2 weight3 weight4 weight5 weight6 weight7 qch cgs cgb vos itail gm1 gm1_low lambda_pair c1 v1q cc rz rz_low "
             "ic npair ctail vsat_pair vsd_ref lambda_tail vsat_tail vsg_offset vsg_slope vsrc_mid d2q vtm cm clmm cgd6 i7 clm7 gm6 gm6_low r2 vmid c2 c2_low vsat6 vsat7 vlow "
             "rclamp vcz_off tdelay tbias c2x c1_depth c1_knee c1_width").split()
    return ".model dac8model dac8 " + " ".join(f"{name}={params[name]:.6g}" for name in names)


def run_deck(workdir, name, includes, extra="", label=None):
    """Runs benches/model/NAME.sp with the includes and extra lines after its title, as
    LABEL.sp, with @label@ in the deck replaced."""
    label = label or name
    body = (DECKS / f"{name}.sp").read_text().replace("@label@", label).splitlines()
    lines = [body[0]] + [f".include {path}" for path in includes] + [extra] + body[1:]
    deck = workdir / f"{label}.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True,
                            text=True, timeout=900)
    log = result.stdout + result.stderr
    (workdir / f"{label}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error|unrecognized parameter|not recognized",
                                           log, re.IGNORECASE | re.MULTILINE):
        raise SimulationError(f"{label}.sp failed, see {label}.log")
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
    (workdir / "pair_copy.spice").write_text(pair_copy(text))
    (workdir / "clamp_copy.spice").write_text(clamp_copy(text))
    (workdir / "probe_copy.spice").write_text(probe_copy(text))
    includes = [header, netlist, "miller.spice", "ladder_bits.spice"]

    log = run_deck(workdir, "blocks", includes)
    operating = read_figures(log, ["out_op", "inp_op", "v1_op", "tail_op", "low_op", "inp_low_op",
                                   "tail_low_op", "d2_op",
                                   "source_current", "source_top", "cc_meas"]
                           + [f"bit{k}_op" for k in range(8)])
    net = load_columns(workdir / "network.txt", 12)
    network = fit_network(net[:, 0], net[:, 1] + 1j * net[:, 2], -(net[:, 4] + 1j * net[:, 5]),
                          net[:, 7] + 1j * net[:, 8], -(net[:, 10] + 1j * net[:, 11]))

    # the open-loop runs hold the gain-2 network on out, which the model carries itself
    def open_loop(name):
        data = load_columns(workdir / name, 12)
        return fit_buffer(data[:, 0], *(data[:, k] + 1j * data[:, k + 1] for k in (1, 4, 7, 10)),
                          operating["cc_meas"], extra=network_load(data[:, 0], network))

    params = open_loop("open_loop.txt")
    params.update(network)
    low = open_loop("open_loop_low.txt")
    for name in ("gm1", "rz", "gm6", "c2"):
        params[f"{name}_low"] = low[name]
    params["gds_low"] = low["gds"]
    params["vlow"] = operating["low_op"]

    common = load_columns(workdir / "common_mode.txt", 3)
    params.update(fit_tail_node(common[:, 0], common[:, 1] + 1j * common[:, 2], params["gm1"]))
    ladder = load_columns(workdir / "ladder.txt", 3)
    params["rlad"] = fit_ladder(ladder[:, 0], ladder[:, 1] + 1j * ladder[:, 2])
    bits = load_columns(workdir / "ladder_bits.txt", 24)
    params.update(fit_ladder_charge(bits[:, 0], bits[:, [3 * k + 1 for k in range(8)]]
                                    + 1j * bits[:, [3 * k + 2 for k in range(8)]], params["rlad"]))
    # each bit's weight, set alone and fed from its own reference through 100 ohm
    vref = float(os.environ["SIGNOFF_VREF"])
    for bit in range(8):
        params[f"weight{bit}"] = operating[f"bit{bit}_op"] / vref
    params["v1q"] = operating["v1_op"]
    params["vos"] = operating["out_op"] / 2 - operating["inp_op"]
    params["vmid"] = operating["out_op"]

    # large signal: the tail source is swept on its own, because its current sags toward the
    # top of the input range. the output source is measured with the second stage cut off
    vdd = float(os.environ["SIGNOFF_VDD"])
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
    params["lambda_pair"] = pair_modulation(params["gds"], params["itail"])

    # gate charge from a slow ramp of one input across the pair, its drains held where they
    # sit at mid-scale
    run_deck(workdir, "charge", [header, netlist, "tail_copy.spice", "pair_copy.spice"],
             f".param v1q={params['v1q']:.6g} d2q={params['d2q']:.6g} "
             f"level={operating['inp_op']:.6g} span={CHARGE_SPAN}")
    ramp = load_columns(workdir / "charge.txt", 8)
    charge, params["charge_misfit"] = fit_charge(ramp[:, 0], ramp[:, 1], -ramp[:, 3], -ramp[:, 5],
                                                 ramp[:, 7], operating["inp_op"], width, params["ic"])
    params.update(charge)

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

    # power-down: the clamp's resistance, and the core's start from its dead state after pd
    # falls, seen in the supply current of its buffer
    log = run_deck(workdir, "core_wake", [header, netlist, "clamp_copy.spice"],
                   f".param release={CORE_RELEASE:.6g} window={CORE_WINDOW:.6g}")
    found = read_figures(log, ["meter_op", "clamp_current", "cz_off"])
    params["rclamp"] = clamp_resistance(CLAMP_DRAIN, found["clamp_current"])
    params["vcz_off"] = found["cz_off"]
    core = load_columns(workdir / "core_wake.txt", 2)
    params.update(fit_bias_state(core[:, 0], core[:, 1], CORE_RELEASE, found["meter_op"]))

    # v1 starts from vss after power-down, where m6's gate holds less charge than at v1q, and
    # out slews with m6 off
    log = run_deck(workdir, "probe", [header, netlist, "probe_copy.spice"])
    params["c2x"] = off_capacitance(read_figures(log, ["out_off"])["out_off"], operating["cc_meas"],
                                    params["cgd6"])
    points = read_points(log, "v1_point")
    params.update(fit_gate_shape(points[:, 0], points[:, 1], params["v1q"], params["cgd6"]))
    return params


def bit_levels(prefix, code):
    return " ".join(f"{prefix}{bit}={code >> bit & 1}" for bit in range(8))


def targets(workdir, header, netlist, card):
    """Output operating points of the transistors and of the model at each step's two codes."""
    points = sorted({(code, gain) for _, first, second, gain, _ in EVENTS for code in (first, second)})
    lines, names = [card], []
    for code, gain in points:
        name = f"{code}_{gain}"
        bits = " ".join(f"b{name}_{bit}" for bit in range(8))
        lines += [f"v{name}_{bit} b{name}_{bit} 0 {{{code >> bit & 1} * vdd}}" for bit in range(8)]
        lines.append(f"vrange{name} range{name} 0 {{{gain - 1} * vdd}}")
        lines.append(f"vref{name} vref_source{name} 0 {{vref}}")
        lines.append(f"rref{name} vref_source{name} vref{name} 100")
        lines.append(f"x{name} {bits} range{name} vref{name} fb{name} fb{name} out{name} 0 vdd 0 dac8_analog")
        lines.append(f"n{name} model{name} mfb{name} mfb{name} vref{name} range{name} {bits} 0 vdd 0 dac8model")
        names.append(name)
    lines += [".control", f"pre_osdi {OSDI}", "op"]
    for name in names:
        lines += [f"let transistors_{name} = v(out{name})", f'echo "transistors_{name} = $&transistors_{name}"',
                  f"let model_{name} = v(model{name})", f'echo "model_{name} = $&model_{name}"']
    lines.append(".endc")
    log = run_deck(workdir, "targets", [header, netlist, ROOT / "cells" / "dac8.spice"], "\n".join(lines))
    found = read_figures(log, [f"{kind}_{name}" for name in names for kind in ("transistors", "model")])
    return {point: (found[f"transistors_{code}_{gain}"], found[f"model_{code}_{gain}"])
            for point in points for code, gain in [point]}


def settle_edges(path, first, second, hold=HOLD):
    """Settling times of the step to second and of the step back to first."""
    data = load_columns(path, 2)
    return [settle_time(data[:, 0], data[:, 1], start, stop, target)
            for (start, stop), target in zip(edges(hold), (second, first))]


def step(workdir, header, netlist, card, first, second, gain, hold, level):
    """Settling times, rise and fall, of the transistors and of the model."""
    label = f"step_{first}_{second}_{gain}"
    extra = (f".param gain={gain} start={START:.6g} hold={hold:.6g} {bit_levels('first', first)} "
             f"{bit_levels('second', second)}")
    run_deck(workdir, "step", [header, netlist, ROOT / "cells" / "dac8.spice"], extra, label=label)
    transistors = settle_edges(workdir / f"{label}_transistors.txt", level[first, gain][0],
                               level[second, gain][0], hold)
    run_deck(workdir, "step_model", [header], f"{card}\n{extra}\n.control\npre_osdi {OSDI}\n.endc",
             label=f"{label}_model")
    model = settle_edges(workdir / f"{label}_model.txt", level[first, gain][1], level[second, gain][1],
                         hold)
    return transistors, model


def wake(workdir, header, netlist, card, level):
    """Wake-up times of the transistors and of the model at WAKE_CODE in WAKE_GAIN, each from
    pd falling to its own operating point, and the model's output at the end of power-down."""
    extra = f".param release={RELEASE:.6g} window={WAKE_WINDOW:.6g} {bit_levels('code', WAKE_CODE)}"
    transistor_target, model_target = level[WAKE_CODE, WAKE_GAIN]
    run_deck(workdir, "wake", [header, netlist, ROOT / "cells" / "dac8.spice"], extra,
             label="wake_transistors")
    data = load_columns(workdir / "wake_transistors.txt", 2)
    transistors = wake_time(data[:, 0], data[:, 1], RELEASE, RELEASE + WAKE_WINDOW, transistor_target)
    run_deck(workdir, "wake_model", [header], f"{card}\n{extra}\n.control\npre_osdi {OSDI}\n.endc")
    data = load_columns(workdir / "wake_model.txt", 2)
    model = wake_time(data[:, 0], data[:, 1], RELEASE, RELEASE + WAKE_WINDOW, model_target)
    asleep = level_at(data[:, 0], data[:, 1], RELEASE)
    return transistors, model, asleep


def read_transfer(path):
    """Outputs at codes 16 to 239, {gain: array}, from the rows of code and the outputs in gain
    1 and gain 2 that wrdata writes, the code column repeated before each output."""
    data = load_columns(path, 4)
    wanted = np.arange(linearity.FIRST_CODE, linearity.LAST_CODE + 1)
    if data.shape[0] != len(wanted) or np.any(np.abs(data[:, 0] - wanted) > 1e-6) \
            or np.any(data[:, 0] != data[:, 2]):
        raise SimulationError(f"{path.name} does not hold codes {wanted[0]} to {wanted[-1]} once each")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name} holds non-finite values")
    return {1: data[:, 1], 2: data[:, 3]}


def static_transfer(workdir, header, card, label="static_model"):
    """The model's output at codes 16 to 239 in both gains, from an operating point a code."""
    (workdir / f"{label}.txt").unlink(missing_ok=True)
    run_deck(workdir, "static_model", [header], f"{card}\n.control\npre_osdi {OSDI}\n.endc",
             label=label)
    return read_transfer(workdir / f"{label}.txt")


def phase_margin(workdir, header, card):
    """Phase margins of the model's loop, broken between fb and inn, at LOOP_CODES in both gains."""
    log = run_deck(workdir, "loop_model", [header], f"{card}\n.control\npre_osdi {OSDI}\n.endc")
    names = [f"pm{code}_{gain}" for gain in (1, 2) for code in LOOP_CODES]
    return read_figures(log, names)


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
        level = targets(workdir, header, netlist, card)
        events = [(name, first, second, gain,
                   step(workdir, header, netlist, card, first, second, gain, hold, level))
                  for name, first, second, gain, hold in EVENTS]
        woken = wake(workdir, header, netlist, card, level)
        wake_pct = wake_error(woken[1], woken[0], WAKE_WINDOW)
        margins = phase_margin(workdir, header, card)
        figures = {gain: linearity.linearity(outputs)
                   for gain, outputs in static_transfer(workdir, header, card).items()}
    except (SimulationError, ValueError, linearity.BadSweep, subprocess.TimeoutExpired) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    print("* " + card)
    print(f"* conductance at v1 besides the pair: open-loop fit {params['gv1'] * 1e6:.3f} uS, "
          f"mirror copy {params['clmm'] * 0.5 * params['itail'] * 1e6:.3f} uS; pair device's drain "
          f"{2 * params['gds'] * 1e6:.3f} uS at code 128, {2 * params['gds_low'] * 1e6:.3f} uS at code 16")
    print(f"* gate charge fit misfit {100 * params['charge_misfit']:.2f} % of its span, ladder bit "
          f"responses {100 * params['ladder_misfit']:.2f} % rms")
    for name, first, second, gain, (transistors, model) in events:
        errors = []
        for edge, slow, fast in zip(("rise", "fall"), transistors, model):
            if slow <= 0:
                print(f"model: the transistors never leave the band on the {edge} edge of "
                      f"{first} to {second} in gain {gain}", file=sys.stderr)
                return 1
            errors.append(100 * abs(fast - slow) / slow)
            print(f"* {first} to {second} in gain {gain}, {edge}: transistors {slow * 1e6:.4f} us, "
                  f"model {fast * 1e6:.4f} us, {errors[-1]:.1f} %")
        if name == EVENTS[0][0]:
            for fast in model:
                print(f"settle_us = {fast * 1e6:.6g}")
        print(f"{name} = {max(errors):.6g}")
    print(f"* core start after pd falls: delay {params['tdelay'] * 1e9:.2f} ns, time constant "
          f"{params['tbias'] * 1e9:.2f} ns; out clamp {params['rclamp']:.1f} ohm; cz held at "
          f"{params['vcz_off'] * 1e3:.0f} mV; out with the "
          f"second stage off {params['c2x'] * 1e12:.3f} pF of the fit's {params['c2'] * 1e12:.3f} pF")
    print(f"* capacitance on v1 against its level: depth {params['c1_depth']:.3f}, knee "
          f"{params['c1_knee'] * 1e3:.0f} mV, width {params['c1_width'] * 1e3:.1f} mV, misfit "
          f"{100 * params['gate_misfit']:.2f} % rms")
    print(f"* wake-up at {WAKE_CODE} in gain {WAKE_GAIN} from pd falling: transistors "
          f"{woken[0] * 1e6:.4f} us, model {woken[1] * 1e6:.4f} us, {wake_pct:.1f} %")
    print(f"wake_transistors_us = {woken[0] * 1e6:.6g}")
    print(f"wake_model_us = {woken[1] * 1e6:.6g}")
    print(f"wake_error_pct = {wake_pct:.6g}")
    print(f"pd_out_mv = {abs(woken[2]) * 1e3:.6g}")
    for name, value in margins.items():
        print(f"* model phase margin at code {name[2:].replace('_', ' in gain ')}: {value:.2f} deg")
    print(f"pm_deg = {min(margins.values()):.6g}")
    for gain, found in figures.items():
        print(f"* model static transfer in gain {gain}: DNL {found['dnl_lsb']:.3f} LSB at code "
              f"{found['dnl_code']}, INL {found['inl_lsb']:.3f} LSB at code {found['inl_code']}")
    print(f"dnl_lsb = {max(found['dnl_lsb'] for found in figures.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
