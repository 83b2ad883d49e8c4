import math
import os
import random
import re
import subprocess
import sys
import time
from bisect import bisect_right
from pathlib import Path

import numpy

import top

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "dac8_ctrl.sv"
MODEL = ROOT / "build" / "model" / "dac8.osdi"

SEED = 17
RANDOM_STEPS = 150

# times in picoseconds, with data changing at the start of a period and the clock rising 5 ns later
PERIOD = 20_000
RISE = 5_000
FALL = 15_000
TAIL = 50_000

# the register's outputs are checked bit for bit, so the output check only has to catch a wrong
# bit order, range or reference. each output is judged against the model's own static output at
# its code and range, taken from an operating point per code in a run of its own, because the
# model's static error against the ideal line (up to 0.6 lsb at code 16 in gain 1) would hide a
# slip of one lsb. a settled output lies within 1e-6 lsb of its operating point, and 0.25 lsb
# still fails every code that a swapped bit moves. the output is judged 4 us after the last
# change, ten times the settling of a full step into 2 pF, and only over codes 16 to 239, where
# the specification holds the converter to its DNL and INL. codes outside are loaded and
# checked in the register alone.
SETTLE = 4_000_000
TOLERANCE_LSB = 0.25
FIRST, LAST = 16, 239

# static run, one row per code and range, with the cosim deck's own supply and reference lines
CODES = 256
RANGES = (0, 1)
SUPPLIES = ("vdd", "vrefsrc", "rref")

# the deck's d_cosim delay, and how far ahead of the next input event the register is checked
DELAY = 1_000
GUARD = 500

TIMEOUT = 300

# d_cosim only warns when icarus cannot start or runs ahead of the analog time, and ngspice
# still exits with 0
STARTED = "dac8_cosim: started"
PROBLEMS = re.compile(r"error|fatal|warning|unable to open|cannot open|mismatched|time reversal|"
                      r"behind vtime|in the past", re.IGNORECASE)

INPUTS = ("clk", "rst_n", "load", "range", "code")
Q_BITS = [f"q{bit}" for bit in range(7, -1, -1)]
WAVEFORM_NAMES = ("time", "v(out)", "v(vref)")
VCD_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class BenchError(Exception):
    pass


