#!/usr/bin/env python3
import argparse
import csv
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import linearity  # noqa: E402
import model  # noqa: E402
import model_sweep  # noqa: E402

TYPICAL = "tt"
SLOW = "ss_cold"
# the specification's step in the model bench: codes 16 to 239 in gain 2
STEP = "step_16_239_2"
STEP_HOLD = dict((event[0], event[4]) for event in model.EVENTS)["settle_error_pct"]
STEP_SHOWN = 1e-6
GAINS = (1, 2)
LOOP_CODES = (16, 128, 239)
PLOTTED_CODE = 128
PSRR_CORNERS = (TYPICAL, "ff_hot")
CORE_CELLS = ("ladder_switch", "r2r_ladder", "gain_network", "buffer_ota", "bias_core")
WIDTH_INCHES, DPI = 5.6, 100
CAPTION_WIDTH = 110


class PlotError(RuntimeError):
    pass


# reading

def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def need(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise PlotError(f"{path} is missing or empty")
    return path


def columns(path, count):
    try:
        data = np.loadtxt(need(path), ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}")
    if data.shape[1] != count or data.shape[0] < 2:
        raise PlotError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, "
                        f"not {count} columns")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path} holds non-finite values")
    return data


def read_waveforms(path, count):
    """The scale and count vectors of a wrdata file, which repeats the scale before each vector."""
    data = columns(path, 2 * count)
    scale = data[:, 0]
    for k in range(1, count):
        if not np.array_equal(data[:, 2 * k], scale):
            raise PlotError(f"{path}: the scale of vector {k + 1} differs from the first")
    if not (np.all(np.diff(scale) >= 0) and scale[-1] > scale[0]):
        raise PlotError(f"{path}: the scale does not rise")
    return scale, [data[:, 2 * k + 1] for k in range(count)]


def read_loop(path):
    freq, vectors = read_waveforms(path, 2 * len(LOOP_CODES))
    return {code: (freq, vectors[2 * k], vectors[2 * k + 1]) for k, code in enumerate(LOOP_CODES)}


