import math
import re
from pathlib import Path

import numpy
import pytest

import logic

CASES = Path(__file__).resolve().parent / "cases"

REGISTER_VCD = """$timescale 1ns $end
$scope module dac8_cosim $end
$var wire 1 ! q7 $end
$var wire 1 " q6 $end
$var wire 1 # q5 $end
$var wire 1 $ q4 $end
$var wire 1 % q3 $end
$var wire 1 & q2 $end
$var wire 1 ' q1 $end
$var wire 1 ( q0 $end
$var wire 1 ) range_q $end
$upscope $end
$enddefinitions $end
$dumpvars
0!
0"
0#
0$
0%
0&
0'
0(
0)
$end
#11
1!
1(
1)
"""

GARBLED_VCD = """$timescale 1 fs $end
$var wire 1 ! q0 $end
$enddefinitions $end
#0
0!
#1000
2!
"""


@pytest.fixture
def register_vcd(tmp_path):
    path = tmp_path / "register.vcd"
    path.write_text(REGISTER_VCD)
    return path


@pytest.fixture
def garbled_vcd(tmp_path):
    path = tmp_path / "garbled.vcd"
    path.write_text(GARBLED_VCD)
    return path

LSB = 0.6 / 256

# the ideal line at the case waveform's 0.6 V reference
IDEAL = {(code, range_bit): code * LSB * (1 + range_bit) for code in range(256) for range_bit in (0, 1)}


def levels(clk=0, rst_n=1, load=0, range=0, code=0):
    return {"clk": clk, "rst_n": rst_n, "load": load, "range": range, "code": code}


# reference register

def test_register_loads_on_rising_edge_with_load_high():
    events = [
        (0, levels(rst_n=0)),
        (1_000, levels(load=1, code=0x81, range=1)),
        (2_000, levels(clk=1, load=1, code=0x81, range=1)),
        (3_000, levels(clk=0, load=1, code=0x81, range=1)),
    ]
    assert logic.register(events) == [(0, 0, 0), (1_000, 0, 0), (2_000, 0x81, 1), (3_000, 0x81, 1)]


def test_register_holds_on_falling_edge_and_with_load_low():
    events = [
        (0, levels(rst_n=0)),
        (500, levels(code=0x55)),
        (1_000, levels(clk=1, load=0, code=0x55)),
        (2_000, levels(clk=0, load=1, code=0x55)),
        (3_000, levels(clk=0, load=1, code=0x66, range=1)),
    ]
    assert [state[1:] for state in logic.register(events)] == [(0, 0)] * 5


def test_register_reset_is_asynchronous_and_wins_over_load():
    events = [
        (0, levels(rst_n=0)),
        (1_000, levels(load=1, code=0xFF, range=1)),
        (2_000, levels(clk=1, load=1, code=0xFF, range=1)),
        (3_000, levels(clk=1, rst_n=0, load=1, code=0xFF, range=1)),
        (4_000, levels(clk=0, rst_n=0, load=1, code=0xFF, range=1)),
        (5_000, levels(clk=1, rst_n=0, load=1, code=0xFF, range=1)),
    ]
    assert [state[1:] for state in logic.register(events)] == [(0, 0), (0, 0), (0xFF, 1), (0, 0), (0, 0), (0, 0)]


def test_register_is_unknown_until_reset():
    events = [(0, levels()), (1_000, levels(clk=1, load=0)), (2_000, levels(rst_n=0))]
    assert [state[1:] for state in logic.register(events)] == [(None, None), (None, None), (0, 0)]


def test_register_rejects_data_changing_with_the_rising_edge():
    events = [(0, levels(rst_n=0)), (1_000, levels(load=1)), (2_000, levels(clk=1, load=1, code=3))]
    with pytest.raises(logic.BenchError, match="rising clock edge"):
        logic.register(events)