class Sequence:
    """Input levels of the register at whole picoseconds, with the instants for output checks."""

    def __init__(self):
        self.now = 0
        self.levels = {"clk": 0, "rst_n": 0, "load": 0, "range": 0, "code": 0}
        self.events = [(0, dict(self.levels))]
        self.settled = []

    def set(self, at, **levels):
        last = self.events[-1][0]
        if at < last:
            raise BenchError(f"{at} ps is before the last event at {last} ps")
        self.levels.update(levels)
        if at == last:
            self.events[-1] = (at, dict(self.levels))
        else:
            self.events.append((at, dict(self.levels)))

    def cycle(self, changes=(), **levels):
        """One clock period. `levels` change at its start, `changes` are (offset, levels) inside it."""
        start = self.now
        plan = [(0, levels), (RISE, {"clk": 1}), (FALL, {"clk": 0})] + list(changes)
        for offset, update in sorted(plan, key=lambda item: item[0]):
            if not 0 <= offset < PERIOD:
                raise BenchError(f"offset {offset} ps is outside the period")
            self.set(start + offset, **update)
        self.now = start + PERIOD

    def settle(self, clocked=False):
        """Hold the inputs for the settling time, clocked or not, and check the output at its end."""
        if clocked:
            for _ in range(SETTLE // PERIOD):
                self.cycle()
        else:
            self.now += SETTLE
        self.settled.append(self.now)


def build(seed=SEED):
    draw = random.Random(seed)
    run = Sequence()

    def code():
        return draw.randrange(256)

    def bit():
        return draw.randrange(2)

    # load during reset
    run.cycle(load=1, code=0xA5, range=1)
    for _ in range(3):
        run.cycle(code=code(), range=bit())
    run.settle()

    # released 2 ns ahead of an edge with load high, so that the edge loads
    run.cycle([(RISE - 2_000, {"rst_n": 1})], code=0x3C, range=1)
    run.cycle(load=0, code=0xC3, range=0)
    run.settle()

    # asserted between edges with the clock running and load high, then released 2 ns after
    # an edge, which must not load
    run.cycle([(RISE + 4_000, {"rst_n": 0})], load=1, code=0x5A, range=1)
    for _ in range(3):
        run.cycle(code=code(), range=bit())
    run.cycle([(RISE + 2_000, {"rst_n": 1})], code=0x81, range=0)
    run.cycle(code=0xE7, range=1)
    run.cycle(load=0, code=0x18, range=0)
    run.settle()

    # ends of the code range and single bits, loaded back to back
    for value in [0x00, 0xFF, 0x01, 0xFE, 0x0F, 0xF0, 0x02, 0x04, 0x08, 0x10, 0x20, 0x40, 0x80]:
        run.cycle(load=1, code=value, range=bit())
        run.cycle(load=0, code=code(), range=bit())

    # ends of the judged range, each bit on top of code 16 and the major carry, in both ranges
    directed = [16, 239, 17, 18, 20, 24, 48, 80, 144, 127, 128, 85, 170]
    for range_bit in (0, 1):
        for value in directed:
            run.cycle(load=1, code=value, range=range_bit)
            run.cycle(load=0, code=code(), range=1 - range_bit)
            run.settle()

    # free-running clock with load held high
    run.cycle(load=1, code=code(), range=bit())
    for _ in range(200):
        run.cycle(code=code(), range=bit())
    run.cycle(code=0x96, range=1)
    run.settle(clocked=True)

    # clock running with load low
    run.cycle(load=0, code=code(), range=bit())
    for _ in range(20):
        run.cycle(code=code(), range=bit())

    # seeded mix of loads, idle edges, reset pulses and settled checks
    between = [offset for offset in range(1_000, PERIOD, 1_000) if offset != RISE]
    near = [RISE - 2_000, RISE - 1_000, RISE + 1_000, RISE + 2_000]
    for _ in range(RANDOM_STEPS):
        pick = draw.random()
        if pick < 0.5:
            run.cycle(load=1, code=code(), range=bit())
        elif pick < 0.75:
            run.cycle(load=0, code=code(), range=bit())
        elif pick < 0.9:
            assert_at = draw.choice(between)
            release_at = draw.choice(near + between)
            cycles = draw.randrange(4)
            if cycles == 0 and release_at > assert_at:
                run.cycle([(assert_at, {"rst_n": 0}), (release_at, {"rst_n": 1})],
                          load=bit(), code=code(), range=bit())
                continue
            run.cycle([(assert_at, {"rst_n": 0})], load=bit(), code=code(), range=bit())
            for _ in range(cycles - 1):
                run.cycle(load=bit(), code=code(), range=bit())
            run.cycle([(release_at, {"rst_n": 1})], load=bit(), code=code(), range=bit())
        else:
            run.settle()
    run.cycle(load=1, code=code(), range=1)
    run.cycle(load=0)
    run.settle()
    return run


def register(events):
    """Reference of the register: (time, q, range_q) after every input event, None while unknown.

    A rising clock edge must come alone, because its order against a data change at the same
    instant is up to the simulator.
    """
    q = range_q = None
    previous = None
    states = []
    for at, levels in events:
        rising = False
        if previous is not None:
            if at <= previous[0]:
                raise BenchError(f"events at {previous[0]} and {at} ps are out of order")
            before = previous[1]
            rising = before["clk"] == 0 and levels["clk"] == 1
            if rising and any(levels[name] != before[name] for name in INPUTS if name != "clk"):
                raise BenchError(f"{at} ps: another input changes with the rising clock edge")
        if levels["rst_n"] == 0:
            q, range_q = 0, 0
        elif rising and levels["load"] == 1:
            q, range_q = levels["code"], levels["range"]
        states.append((at, q, range_q))
        previous = (at, levels)
    return states


def stimulus_text(events):
    """d_source lines, in the deck's node order: clk rst_n load range code7 .. code0."""
    lines = []
    for at, levels in events:
        states = [levels["clk"], levels["rst_n"], levels["load"], levels["range"]]
        states += [(levels["code"] >> bit) & 1 for bit in range(7, -1, -1)]
        lines.append(f"{at}e-12 " + " ".join(f"{state}s" for state in states))
    return "\n".join(lines) + "\n"


def read_vcd(path):
    """One-bit value changes as {name: [(time in s, '0' | '1' | 'x' | 'z')]}."""
    path = Path(path)
    try:
        tokens = path.read_text().split()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot read: {error}") from None

    scale = None
    names = {}
    changes = {}
    index = 0

    def block(start):
        try:
            end = tokens.index("$end", start)
        except ValueError:
            raise BenchError(f"{path}: {tokens[start - 1]} has no $end") from None
        return tokens[start:end], end + 1

    while True:
        if index >= len(tokens):
            raise BenchError(f"{path}: no $enddefinitions")
        token = tokens[index]
        if token == "$enddefinitions":
            index = block(index + 1)[1]
            break
        if not token.startswith("$"):
            raise BenchError(f"{path}: unexpected {token!r} in the header")
        body, index = block(index + 1)
        if token == "$timescale":
            match = re.fullmatch(r"(1|10|100)\s*(s|ms|us|ns|ps|fs)", "".join(body))
            if not match:
                raise BenchError(f"{path}: cannot read $timescale {' '.join(body)}")
            scale = int(match.group(1)) * VCD_UNITS[match.group(2)]
        elif token == "$var":
            if len(body) < 4 or body[1] != "1":
                raise BenchError(f"{path}: only one-bit variables are read, got $var {' '.join(body)}")
            names[body[2]] = body[3]
            changes[body[3]] = []
    if scale is None:
        raise BenchError(f"{path}: no $timescale")
    if not names:
        raise BenchError(f"{path}: no variables")

    now = 0
    while index < len(tokens):
        token = tokens[index]
        index += 1
        if token in ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"):
            continue
        if token == "$comment":
            index = block(index)[1]
            continue
        if token.startswith("#"):
            try:
                moment = int(token[1:]) * scale
            except ValueError:
                raise BenchError(f"{path}: cannot read time {token!r}") from None
            if moment < now:
                raise BenchError(f"{path}: time goes back to {token}")
            now = moment
            continue
        value, key = token[:1].lower(), token[1:]
        if value not in "01xz" or key not in names:
            raise BenchError(f"{path}: cannot read value change {token!r}")
        changes[names[key]].append((now, value))
    return changes


def level(changes, name, at):
    """Value of a one-bit signal at `at` (s), 'x' before its first change."""
    if name not in changes:
        raise BenchError(f"no signal {name} in the waveform")
    trace = changes[name]
    index = bisect_right(trace, at, key=lambda change: change[0]) - 1
    return trace[index][1] if index >= 0 else "x"


def word(changes, names, at):
    """Unsigned value of bits listed most significant first, None if one is x or z."""
    value = 0
    for name in names:
        bit = level(changes, name, at)
        if bit not in "01":
            return None
        value = 2 * value + int(bit)
    return value


def check_register(states, changes, stop):
    """Compare q and range_q with the reference just ahead of every next input event.

    `states` and `stop` are in ps. An interval too short for the output delay is not checked.
    Returns (number of checks, failure lines).
    """
    checks = 0
    failures = []
    ends = [at for at, _, _ in states[1:]] + [stop]
    for (start, q, range_q), end in zip(states, ends):
        if end - start < DELAY + 2 * GUARD:
            continue
        at = end - GUARD
        for name, expected, got in (("q", q, word(changes, Q_BITS, at * 1e-12)),
                                    ("range_q", range_q, word(changes, ["range_q"], at * 1e-12))):
            if expected is None:
                continue
            checks += 1
            if got != expected:
                shown = "unknown" if got is None else str(got)
                failures.append(f"{at / 1e3:.1f} ns: {name} = {shown}, expected {expected}")
    return checks, failures


def settled_samples(states, instants, settle):
    """(instant, code, range) of the reference at each instant, whose outputs held for `settle`."""
    times = [at for at, _, _ in states]
    samples = []
    for instant in instants:
        index = bisect_right(times, instant) - 1
        if index < 0:
            raise BenchError(f"{instant} ps is before the first event")
        outputs = states[index][1:]
        if None in outputs:
            raise BenchError(f"{instant} ps: the reference register is unknown")
        first = index
        while first > 0 and states[first - 1][1:] == outputs:
            first -= 1
        if first > 0 and states[first][0] > instant - settle:
            raise BenchError(f"{instant} ps: the register changed at {states[first][0]} ps, within the settling time")
        samples.append((instant, *outputs))
    return samples


def within_range(samples):
    """The samples whose code lies in the judged range."""
    return [sample for sample in samples if FIRST <= sample[1] <= LAST]


def read_waveform(path):
    """Columns time, v(out) and v(vref), picked by the names that wrdata writes on the first line."""
    try:
        table = top.read(path, WAVEFORM_NAMES)
    except top.BenchError as error:
        raise BenchError(str(error)) from None
    if len(table) < 2:
        raise BenchError(f"{path}: fewer than two rows")
    if numpy.any(numpy.diff(table[:, 0]) < 0):
        raise BenchError(f"{path}: time is not in order")
    return table


def read_static(path):
    """{(code, range): v(out)} from the static run's rows of code, range and v(out).

    wrdata puts a scale column first, which is not read. Every code must come once in each range.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot read: {error}") from None

    static = {}
    for number, line in enumerate(lines, 1):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise BenchError(f"{path}:{number}: cannot read {line!r}") from None
        if len(values) != 4 or not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: expected 4 finite numbers, got {line!r}")
        _, code, range_bit, level = values
        key = (int(code), int(range_bit))
        if key != (code, range_bit) or not 0 <= code < CODES or range_bit not in RANGES:
            raise BenchError(f"{path}:{number}: no code {code:g} in range {range_bit:g}")
        if key in static:
            raise BenchError(f"{path}:{number}: code {key[0]} in range {key[1]} comes twice")
        static[key] = level

    missing = [(code, range_bit) for range_bit in RANGES for code in range(CODES)
               if (code, range_bit) not in static]
    if missing:
        raise BenchError(f"{path}: {len(missing)} of {CODES * len(RANGES)} rows missing, "
                         f"the first code {missing[0][0]} in range {missing[0][1]}")
    return static


def check_output(samples, table, static, tolerance=TOLERANCE_LSB):
    """Compare v(out) with the static output at each sample (instant in ps, code, range).

    `static` is {(code, range): v(out)}. The error is in LSB of the range, v(vref) / 256 at
    gain 1 with range 0 and twice that at gain 2 with range 1.
    Returns (number of checks, failure lines, largest error magnitude in LSB).
    """
    times, out, vref = table[:, 0], table[:, 1], table[:, 2]
    failures = []
    worst = 0.0
    for instant, code, range_bit in samples:
        at = instant * 1e-12
        if not times[0] <= at <= times[-1]:
            raise BenchError(f"{at * 1e6:.3f} us is outside the waveform")
        if (code, range_bit) not in static:
            raise BenchError(f"no static output at code {code} in range {range_bit}")
        lsb = float(numpy.interp(at, times, vref)) * (2 if range_bit else 1) / 256
        error = (float(numpy.interp(at, times, out)) - static[code, range_bit]) / lsb
        worst = max(worst, abs(error))
        if abs(error) > tolerance:
            failures.append(f"{at * 1e6:.3f} us: code {code}, range {range_bit}: "
                            f"out is {error:+.2f} lsb off")
    return len(samples), failures, worst


def read_count(text, name):
    """The single `name = N` line of a tool's output."""
    found = re.findall(rf"^{re.escape(name)} = (\S*)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(found)}")
    if not found[0].isdigit():
        raise BenchError(f"cannot read {name} = {found[0]!r}")
    return int(found[0])


def execute(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise BenchError(f"{command[0]}: not found") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]}: no result within {TIMEOUT} s") from None
    output = result.stdout + result.stderr
    (folder / log).write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode}, see {folder / log}")
    return output


