#!/usr/bin/env python3
import argparse
import csv
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import linearity  # noqa: E402

OSDI = ROOT / "build" / "model" / "dac8.osdi"
GAINS = (1, 2)
CODES = 256
MAX_JOBS = 4
TIMEOUT = 600
SUMMARY = "summary.csv"
COLUMNS = ["corner", "gain", "vdd", "vref", "temp", "lsb_mv", "dnl_lsb", "dnl_code", "inl_lsb",
           "inl_code", "monotonic", "parameters"]


class SweepError(RuntimeError):
    pass


def read_header(path):
    """vdd, vref and temperature of a corner, each set exactly once in its header.spice."""
    if not path.is_file():
        raise SweepError(f"{path} is missing")
    text = path.read_text()
    patterns = dict(vdd=r"^\s*\.param\s+vdd\s*=\s*(\S+)\s*$",
                    vref=r"^\s*\.param\s+vref\s*=\s*(\S+)\s*$",
                    temp=r"^\s*\.temp\s+(\S+)\s*$")
    values = {}
    for name, pattern in patterns.items():
        found = re.findall(pattern, text, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise SweepError(f"{path}: {name} is set {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise SweepError(f"{path}: {name} = {found[0]} is not a number")
        if not np.isfinite(values[name]):
            raise SweepError(f"{path}: {name} = {found[0]} is not finite")
    if not values["vdd"] > 0 or not values["vref"] > 0:
        raise SweepError(f"{path}: vdd and vref must be positive")
    return values


def read_card(path):
    if not path.is_file():
        raise SweepError(f"{path} is missing")
    cards = [line for line in path.read_text().splitlines()
             if line.lower().split()[:3] == [".model", "dac8model", "dac8"]]
    if len(cards) != 1:
        raise SweepError(f"{path} holds {len(cards)} dac8model cards, not one")
    return cards[0]


def deck(corner, gain, header, card):
    vdd = header["vdd"]

    # code j is applied from (j - 0.5) tcode and sampled at j tcode. a dc sweep found false
    # solutions of the model at some codes, while a transient starts each code from the last
    bits = [f"vb{k} b{k} 0 pulse(0 {vdd:.6g} {{{2 ** k - 0.5} * tcode}} {{edge}} {{edge}} "
            f"{{{2 ** k} * tcode - edge}} {{{2 ** (k + 1)} * tcode}})" for k in range(8)]
    return "\n".join([
        f"dac8 model, all {CODES} codes in gain {gain} at {corner}",
        f".param vdd={vdd:.6g} vref={header['vref']:.6g}",
        f".temp {header['temp']:.6g}",
        card,
        "",
        ".param tcode = 10u",
        ".param edge = 10n",
        "vvdd vdd 0 {vdd}",
        "vvref vref 0 {vref}",
        f"vrange range 0 {'{vdd}' if gain == 2 else 0}",
        *bits,
        "",
        "nmodel out fb fb vref range b0 b1 b2 b3 b4 b5 b6 b7 0 vdd 0 dac8model",
        "cload out 0 2p",
        "",
        ".options reltol=1e-6 method=gear rshunt=1e12",
        f".tran {{tcode}} {{{CODES} * tcode}} 0 {{tcode / 10}}",
        "",
        ".control",
        f"pre_osdi {OSDI}",
        "save v(out)",
        "run",
        "linearize v(out)",
        "set sample_plot = $curplot",
        "setplot new",
        f"let code = vector({CODES})",
        f"let output = vector({CODES})",
        "let index = 0",
        f"while index < {CODES}",
        "  let output[index] = {$sample_plot}.v(out)[index]",
        "  let index = index + 1",
        "end",
        "setscale code",
        "wrdata sweep.txt output",
        ".endc",
        "",
        ".end",
        "",
    ])


def read_result(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise SweepError(f"{path} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SweepError(f"{path}: {error}")
    if data.shape != (CODES, 2):
        raise SweepError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, "
                         f"not {CODES} of 2")
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path} holds non-finite values")
    if not np.allclose(data[:, 0], np.arange(CODES), rtol=0, atol=1e-6):
        raise SweepError(f"{path}: the codes do not run from 0 to {CODES - 1} in steps of 1")
    return data[:, 1]


def write_sweep(path, outputs):
    path.write_text("".join(f"{code} {value:.10e}\n" for code, value in enumerate(outputs)))


def simulate(run, corner, gain, header, card):
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    (run / ".spiceinit").write_text("set num_threads=1\n")
    (run / "sweep.sp").write_text(deck(corner, gain, header, card))
    try:
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=run, capture_output=True,
                                text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SweepError(f"ngspice ran past {TIMEOUT} s")
    except OSError as error:
        raise SweepError(f"ngspice did not start: {error}")
    log = result.stdout + result.stderr
    (run / "sweep.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise SweepError(f"ngspice failed, see {run / 'sweep.log'}")

    # ngspice drops a model parameter that it does not know with no more than a warning, and the
    # model then runs on that parameter's default
    if re.search(r"^\s*warning|unrecognized parameter", log, re.IGNORECASE | re.MULTILINE):
        raise SweepError(f"ngspice warned, see {run / 'sweep.log'}")
    return read_result(run / "sweep.txt")


def shown(path):
    path = path.resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv):
    parser = argparse.ArgumentParser(description="the dac8 model over all codes, "
                                                 "at each corner of a model run")
    parser.add_argument("run", type=Path, help="folder of the model bench's corner folders")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "model_sweep")
    parser.add_argument("-j", "--jobs", type=int, default=MAX_JOBS)
    args = parser.parse_args(argv[1:])
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be from 1 to {MAX_JOBS}")

    if not OSDI.is_file():
        print(f"model_sweep: {OSDI} is not built", file=sys.stderr)
        return 2
    if not args.run.is_dir():
        print(f"model_sweep: {args.run} is not a folder", file=sys.stderr)
        return 2
    corners = sorted(path for path in args.run.iterdir() if path.is_dir())
    if not corners:
        print(f"model_sweep: {args.run} holds no corner folders", file=sys.stderr)
        return 2

    # stale results of an earlier run must not pass for this one's
    args.out.mkdir(parents=True, exist_ok=True)
    for stale in [*args.out.glob("*_gain_*.txt"), args.out / SUMMARY]:
        stale.unlink(missing_ok=True)

    jobs, failures = [], []
    for folder in corners:
        try:
            header = read_header(folder / "header.spice")
            card = read_card(folder / "parameters.spice")
        except SweepError as error:
            failures.append(str(error))
            continue
        for gain in GAINS:
            jobs.append((folder, gain, header, card))

    def work(job):
        folder, gain, header, card = job
        name = f"{folder.name}_gain_{gain}"
        return simulate(args.out / "runs" / name, folder.name, gain, header, card)

    rows = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [(job, pool.submit(work, job)) for job in jobs]
        for (folder, gain, header, _), future in futures:
            name = f"{folder.name}_gain_{gain}"
            try:
                outputs = future.result()
                figures = linearity.linearity(outputs[linearity.FIRST_CODE:linearity.LAST_CODE + 1])
            except (SweepError, linearity.BadSweep) as error:
                failures.append(f"{name}: {error}")
                continue
            write_sweep(args.out / f"{name}.txt", outputs)
            rows.append([folder.name, gain, header["vdd"], header["vref"], header["temp"],
                         f"{figures['lsb_mv']:.6f}", f"{figures['dnl_lsb']:.5f}", figures["dnl_code"],
                         f"{figures['inl_lsb']:.5f}", figures["inl_code"], figures["monotonic"],
                         shown(folder / "parameters.spice")])
            print(f"{name}: lsb {figures['lsb_mv']:.4f} mV, dnl {figures['dnl_lsb']:.4f} LSB "
                  f"at code {figures['dnl_code']}, inl {figures['inl_lsb']:.4f} LSB "
                  f"at code {figures['inl_code']}")

    if failures:
        for failure in failures:
            print(f"model_sweep: {failure}", file=sys.stderr)
        return 1

    with open(args.out / SUMMARY, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