def test_register_rejects_events_out_of_order():
    with pytest.raises(logic.BenchError, match="out of order"):
        logic.register([(2_000, levels(rst_n=0)), (1_000, levels())])


# stimulus

def test_stimulus_lines_put_clock_first_and_code_msb_first():
    text = logic.stimulus_text([(12_000, levels(clk=1, rst_n=0, load=1, range=0, code=0x81))])
    assert text == "12000e-12 1s 0s 1s 0s 1s 0s 0s 0s 0s 0s 0s 1s\n"


def test_sequence_is_the_same_for_the_same_seed():
    assert logic.build(5).events == logic.build(5).events
    assert logic.build(5).events != logic.build(6).events


def test_sequence_has_no_simultaneous_edges_and_settles_its_checks():
    run = logic.build()
    states = logic.register(run.events)
    samples = logic.within_range(logic.settled_samples(states, run.settled, logic.SETTLE))
    assert {(code, range_bit) for _, code, range_bit in samples} >= {(16, 0), (239, 0), (16, 1), (239, 1), (128, 1)}


def test_sequence_loads_codes_over_the_full_range():
    loaded = {state[1] for state in logic.register(logic.build().events)}
    assert {0, 1, 254, 255} <= loaded


def test_sequence_loads_in_reset_and_runs_the_clock_with_load_held():
    events = logic.build().events
    rising = [now for before, now in zip(events, events[1:]) if before[1]["clk"] == 0 and now[1]["clk"] == 1]
    assert any(levels["rst_n"] == 0 and levels["load"] == 1 for _, levels in rising)
    run = longest = 0
    for _, levels in rising:
        run = run + 1 if levels["load"] == 1 and levels["rst_n"] == 1 else 0
        longest = max(longest, run)
    assert longest >= 200


def test_sequence_rejects_a_change_outside_the_period():
    with pytest.raises(logic.BenchError, match="outside the period"):
        logic.Sequence().cycle([(logic.PERIOD, {"rst_n": 1})])


# waveforms of the register

def test_vcd_reads_times_in_seconds_and_ids_that_look_like_keywords(register_vcd):
    changes = logic.read_vcd(register_vcd)
    assert changes["q0"] == [(0, "0"), (pytest.approx(11e-9, rel=1e-12), "1")]
    assert changes["q4"] == [(0, "0")]
    assert changes["range_q"][-1] == (pytest.approx(11e-9, rel=1e-12), "1")


def test_word_is_msb_first_and_unknown_before_the_first_change(register_vcd):
    changes = logic.read_vcd(register_vcd)
    assert logic.word(changes, logic.Q_BITS, 10e-9) == 0
    assert logic.word(changes, logic.Q_BITS, 12e-9) == 0x81
    assert logic.word(changes, ["q7", "q6"], 12e-9) == 2
    assert logic.level(changes, "q7", -1e-9) == "x"
    assert logic.word(changes, logic.Q_BITS, -1e-9) is None


def test_word_of_an_x_bit_is_unknown():
    changes = {"a": [(0, "1")], "b": [(0, "x")]}
    assert logic.word(changes, ["a", "b"], 1e-9) is None


@pytest.mark.parametrize("text, message", [
    ("", "no \\$enddefinitions"),
    ("$var wire 1 ! q0 $end\n$enddefinitions $end\n#0\n0!\n", "no \\$timescale"),
    ("$timescale 1 fs $end\n$var wire 8 ! q $end\n$enddefinitions $end\n", "one-bit"),
    ("$timescale 3 ns $end\n$var wire 1 ! q0 $end\n$enddefinitions $end\n", "timescale"),
    ("$timescale 1 ns $end\n$var wire 1 ! q0 $end\n$enddefinitions $end\n#5\n0!\n#4\n", "back"),
    ("$timescale 1 ns $end\n$var wire 1 ! q0 $end\n$enddefinitions $end\n#0\n1?\n", "value change"),
    ("$timescale 1 ns $end\n$var wire 1 ! q0 $end\n$enddefinitions $end\n#1e3\n", "time"),
    ("$timescale 1 ns $end\n$var wire 1 ! q0\n", "no \\$end"),
])
def test_vcd_rejects_garbled_input(tmp_path, text, message):
    path = tmp_path / "case.vcd"
    path.write_text(text)
    with pytest.raises(logic.BenchError, match=message):
        logic.read_vcd(path)