def deck(template, values):
    """The deck template with every @name@ replaced."""
    text = template
    for name, value in values.items():
        token = f"@{name}@"
        if token not in text:
            raise BenchError(f"the deck template has no {token}")
        text = text.replace(token, str(value))
    left = re.findall(r"@\w+@", text)
    if left:
        raise BenchError(f"the deck template keeps {', '.join(left)}")
    return text


def spice(folder, name, log):
    output = execute(["ngspice", "-b", name], folder, log)
    problems = [line.strip() for line in output.splitlines() if PROBLEMS.search(line)]
    if problems:
        raise BenchError(f"ngspice: {problems[0]}, see {folder / log}")
    return output


def supplies(template):
    """The supply and reference lines of a deck, one for each name in SUPPLIES."""
    lines = [line for line in template.splitlines() if line.split()[:1] and line.split()[0].lower() in SUPPLIES]
    names = sorted(line.split()[0].lower() for line in lines)
    if names != sorted(SUPPLIES):
        raise BenchError(f"the cosim deck has {', '.join(names) or 'none'} of {', '.join(SUPPLIES)}")
    return "\n".join(lines)


def static_run(folder):
    """The model's static output at every code in both ranges, as read_static returns it."""
    path = folder / "logic_static.txt"
    path.unlink(missing_ok=True)
    values = {
        "supplies": supplies((SOURCES / "dac8_cosim.cir").read_text()),
        "model": MODEL,
        "table": path,
    }
    (folder / "logic_static.cir").write_text(deck((SOURCES / "dac8_static.cir").read_text(), values))
    spice(folder, "logic_static.cir", "ngspice_static.log")
    return read_static(path)