def core_netlist(folder):
    """How the analog blocks were simulated in a run folder, from its cells.spice."""
    text = need(folder / "cells.spice").read_text()
    kinds = {}
    for cell in CORE_CELLS:
        if not re.search(rf"^\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE):
            raise PlotError(f"{folder / 'cells.spice'} holds no {cell}")
        extracted = re.search(rf"^\* {cell}, extracted by ", text, re.MULTILINE)
        kinds[cell] = "extracted" if extracted else "schematic"
    if len(set(kinds.values())) == 1:
        return f"{kinds[CORE_CELLS[0]]} analog blocks"
    return ", ".join(f"{kind} {cell}" for cell, kind in kinds.items())


def netlist_of(folders):
    labels = {core_netlist(folder) for folder in folders}
    if len(labels) != 1:
        raise PlotError(f"the runs differ in their netlists: {', '.join(sorted(labels))}")
    return labels.pop()


# figures

def linearity_curves(outputs):
    """DNL from code 17 and endpoint INL from code 16, in LSB, on linearity.py's own figures."""
    outputs = np.asarray(outputs, dtype=float)
    codes = np.arange(linearity.FIRST_CODE, linearity.LAST_CODE + 1)
    if outputs.shape != codes.shape or not np.all(np.isfinite(outputs)):
        raise PlotError(f"expected {len(codes)} finite outputs, one for each code from "
                        f"{linearity.FIRST_CODE} to {linearity.LAST_CODE}")
    try:
        figures = linearity.linearity(outputs)
    except linearity.BadSweep as error:
        raise PlotError(str(error))
    lsb = figures["lsb_mv"] * 1e-3
    dnl = np.diff(outputs) / lsb - 1
    inl = (outputs - outputs[0]) / lsb - np.arange(len(outputs))
    if not (np.isclose(np.max(np.abs(dnl)), figures["dnl_lsb"], rtol=1e-9, atol=1e-12)
            and np.isclose(np.max(np.abs(inl)), figures["inl_lsb"], rtol=1e-9, atol=1e-12)):
        raise PlotError("the curves do not give linearity.py's worst DNL and INL")
    return codes, dnl, inl, figures


def worst_corner(inl):
    """Corner whose worst INL over both gains is the largest; inl maps (corner, gain) to LSB."""
    if not inl:
        raise PlotError("no linearity runs")
    worst = {}
    for (corner, _), value in inl.items():
        if not np.isfinite(value):
            raise PlotError(f"INL at {corner} is not finite")
        worst[corner] = max(worst.get(corner, -np.inf), value)
    return max(worst, key=worst.get)


def crossover(freq, gain_db, phase_deg):
    """Frequency of the first fall of the loop gain through 0 dB and the phase margin there,
    both interpolated on a log frequency axis."""
    freq, gain_db, phase_deg = (np.asarray(x, dtype=float) for x in (freq, gain_db, phase_deg))
    if not (freq.shape == gain_db.shape == phase_deg.shape) or freq.ndim != 1:
        raise PlotError("loop data differ in length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain_db))
            and np.all(np.isfinite(phase_deg))):
        raise PlotError("loop data hold non-finite values")
    if len(freq) < 2 or not np.all(freq > 0) or not np.all(np.diff(freq) > 0):
        raise PlotError("loop frequencies must be positive and rising")
    falls = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if len(falls) == 0:
        raise PlotError("the loop gain never falls through 0 dB")
    k = falls[0]
    share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    log_fc = np.log10(freq[k]) + share * (np.log10(freq[k + 1]) - np.log10(freq[k]))
    phase = phase_deg[k] + share * (phase_deg[k + 1] - phase_deg[k])
    return float(10 ** log_fc), float(180 + phase)


# inputs of each plot

def corner_folders(folder, pattern):
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing")
    found = {}
    for path in folder.iterdir():
        match = re.fullmatch(pattern, path.name)
        if path.is_dir() and match:
            found[match.groups() if len(match.groups()) > 1 else match.group(1)] = path
    return found


def linearity_runs(folder):
    runs = corner_folders(folder, r"(.+)_gain_([12])")
    runs = {(corner, int(gain)): path for (corner, gain), path in runs.items()}
    corners = {corner for corner, _ in runs}
    for corner in corners | {TYPICAL}:
        for gain in GAINS:
            if (corner, gain) not in runs:
                raise PlotError(f"{folder} has no run at {corner} in gain {gain}")
    return runs


def sweep_source(sweep, corner):
    summary = need(sweep / model_sweep.SUMMARY)
    with open(summary, newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row.get("corner") == corner]
    sources = {row.get("parameters") for row in rows}
    if len(rows) != len(GAINS) or len(sources) != 1 or None in sources:
        raise PlotError(f"{summary} does not give one parameter file for {corner} in both gains")
    return Path(sources.pop()).parent


# plots

def figure(height, rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    fig, axes = plt.subplots(rows, 1, figsize=(WIDTH_INCHES, height), dpi=DPI, sharex=True,
                             squeeze=False, layout="constrained")
    return fig, axes[:, 0]


def save(fig, path, caption):
    fig.get_layout_engine().set(h_pad=0.06)
    fig.supxlabel(textwrap.fill(caption, CAPTION_WIDTH), fontsize=6.5, color="0.3")
    fig.savefig(path, dpi=DPI)
    import matplotlib.pyplot as plt
    plt.close(fig)


def load_transfer(sweep):
    outputs = {gain: model_sweep.read_result(sweep / f"{TYPICAL}_gain_{gain}.txt") for gain in GAINS}
    caption = (f"Verilog-A model, all codes stepped 10 us apart; parameters from "
               f"{shown(sweep_source(sweep, TYPICAL))}, sweep in {shown(sweep)}")
    return outputs, caption


def draw_transfer(outputs, caption, path):
    fig, (axis,) = figure(3.4)
    for gain in GAINS:
        axis.plot(np.arange(model_sweep.CODES), outputs[gain], label=f"gain {gain}")
    axis.set_title(f"Transfer curve at {TYPICAL}")
    axis.set_xlabel("code")
    axis.set_ylabel("output (V)")
    axis.set_xlim(0, model_sweep.CODES - 1)
    axis.grid(alpha=0.3)
    axis.legend(loc="upper left")
    save(fig, path, caption)


def load_linearity(folder):
    runs = linearity_runs(folder)
    curves = {}
    for key, path in runs.items():
        try:
            outputs = linearity.read_sweep(path / linearity.DATA_NAME)
        except linearity.BadSweep as error:
            raise PlotError(str(error))
        curves[key] = linearity_curves(outputs)
    worst = worst_corner({key: curve[3]["inl_lsb"] for key, curve in curves.items()})
    corners = [TYPICAL] if worst == TYPICAL else [TYPICAL, worst]
    shown_curves = {(corner, gain): curves[(corner, gain)] for corner in corners for gain in GAINS}
    caption = (f"Transistors, {netlist_of([runs[key] for key in shown_curves])}; "
               f"linearity runs in {shown(folder)}")
    return shown_curves, worst, caption


def draw_linearity(curves, worst, caption, path):
    fig, (top, bottom) = figure(4.4, rows=2)
    for (corner, gain), (codes, dnl, inl, figures) in curves.items():
        label = f"{corner}, gain {gain}"
        top.plot(codes[1:], dnl, lw=0.8, label=f"{label}, {figures['dnl_lsb']:.3f} LSB")
        bottom.plot(codes, inl, lw=0.8, label=f"{label}, {figures['inl_lsb']:.3f} LSB")
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    bottom.set_xlim(linearity.FIRST_CODE, linearity.LAST_CODE)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
        axis.legend(loc="best", ncol=2)
    worst_words = "also the worst INL" if worst == TYPICAL else f"and {worst}, the worst INL"
    top.set_title(f"DNL and endpoint INL at {TYPICAL} {worst_words}")
    save(fig, path, caption)


def corner_runs(folder, corners):
    runs = corner_folders(folder, r"(.+)")
    for corner in corners:
        if corner not in runs:
            raise PlotError(f"{folder} has no run at {corner}")
    return [runs[corner] for corner in corners]


def load_step(folder):
    runs = corner_runs(folder, (TYPICAL, SLOW))
    steps = {}
    for corner, run in zip((TYPICAL, SLOW), runs):
        for name in ("transistors", "model"):
            time, (value,) = read_waveforms(run / f"{STEP}_{name}.txt", 1)
            steps[(corner, name)] = (time, value)
    caption = (f"Transistors ({netlist_of(runs)}) and Verilog-A model; "
               f"model bench runs in {shown(folder)}")
    return steps, caption


def draw_step(steps, caption, path):
    # both edges from the moment the code changes, over the first microsecond
    fig, axes = figure(4.2, rows=2)
    for axis, corner in zip(axes, (TYPICAL, SLOW)):
        for name, style in (("transistors", "-"), ("model", "--")):
            time, value = steps[(corner, name)]
            for (start, _), color in zip(model.edges(STEP_HOLD), ("C0", "C1")):
                window = (time >= start) & (time <= start + STEP_SHOWN)
                axis.plot((time[window] - start) * 1e6, value[window], style, color=color, lw=0.9,
                          label=f"{name}, {'rise' if color == 'C0' else 'fall'}")
        axis.set_ylabel(f"output at {corner} (V)")
        axis.grid(alpha=0.3)
        axis.legend(loc="center right")
    axes[0].set_title("Gain 2 step from code 16 to 239 and back, 2 pF load")
    axes[-1].set_xlabel("time after the code changes (us)")
    save(fig, path, caption)


def load_loop(folder):
    runs = corner_folders(folder, r"(.+)_gain_([12])")
    loops, used = {}, []
    for corner in (TYPICAL, SLOW):
        for gain in GAINS:
            if (corner, str(gain)) not in runs:
                raise PlotError(f"{folder} has no run at {corner} in gain {gain}")
            used.append(runs[(corner, str(gain))])
            freq, gain_db, phase = read_loop(used[-1] / "loop.txt")[PLOTTED_CODE]
            loops[(corner, gain)] = (freq, gain_db, phase, *crossover(freq, gain_db, phase))
    return loops, f"Transistors, {netlist_of(used)}; loop runs in {shown(folder)}"


def draw_loop(loops, caption, path):
    fig, (top, bottom) = figure(4.4, rows=2)
    for (corner, gain), (freq, gain_db, phase, fc, margin) in loops.items():
        style = "-" if corner == TYPICAL else "--"
        label = f"{corner}, gain {gain}: {fc / 1e6:.2f} MHz, {margin:.1f} deg"
        line, = top.semilogx(freq, gain_db, style, lw=0.9, label=label)
        bottom.semilogx(freq, phase, style, lw=0.9, color=line.get_color())
    top.axhline(0, color="0.5", lw=0.5)
    bottom.axhline(-180, color="0.5", lw=0.5)
    top.set_ylabel("loop gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_xlim(freq[0], freq[-1])
    top.set_title(f"Loop gain at code {PLOTTED_CODE}, with crossover and phase margin")
    for axis in (top, bottom):
        axis.grid(alpha=0.3, which="both")
    top.legend(loc="lower left")
    save(fig, path, caption)


def load_startup(folder):
    runs = corner_runs(folder, (TYPICAL, SLOW))
    waveforms = {corner: read_waveforms(run / "startup.txt", 3) for corner, run in zip((TYPICAL, SLOW), runs)}
    return waveforms, f"Transistors, {netlist_of(runs)}; start-up runs in {shown(folder)}"


def draw_startup(waveforms, caption, path):
    fig, (top, bottom) = figure(4.2, rows=2)
    for corner, (time, (output, supply, core)) in waveforms.items():
        line, = top.plot(time * 1e6, output, lw=0.9, label=f"output, {corner}")
        top.plot(time * 1e6, supply, ":", lw=0.9, color=line.get_color(), label=f"supply, {corner}")
        bottom.plot(time * 1e6, core * 1e6, lw=0.9, color=line.get_color(), label=corner)
    top.set_ylabel("voltage (V)")
    bottom.set_ylabel("core current (uA)")
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(time[0] * 1e6, time[-1] * 1e6)
    top.set_title("Start-up on a 10 us supply ramp, code 128, gain 2")
    for axis, place in ((top, "upper left"), (bottom, "center right")):
        axis.grid(alpha=0.3)
        axis.legend(loc=place)
    save(fig, path, caption)


def load_psrr(folder):
    runs = corner_folders(folder, r"(.+)_gain_([12])")
    curves, used = {}, []
    for corner in PSRR_CORNERS:
        for gain in GAINS:
            if (corner, str(gain)) not in runs:
                raise PlotError(f"{folder} has no run at {corner} in gain {gain}")
            used.append(runs[(corner, str(gain))])
            freq, (rejection,) = read_waveforms(used[-1] / "psrr.txt", 1)
            curves[(corner, gain)] = (freq, rejection)
    return curves, f"Transistors, {netlist_of(used)}; psrr runs in {shown(folder)}"


def draw_psrr(curves, caption, path):
    fig, (axis,) = figure(2.8)
    for (corner, gain), (freq, rejection) in curves.items():
        style = "-" if corner == TYPICAL else "--"
        axis.semilogx(freq, rejection, style, lw=0.9, label=f"{corner}, gain {gain}")
    axis.set_ylabel("PSRR (dB)")
    axis.set_xlabel("frequency (Hz)")
    axis.set_xlim(freq[0], freq[-1])
    axis.set_title("Supply rejection from vdd to out, code 239")
    axis.grid(alpha=0.3, which="both")
    axis.legend(loc="upper right")
    save(fig, path, caption)


def main(argv):
    parser = argparse.ArgumentParser(description="datasheet plots of a sign-off run and the model sweep")
    parser.add_argument("run", type=Path, nargs="?", default=ROOT / "build" / "signoff" / "dac8")
    parser.add_argument("--sweep", type=Path, default=ROOT / "build" / "model_sweep")
    parser.add_argument("--bench", action="append", default=[], metavar="NAME=FOLDER",
                        help="take one bench's corner folders from elsewhere than RUN/spec/NAME")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args(argv[1:])

    benches = {name: args.run / "spec" / name for name in ("linearity", "loop", "startup", "model", "psrr")}
    for entry in args.bench:
        name, _, folder = entry.partition("=")
        if name not in benches or not folder:
            parser.error(f"--bench {entry}: give one of {', '.join(benches)} and a folder")
        benches[name] = Path(folder)

    # every input is read before the first picture is drawn, so a failed run leaves no mix of
    # old and new plots
    try:
        plots = [
            ("transfer_curve.png", draw_transfer, load_transfer(args.sweep)),
            ("dnl_inl.png", draw_linearity, load_linearity(benches["linearity"])),
            ("step.png", draw_step, load_step(benches["model"])),
            ("loop.png", draw_loop, load_loop(benches["loop"])),
            ("startup.png", draw_startup, load_startup(benches["startup"])),
            ("psrr.png", draw_psrr, load_psrr(benches["psrr"])),
        ]
    except (PlotError, model_sweep.SweepError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    for name, draw, data in plots:
        draw(*data, args.out / name)
        print(f"datasheet_plots: wrote {shown(args.out / name)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