def test_vcd_rejects_a_state_it_does_not_know(garbled_vcd):
    with pytest.raises(logic.BenchError, match="value change '2!'"):
        logic.read_vcd(garbled_vcd)


def test_vcd_missing_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="cannot read"):
        logic.read_vcd(tmp_path / "none.vcd")


# register check

STATES = [(0, 0, 0), (10_000, 0x81, 1), (30_000, 0x81, 1)]


def test_register_check_passes_outputs_one_delay_after_the_edge(register_vcd):
    changes = logic.read_vcd(register_vcd)
    assert logic.check_register(STATES, changes, 40_000) == (6, [])


def test_register_check_catches_a_late_output(tmp_path, register_vcd):
    path = tmp_path / "late.vcd"
    path.write_text(register_vcd.read_text().replace("#11", "#31"))
    checks, failures = logic.check_register(STATES, logic.read_vcd(path), 40_000)
    assert checks == 6
    assert failures == ["29.5 ns: q = 0, expected 129", "29.5 ns: range_q = 0, expected 1"]


def test_register_check_catches_a_wrong_code(register_vcd):
    changes = logic.read_vcd(register_vcd)
    states = [(0, 0, 0), (10_000, 0x80, 1)]
    assert logic.check_register(states, changes, 20_000)[1] == ["19.5 ns: q = 129, expected 128"]


def test_register_check_skips_unknown_reference_and_short_intervals(register_vcd):
    changes = logic.read_vcd(register_vcd)
    states = [(0, None, None), (8_000, 0, 0), (9_000, 0, 0), (10_000, 0x81, 1)]
    assert logic.check_register(states, changes, 20_000) == (2, [])


def test_register_check_needs_every_output(register_vcd):
    changes = logic.read_vcd(register_vcd)
    del changes["range_q"]
    with pytest.raises(logic.BenchError, match="no signal range_q"):
        logic.check_register(STATES, changes, 40_000)


# settled samples

def test_settled_samples_take_the_reference_at_the_instant():
    states = [(0, 0, 0), (1_000, 7, 1), (2_000, 7, 1)]
    assert logic.settled_samples(states, [5_000, 500], 400) == [(5_000, 7, 1), (500, 0, 0)]


def test_settled_samples_reject_a_change_within_the_settling_time():
    states = [(0, 0, 0), (1_000, 7, 1), (2_000, 7, 1)]
    with pytest.raises(logic.BenchError, match="within the settling time"):
        logic.settled_samples(states, [4_000], 3_500)


def test_settled_samples_reject_an_unknown_register():
    with pytest.raises(logic.BenchError, match="unknown"):
        logic.settled_samples([(0, None, None)], [5_000], 1_000)


# output check

def test_only_codes_16_to_239_are_judged():
    samples = [(0, 15, 0), (1, 16, 1), (2, 239, 0), (3, 240, 1)]
    assert logic.within_range(samples) == [(1, 16, 1), (2, 239, 0)]


def test_waveform_reads_the_named_columns():
    table = logic.read_waveform(CASES / "logic_waveform.dat")
    assert table.shape == (4, 3)
    assert table[3].tolist() == pytest.approx([3e-6, 0.30140625, 0.6])


def test_waveform_picks_columns_by_name(tmp_path):
    path = tmp_path / "swapped.dat"
    path.write_text("time v(vref) v(out)\n0 0.6 0.1\n1e-6 0.6 0.2\n")
    assert logic.read_waveform(path)[:, 1].tolist() == [0.1, 0.2]