def cosim(folder, static):
    run = build()
    states = register(run.events)
    stop = run.now + TAIL
    samples = within_range(settled_samples(states, run.settled, SETTLE))

    files = {
        "stimulus": folder / "logic_stimulus.txt",
        "register": folder / "dac8_cosim.vvp",
        "model": MODEL,
        "waveform": folder / "logic.dat",
        "vcd": folder / "logic.vcd",
    }
    for key in ("register", "waveform", "vcd"):
        files[key].unlink(missing_ok=True)
    files["stimulus"].write_text(stimulus_text(run.events))
    template = (SOURCES / "dac8_cosim.cir").read_text()
    (folder / "logic.cir").write_text(deck(template, {**files, "stop": f"{stop}e-12"}))

    execute(["iverilog", "-g2012", "-o", files["register"], SOURCES / "dac8_cosim.sv", RTL],
            folder, "iverilog_cosim.log")
    output = spice(folder, "logic.cir", "ngspice.log")
    if STARTED not in output:
        raise BenchError(f"the register did not start in icarus, see {folder / 'ngspice.log'}")

    table = read_waveform(files["waveform"])
    if table[-1, 0] < stop * 1e-12 * (1 - 1e-9):
        raise BenchError(f"{files['waveform']}: ends at {table[-1, 0]:.4g} s, before {stop * 1e-12:.4g} s")
    changes = read_vcd(files["vcd"])

    register_checks, register_failures = check_register(states, changes, stop)
    output_checks, output_failures, worst = check_output(samples, table, static)
    if register_checks == 0 or output_checks == 0:
        raise BenchError("no check was made")
    return register_checks, output_checks, register_failures + output_failures, worst