def test_waveform_garbled_fails():
    with pytest.raises(logic.BenchError, match=":4: cannot read"):
        logic.read_waveform(CASES / "logic_waveform_garbled.dat")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time v(out)\n0 0\n1 0\n", "no column v\\(vref\\)"),
    ("time v(out) v(vref)\n0 0 0.6\n", "fewer than two"),
    ("time v(out) v(vref)\n0 0 0.6\n1e-6 nan 0.6\n", "finite"),
    ("time v(out) v(vref)\n0 0 0.6\n1e-6 0.6\n", "expected 3"),
    ("time v(out) v(vref)\n1e-6 0 0.6\n0 0 0.6\n", "not in order"),
])
def test_waveform_rejects_bad_files(tmp_path, text, message):
    path = tmp_path / "case.dat"
    path.write_text(text)
    with pytest.raises(logic.BenchError, match=message):
        logic.read_waveform(path)


def test_waveform_missing_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="cannot read"):
        logic.read_waveform(tmp_path / "none.dat")


@pytest.fixture
def table():
    return logic.read_waveform(CASES / "logic_waveform.dat")


def test_output_on_code_passes_in_both_ranges(table):
    checks, failures, worst = logic.check_output([(1_500_000, 128, 0), (1_500_000, 64, 1)], table, IDEAL)
    assert (checks, failures) == (2, [])
    assert worst == pytest.approx(0, abs=1e-9)


def test_output_of_the_wrong_range_fails(table):
    failures = logic.check_output([(1_500_000, 128, 1)], table, IDEAL)[1]
    assert failures == ["1.500 us: code 128, range 1: out is -64.00 lsb off"]


def test_output_error_is_signed_and_interpolated(table):
    checks, failures, worst = logic.check_output([(2_500_000, 128, 0), (3_000_000, 128, 0), (1_500_000, 129, 0)], table,
                                                 IDEAL, tolerance=0.5)
    assert worst == pytest.approx(1.0)
    assert failures == ["3.000 us: code 128, range 0: out is +0.60 lsb off",
                        "1.500 us: code 129, range 0: out is -1.00 lsb off"]


@pytest.mark.parametrize("order", [1, -1])
def test_output_worst_is_the_largest_magnitude_in_either_order(table, order):
    samples = [(2_500_000, 128, 0), (1_500_000, 129, 0), (3_000_000, 128, 0)][::order]
    assert logic.check_output(samples, table, IDEAL)[2] == pytest.approx(1.0)
    samples = [(2_500_000, 128, 0), (1_500_000, 128, 0)][::order]
    assert logic.check_output(samples, table, IDEAL)[2] == pytest.approx(0.3)


def test_output_tolerance_is_the_bound(table):
    assert logic.check_output([(2_500_000, 128, 0)], table, IDEAL, tolerance=0.31)[1] == []
    assert len(logic.check_output([(2_500_000, 128, 0)], table, IDEAL, tolerance=0.29)[1]) == 1


@pytest.mark.xfail(strict=True, reason="the expected level is the model's static output at the deck's own reference, "
                                      "so it no longer moves with the measured v(vref)")
def test_output_lsb_follows_the_measured_reference(tmp_path):
    path = tmp_path / "vref.dat"
    path.write_text("time v(out) v(vref)\n0 0.25 0.5\n1e-6 0.25 0.5\n")
    checks, failures, worst = logic.check_output([(500_000, 128, 0)], logic.read_waveform(path), IDEAL)
    assert failures == []
    assert worst == pytest.approx(0, abs=1e-9)


def test_output_outside_the_waveform_fails(table):
    with pytest.raises(logic.BenchError, match="outside the waveform"):
        logic.check_output([(3_500_000, 128, 0)], table, IDEAL)


def test_output_without_a_static_level_fails(table):
    static = dict(IDEAL)
    del static[128, 0]
    with pytest.raises(logic.BenchError, match="no static output at code 128 in range 0"):
        logic.check_output([(2_500_000, 128, 0)], table, static)