def reset(folder):
    binary = folder / "reset_tb.vvp"
    binary.unlink(missing_ok=True)
    execute(["iverilog", "-g2012", "-o", binary, SOURCES / "reset_tb.sv", RTL], folder, "iverilog_reset.log")
    output = execute(["vvp", "-n", binary], folder, "reset.log")
    samples = read_count(output, "reset_samples")
    if samples == 0:
        raise BenchError("the reset testbench took no sample")
    return samples, read_count(output, "reset_unknowns")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if not MODEL.is_file():
            raise BenchError(f"{MODEL}: no such file (make build/model/dac8.osdi)")
        start = time.monotonic()
        static = static_run(folder)
        first = time.monotonic()
        register_checks, output_checks, failures, worst = cosim(folder, static)
        second = time.monotonic()
        samples, unknowns = reset(folder)
        end = time.monotonic()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in failures[:20]:
        print(f"logic: {line}", file=sys.stderr)
    print(f"* static output of the model at {len(static)} codes and ranges, in {first - start:.1f} s")
    print(f"* {register_checks} register checks, and {output_checks} output checks within {TOLERANCE_LSB} lsb "
          f"of the static output at codes {FIRST} to {LAST}, {SETTLE / 1e6:g} us after the last change, "
          f"in {second - first:.1f} s")
    print(f"* largest output error {worst:.3g} lsb")
    print(f"failures = {len(failures)}")
    print(f"* {samples} samples in and after reset, in {end - second:.1f} s")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