# output against the model's static table

# a static error of up to 0.6 lsb that moves along the codes, as the model's does
BOWED = {(code, range_bit): (code + 0.6 * math.cos(code / 40)) * LSB * (1 + range_bit)
         for code in range(256) for range_bit in (0, 1)}

JUDGED = [(code, range_bit) for range_bit in (0, 1) for code in range(logic.FIRST, logic.LAST + 1)]


def swapped(code):
    """The code with b0 and b1 exchanged."""
    return code & ~3 | (code & 1) << 1 | (code & 2) >> 1


def settled(levels, offsets=None):
    """Samples 1 us apart over every judged code, and a waveform at `levels` shifted by `offsets` (lsb)."""
    offsets = offsets or {}
    samples = [((index + 1) * 1_000_000, code, range_bit) for index, (code, range_bit) in enumerate(JUDGED)]
    rows = [(0.0, 0.0, 0.6)]
    for instant, code, range_bit in samples:
        out = levels[code, range_bit] + offsets.get((code, range_bit), 0) * LSB * (1 + range_bit)
        rows.append((instant * 1e-12, out, 0.6))
    return samples, numpy.array(rows)


def test_output_equal_to_the_static_table_passes():
    samples, waveform = settled(BOWED)
    checks, failures, worst = logic.check_output(samples, waveform, BOWED)
    assert (checks, failures) == (448, [])
    assert worst == pytest.approx(0, abs=1e-9)


def test_output_near_the_static_table_gives_its_known_worst():
    samples, waveform = settled(BOWED, {(16, 0): 0.2, (239, 1): -0.15, (128, 1): 0.1})
    checks, failures, worst = logic.check_output(samples, waveform, BOWED)
    assert (checks, failures) == (448, [])
    assert worst == pytest.approx(0.2)


def test_output_just_over_the_tolerance_fails():
    samples, waveform = settled(BOWED, {(17, 1): -0.26})
    failures = logic.check_output(samples, waveform, BOWED)[1]
    assert failures == ["226.000 us: code 17, range 1: out is -0.26 lsb off"]


def test_output_with_b0_and_b1_swapped_fails_at_every_code_they_move():
    levels = {(code, range_bit): BOWED[swapped(code), range_bit] for code, range_bit in BOWED}
    samples, waveform = settled(levels)
    moved = [(code, range_bit) for code, range_bit in JUDGED if swapped(code) != code]
    failures = logic.check_output(samples, waveform, BOWED)[1]
    assert len(moved) == 224
    found = [re.fullmatch(r"[\d.]+ us: code (\d+), range (\d): out is ([+-][\d.]+) lsb off", line) for line in failures]
    assert [(int(match[1]), int(match[2])) for match in found] == moved
    assert all(0.95 < abs(float(match[3])) < 1.05 for match in found)


def test_output_with_b0_and_b1_swapped_hides_within_1_lsb_of_the_ideal_line():
    levels = {(code, range_bit): BOWED[swapped(code), range_bit] for code, range_bit in BOWED}
    samples, waveform = settled(levels)
    failures = logic.check_output(samples, waveform, IDEAL, tolerance=1.0)[1]
    assert len(failures) == 112


@pytest.mark.parametrize("order", [1, -1])
def test_output_worst_against_the_static_table_is_picked_in_either_order(order):
    samples, waveform = settled(BOWED, {(20, 0): 0.1, (20, 1): -0.22, (200, 1): 0.15, (200, 0): -0.05})
    picked = [sample for sample in samples if sample[1] in (20, 200)][::order]
    checks, failures, worst = logic.check_output(picked, waveform, BOWED)
    assert (checks, failures) == (4, [])
    assert worst == pytest.approx(0.22)


# static table

def static_text(levels):
    """Rows as the static run's wrdata writes them, the scale column first."""
    return "".join(f" 1.000000000000e+00  {code:.12e}  {range_bit:.12e}  {levels[code, range_bit]:.12e} \n"
                   for range_bit in (0, 1) for code in range(256))


def test_static_table_round_trip(tmp_path):
    path = tmp_path / "static.txt"
    path.write_text(static_text(BOWED))
    static = logic.read_static(path)
    assert static.keys() == BOWED.keys()
    assert all(static[key] == pytest.approx(BOWED[key], rel=1e-11) for key in BOWED)


def test_static_table_missing_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="cannot read"):
        logic.read_static(tmp_path / "none.txt")


def test_static_table_with_a_row_left_out_fails(tmp_path):
    path = tmp_path / "static.txt"
    lines = static_text(BOWED).splitlines(keepends=True)
    del lines[256 + 17]
    path.write_text("".join(lines))
    with pytest.raises(logic.BenchError, match="1 of 512 rows missing, the first code 17 in range 1"):
        logic.read_static(path)


def test_static_table_that_stops_early_fails(tmp_path):
    path = tmp_path / "static.txt"
    path.write_text("".join(static_text(BOWED).splitlines(keepends=True)[:300]))
    with pytest.raises(logic.BenchError, match="212 of 512 rows missing, the first code 44 in range 1"):
        logic.read_static(path)


def test_empty_static_table_fails(tmp_path):
    path = tmp_path / "static.txt"
    path.write_text("")
    with pytest.raises(logic.BenchError, match="512 of 512 rows missing"):
        logic.read_static(path)


@pytest.mark.parametrize("row, message", [
    (" 1 40 0 0.1 0.2", "expected 4"),
    (" 1 40 0", "expected 4"),
    (" 1 40 0 nan", "expected 4 finite"),
    (" 1 40 0 -inf", "expected 4 finite"),
    (" 1 40 0 0.0938a", "cannot read"),
    ("v(out) 1 40 0", "cannot read"),
    (" 1 40.5 0 0.1", "no code 40.5 in range 0"),
    (" 1 256 0 0.1", "no code 256 in range 0"),
    (" 1 -1 0 0.1", "no code -1 in range 0"),
    (" 1 40 2 0.1", "no code 40 in range 2"),
    (" 1 40 0 0.1", "code 40 in range 0 comes twice"),
])
def test_static_table_garbled_fails(tmp_path, row, message):
    path = tmp_path / "static.txt"
    path.write_text(static_text(BOWED) + row + "\n")
    with pytest.raises(logic.BenchError, match=f":513: {message}"):
        logic.read_static(path)


def test_supplies_are_the_cosim_deck_lines():
    lines = logic.supplies((logic.SOURCES / "dac8_cosim.cir").read_text()).splitlines()
    assert [line.split()[0] for line in lines] == ["vdd", "vrefsrc", "rref"]


@pytest.mark.parametrize("text, message", [
    ("vdd vdd 0 1.8\nvrefsrc vref_src 0 0.6\n", "has vdd, vrefsrc of"),
    ("vdd vdd 0 1.8\nvdd vdd 0 1.8\nvrefsrc vref_src 0 0.6\nrref vref_src vref 100\n", "has rref, vdd, vdd"),
    ("* none\n", "has none of"),
])
def test_supplies_missing_or_twice_fail(text, message):
    with pytest.raises(logic.BenchError, match=message):
        logic.supplies(text)


def static_sources(tmp_path, template):
    sources = tmp_path / "sources"
    sources.mkdir()
    (sources / "dac8_cosim.cir").write_text((logic.SOURCES / "dac8_cosim.cir").read_text())
    (sources / "dac8_static.cir").write_text(template)
    return sources



def test_static_run_gives_every_code_in_both_ranges(tmp_path):
    static = logic.static_run(tmp_path)
    assert len(static) == 512
    for code, range_bit in [(16, 0), (128, 0), (239, 0), (16, 1), (128, 1), (239, 1)]:
        assert static[code, range_bit] == pytest.approx(IDEAL[code, range_bit], abs=LSB * (1 + range_bit))
    assert all(static[code + 1, 1] > static[code, 1] for code in range(logic.FIRST, logic.LAST))


def test_static_run_that_stops_early_fails(tmp_path, monkeypatch):
    template = (logic.SOURCES / "dac8_static.cir").read_text()
    assert "tran 10u 2.56m 0 1u" in template
    monkeypatch.setattr(logic, "SOURCES", static_sources(tmp_path, template.replace("tran 10u 2.56m 0 1u", "tran 10u 1.28m 0 1u")))
    with pytest.raises(logic.BenchError, match="cannot read"):
        logic.static_run(tmp_path)


def test_static_run_without_an_operating_point_fails(tmp_path, monkeypatch):
    template = (logic.SOURCES / "dac8_static.cir").read_text()
    monkeypatch.setattr(logic, "SOURCES", static_sources(tmp_path, template.replace("@supplies@", "@supplies@\nvshort vdd 0 1")))
    with pytest.raises(logic.BenchError, match="ngspice"):
        logic.static_run(tmp_path)


# count lines and deck

def test_count_line_is_read():
    text = (CASES / "logic_reset.log").read_text()
    assert logic.read_count(text, "reset_unknowns") == 31
    assert logic.read_count(text, "reset_samples") == 208


def test_count_line_missing_fails():
    with pytest.raises(logic.BenchError, match="found 0"):
        logic.read_count((CASES / "logic_reset_cut.log").read_text(), "reset_unknowns")


@pytest.mark.parametrize("text, message", [
    ("reset_unknowns = 1\nreset_unknowns = 0\n", "found 2"),
    ("reset_unknowns = x\n", "cannot read"),
    ("reset_unknowns = -3\n", "cannot read"),
    ("reset_unknowns = \n", "cannot read"),
    ("prefix_reset_unknowns = 0\n", "found 0"),
])
def test_count_line_garbled_fails(text, message):
    with pytest.raises(logic.BenchError, match=message):
        logic.read_count(text, "reset_unknowns")


def test_deck_fills_every_placeholder():
    assert logic.deck("a @one@ b @two@\n", {"one": 1, "two": "x"}) == "a 1 b x\n"


def test_deck_fails_on_a_missing_or_left_placeholder():
    with pytest.raises(logic.BenchError, match="no @two@"):
        logic.deck("a @one@\n", {"one": 1, "two": 2})
    with pytest.raises(logic.BenchError, match="keeps @two@"):
        logic.deck("a @one@ @two@\n", {"one": 1})


# failing runs

def test_missing_tool_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="not found"):
        logic.execute(["no-such-tool-here"], tmp_path, "tool.log")


def test_failing_tool_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="exited with 3"):
        logic.execute(["sh", "-c", "exit 3"], tmp_path, "tool.log")


def test_reset_testbench_without_count_line_fails(tmp_path, monkeypatch):
    sources = tmp_path / "sources"
    sources.mkdir()
    (sources / "reset_tb.sv").write_text("module reset_tb;\n  initial $display(\"reset_samples = 4\");\nendmodule\n")
    monkeypatch.setattr(logic, "SOURCES", sources)
    with pytest.raises(logic.BenchError, match="reset_unknowns"):
        logic.reset(tmp_path)


def test_reset_testbench_that_does_not_compile_fails(tmp_path, monkeypatch):
    sources = tmp_path / "sources"
    sources.mkdir()
    (sources / "reset_tb.sv").write_text("module reset_tb;\n  initial begin\nendmodule\n")
    monkeypatch.setattr(logic, "SOURCES", sources)
    with pytest.raises(logic.BenchError, match="iverilog"):
        logic.reset(tmp_path)


def test_missing_model_fails_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "MODEL", tmp_path / "dac8.osdi")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main() == 1
    assert "dac8.osdi" in capsys.readouterr().err
