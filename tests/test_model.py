import re
from pathlib import Path

import numpy as np
import pytest

import model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

FREQ = np.logspace(3, 8, 101)

NETWORK = dict(rtop=72.4e3, ctop=0.361e-12, rbot=71.5e3, cfb=0.0927e-12, rbypass=300.0)
BUFFER = dict(gm1=141e-6, r1=228e3, c1=4.67e-12, gm6=1.47e-3, r2=33.7e3, c2=1.56e-12,
              rz=5.11e3, cc=2.17e-12)
INPUT = dict(cgs=213e-15, cgd=41e-15, cgb=195e-15)
LADDER = dict(rlad=71.9e3, clad=85.8e-15)

# operating point at the bottom of the range, tt


def near(value, rel):
    return pytest.approx(value, rel=rel, abs=0)


def check_params(found, wanted, rel=0.01):
    for name, value in wanted.items():
        assert found[name] == near(value, rel), name


# small-signal data, from the equations that the fits assume

def network_data(freq, p=NETWORK):
    s = 2j * np.pi * np.asarray(freq)
    top = 1 / p["rtop"] + s * p["ctop"]
    bottom = 1 / p["rbot"] + s * p["cfb"]
    fb2 = top / (top + bottom)
    through = top + 1 / p["rbypass"]
    fb1 = through / (through + s * p["cfb"])
    return fb2, fb2 * bottom, fb1, (1 - fb1) * through


def buffer_nodes(freq, p=BUFFER, extra=0.0, load=model.LOAD):
    # gm1 + y1 v1 + i = 0 at v1, gm6 v1 + y2 out - i = 0 at out, i = ym (v1 - out) through rz and cc
    s = 2j * np.pi * np.asarray(freq)
    y1 = 1 / p["r1"] + s * p["c1"]
    y2 = 1 / p["r2"] + s * (p["c2"] + load) + extra
    ym = 1 / (p["rz"] + 1 / (s * p["cc"]))
    a11, a12, a21, a22 = y1 + ym, -ym, p["gm6"] - ym, y2 + ym
    det = a11 * a22 - a12 * a21
    v1 = -p["gm1"] * a22 / det
    out = p["gm1"] * a21 / det
    cz = v1 - ym * (v1 - out) * p["rz"]
    return v1, cz, out


def input_data(freq, p=INPUT):
    s = 2j * np.pi * np.asarray(freq)
    tail = 0.5 + 0.5 / (1 + s / (2 * np.pi * 2e6))
    v1 = -20 / (1 + s / (2 * np.pi * 50e3))
    current = s * (p["cgs"] * (1 - tail) + p["cgd"] * (1 - v1) + p["cgb"])
    return tail, v1, current


def ladder_impedance(freq, p=LADDER):
    return 1 / (1 / p["rlad"] + 2j * np.pi * np.asarray(freq) * p["clad"])


def exponential_step(tau, start, stop, low, high, step=1e-9):
    time = np.arange(0, stop + step / 2, step)
    value = np.where(time < start, low, high + (low - high) * np.exp(-(time - start) / tau))
    return time, value


def exponential_settle(tau, start, stop, low, high, band=model.BAND):
    # error against the value at stop, not against the final value
    span = abs(high - low)
    return -tau * np.log(band / span + np.exp(-(stop - start) / tau))


def pulses(heights, centres, width=50e-9, level=0.6, stop=10e-6, step=1e-9):
    time = np.arange(0, stop + step / 2, step)
    value = np.full_like(time, level)
    for height, centre in zip(heights, centres):
        value += height * np.clip(1 - np.abs(time - centre) / width, 0, None)
    return time, value


# settle_time

@pytest.mark.parametrize("low, high", [(0.075, 1.12), (1.12, 0.075)])
def test_settle_of_an_exponential(low, high):
    time, value = exponential_step(50e-9, 0.2e-6, 3.2e-6, low, high)
    wanted = exponential_settle(50e-9, 0.2e-6, 3.2e-6, low, high)
    assert model.settle_time(time, value, 0.2e-6, 3.2e-6) == near(wanted, 1e-3)


def test_settle_scales_with_the_time_constant():
    slow = model.settle_time(*exponential_step(100e-9, 0.2e-6, 3.2e-6, 0.075, 1.12), 0.2e-6, 3.2e-6)
    fast = model.settle_time(*exponential_step(50e-9, 0.2e-6, 3.2e-6, 0.075, 1.12), 0.2e-6, 3.2e-6)
    assert slow / fast == near(2, 1e-3)


def test_settle_band_is_given_in_volts():
    time, value = exponential_step(50e-9, 0.2e-6, 3.2e-6, 0.075, 1.12)
    wide = model.settle_time(time, value, 0.2e-6, 3.2e-6, band=2 * model.BAND)
    assert wide == near(exponential_settle(50e-9, 0.2e-6, 3.2e-6, 0.075, 1.12,
                                                    band=2 * model.BAND), 1e-3)


@pytest.mark.parametrize("heights", [(0.05, -0.005), (-0.005, 0.05), (0.005, -0.05), (-0.05, 0.005)])
def test_settle_takes_the_last_exit_from_the_band(heights):
    time, value = pulses(heights, (2e-6, 6e-6))
    last = abs(heights[1])
    wanted = 6e-6 + 50e-9 * (1 - model.BAND / last) - 1e-6
    assert model.settle_time(time, value, 1e-6, 9e-6) == near(wanted, 1e-6)


def test_settle_ignores_an_excursion_within_the_band():
    time, value = pulses((0.05, 0.002), (2e-6, 6e-6))
    wanted = 2e-6 + 50e-9 * (1 - model.BAND / 0.05) - 1e-6
    assert model.settle_time(time, value, 1e-6, 9e-6) == near(wanted, 1e-6)


def test_settle_ignores_what_comes_before_the_start():
    time, value = pulses((0.05, 0.02), (0.5e-6, 2e-6))
    wanted = 2e-6 + 50e-9 * (1 - model.BAND / 0.02) - 1e-6
    assert model.settle_time(time, value, 1e-6, 9e-6) == near(wanted, 1e-6)


def test_settle_of_a_quiet_output_is_zero():
    time, value = pulses((), ())
    assert model.settle_time(time, value, 1e-6, 9e-6) == 0.0


def test_settle_rejects_columns_of_unequal_length():
    time, value = exponential_step(50e-9, 0.2e-6, 3.2e-6, 0.075, 1.12)
    with pytest.raises(ValueError):
        model.settle_time(time, value[:-1], 0.2e-6, 3.2e-6)


def test_settle_rejects_a_nan_value():
    time, value = exponential_step(50e-9, 0.2e-6, 3.2e-6, 0.075, 1.12)
    value[1000] = np.nan
    with pytest.raises(ValueError):
        model.settle_time(time, value, 0.2e-6, 3.2e-6)


def test_settle_rejects_a_nan_time():
    time, value = exponential_step(50e-9, 0.2e-6, 3.2e-6, 0.075, 1.12)
    time[1000] = np.nan
    with pytest.raises(ValueError):
        model.settle_time(time, value, 0.2e-6, 3.2e-6)


def test_settle_rejects_an_empty_waveform():
    with pytest.raises(ValueError):
        model.settle_time([], [], 0.2e-6, 3.2e-6)


def test_settle_rejects_a_waveform_that_stops_early():
    time, value = exponential_step(50e-9, 0.2e-6, 2.5e-6, 0.075, 1.12)
    with pytest.raises(ValueError):
        model.settle_time(time, value, 0.2e-6, 3.2e-6)


def test_settle_rejects_a_waveform_that_starts_late():
    time, value = exponential_step(50e-9, 0.2e-6, 3.2e-6, 0.075, 1.12)
    late = time >= 1.5e-6
    with pytest.raises(ValueError):
        model.settle_time(time[late], value[late], 0.2e-6, 3.2e-6)


def test_settle_rejects_too_few_samples():
    time = np.linspace(0.2e-6, 3.2e-6, 9)
    with pytest.raises(ValueError):
        model.settle_time(time, np.ones_like(time), 0.2e-6, 3.2e-6)


# fit_network and network_load

def test_network_fit_returns_its_elements():
    check_params(model.fit_network(FREQ, *network_data(FREQ)), NETWORK)


def test_network_fit_uses_the_band_only():
    fb2, current2, fb1, current1 = network_data(FREQ)
    above = FREQ > model.FIT_HIGH
    current2[above] *= 3
    fb1[above] *= -1
    check_params(model.fit_network(FREQ, fb2, current2, fb1, current1), NETWORK)


def test_network_fit_rejects_currents_of_the_wrong_sign():
    fb2, current2, fb1, current1 = network_data(FREQ)
    with pytest.raises(ValueError):
        model.fit_network(FREQ, fb2, -current2, fb1, -current1)


@pytest.mark.parametrize("which", range(5))
def test_network_fit_rejects_a_short_column(which):
    columns = [FREQ, *network_data(FREQ)]
    columns[which] = columns[which][:-1]
    with pytest.raises(ValueError):
        model.fit_network(*columns)


def test_network_fit_rejects_nan():
    fb2, current2, fb1, current1 = network_data(FREQ)
    fb1[20] = np.nan
    with pytest.raises(ValueError):
        model.fit_network(FREQ, fb2, current2, fb1, current1)


def test_network_fit_rejects_too_few_points():
    freq = np.logspace(7.1, 8, 20)
    with pytest.raises(ValueError):
        model.fit_network(freq, *network_data(freq))


def test_network_load_is_the_drawn_current():
    assert np.allclose(model.network_load(FREQ, NETWORK), network_data(FREQ)[1], rtol=1e-9, atol=0)


def test_network_load_limits():
    low, high = model.network_load([1e-3, 1e15], NETWORK)
    assert low.real == near(1 / (NETWORK["rtop"] + NETWORK["rbot"]), 1e-6)
    series = NETWORK["ctop"] * NETWORK["cfb"] / (NETWORK["ctop"] + NETWORK["cfb"])
    assert high.imag / (2 * np.pi * 1e15) == near(series, 1e-6)


def test_network_load_needs_every_element():
    partial = {name: value for name, value in NETWORK.items() if name != "cfb"}
    with pytest.raises(KeyError):
        model.network_load(FREQ, partial)


# fit_buffer

def test_buffer_fit_returns_its_parameters():
    extra = model.network_load(FREQ, NETWORK)
    nodes = buffer_nodes(FREQ, extra=extra)
    found = model.fit_buffer(FREQ, *nodes, BUFFER["cc"], extra=extra)
    check_params(found, BUFFER)


def test_buffer_fit_takes_off_the_load():
    nodes = buffer_nodes(FREQ)
    found = model.fit_buffer(FREQ, *nodes, BUFFER["cc"], load=0.0)
    assert found["c2"] == near(BUFFER["c2"] + model.LOAD, 0.01)


def test_buffer_fit_takes_off_the_extra_admittance():
    extra = np.full(FREQ.shape, 1 / 50e3, dtype=complex)
    nodes = buffer_nodes(FREQ, extra=extra)
    assert model.fit_buffer(FREQ, *nodes, BUFFER["cc"], extra=extra)["r2"] == near(BUFFER["r2"], 0.01)
    both = 1 / (1 / BUFFER["r2"] + 1 / 50e3)
    assert model.fit_buffer(FREQ, *nodes, BUFFER["cc"])["r2"] == near(both, 0.01)


def test_buffer_fit_uses_the_band_only():
    freq = np.logspace(2, 8, 121)
    v1, cz, out = buffer_nodes(freq)
    outside = (freq < model.FIT_LOW) | (freq > model.FIT_HIGH)
    out[outside] *= 5
    v1[outside] *= -1
    check_params(model.fit_buffer(freq, v1, cz, out, BUFFER["cc"]), BUFFER)


def test_buffer_fit_rejects_a_negative_transconductance():
    nodes = buffer_nodes(FREQ, p=dict(BUFFER, gm1=-BUFFER["gm1"]))
    with pytest.raises(ValueError):
        model.fit_buffer(FREQ, *nodes, BUFFER["cc"])


@pytest.mark.parametrize("which", range(4))
def test_buffer_fit_rejects_a_short_column(which):
    columns = [FREQ, *buffer_nodes(FREQ)]
    columns[which] = columns[which][1:]
    with pytest.raises(ValueError):
        model.fit_buffer(*columns, BUFFER["cc"])


def test_buffer_fit_rejects_nan():
    v1, cz, out = buffer_nodes(FREQ)
    cz[40] = np.nan
    with pytest.raises(ValueError):
        model.fit_buffer(FREQ, v1, cz, out, BUFFER["cc"])


def test_buffer_fit_rejects_too_few_points():
    freq = np.logspace(3, 5, 9)
    with pytest.raises(ValueError):
        model.fit_buffer(freq, *buffer_nodes(freq), BUFFER["cc"])


# fit_input

def test_input_fit_returns_the_gate_capacitances():
    check_params(model.fit_input(FREQ, *input_data(FREQ)), INPUT)


def test_input_fit_rejects_a_current_of_the_wrong_sign():
    tail, v1, current = input_data(FREQ)
    with pytest.raises(ValueError):
        model.fit_input(FREQ, tail, v1, -current)


@pytest.mark.parametrize("which", range(4))
def test_input_fit_rejects_a_short_column(which):
    columns = [FREQ, *input_data(FREQ)]
    columns[which] = columns[which][:-2]
    with pytest.raises(ValueError):
        model.fit_input(*columns)


def test_input_fit_rejects_nan():
    tail, v1, current = input_data(FREQ)
    tail[5] = np.nan
    with pytest.raises(ValueError):
        model.fit_input(FREQ, tail, v1, current)


def test_input_fit_rejects_too_few_points():
    freq = np.logspace(7.4, 8, 12)
    with pytest.raises(ValueError):
        model.fit_input(freq, *input_data(freq))


# fit_ladder

def test_ladder_fit_returns_its_resistance_and_capacitance():
    check_params(model.fit_ladder(FREQ, ladder_impedance(FREQ)), LADDER)


def test_ladder_fit_uses_the_band_only():
    impedance = ladder_impedance(FREQ)
    impedance[FREQ > model.LADDER_HIGH] *= 0.5
    check_params(model.fit_ladder(FREQ, impedance), LADDER)


def test_ladder_fit_rejects_a_negative_impedance():
    with pytest.raises(ValueError):
        model.fit_ladder(FREQ, -ladder_impedance(FREQ))


def test_ladder_fit_rejects_a_short_column():
    with pytest.raises(ValueError):
        model.fit_ladder(FREQ, ladder_impedance(FREQ)[:-1])


def test_ladder_fit_rejects_nan():
    impedance = ladder_impedance(FREQ)
    impedance[3] = np.nan
    with pytest.raises(ValueError):
        model.fit_ladder(FREQ, impedance)


def test_ladder_fit_rejects_too_few_points():
    freq = np.logspace(6, 6.4, 4)
    with pytest.raises(ValueError):
        model.fit_ladder(freq, ladder_impedance(freq))


# triode_saturation

STAGE = dict(i7=54.6e-6, vmid=0.598, vsat7=0.1, rtop=72e3, rbot=72e3, r2=33.7e3, clm7=0.14)


def output_conductance(vsat6, out_low, vdd, stage=STAGE):
    # slope of the second stage's current at out_low, written out here from the model's
    # equations, with the drive that balances the source less the divider's current
    i7, vmid, vsat7 = stage["i7"], stage["vmid"], stage["vsat7"]
    quiescent = i7 * np.tanh((vdd - vmid) / vsat7) - vmid / (stage["rtop"] + stage["rbot"])
    clm = 1 / (stage["r2"] * quiescent) - stage["clm7"] * i7 / quiescent

    def current(out, drive):
        sink = drive * np.tanh(out / vsat6) * (1 + clm * (out - vmid))
        return sink - i7 * np.tanh((vdd - out) / vsat7) * (1 - stage["clm7"] * (out - vmid))

    network = out_low / (stage["rtop"] + stage["rbot"])
    drive = (-current(out_low, 0.0) - network) / (current(out_low, 1.0) - current(out_low, 0.0))
    assert current(out_low, drive) == pytest.approx(-network, rel=1e-9)
    step = 1e-6
    return (current(out_low + step, drive) - current(out_low - step, drive)) / (2 * step)


@pytest.mark.parametrize("vsat6", [0.0374, 0.02, 0.06])
def test_triode_saturation_returns_the_triode_width(vsat6):
    conductance = output_conductance(vsat6, 0.0741, 1.8)
    found = model.triode_saturation(0.0741, conductance, STAGE, 1.8)
    assert found == near(vsat6, 0.01)


def test_triode_saturation_rises_with_the_conductance():
    low = model.triode_saturation(0.0741, output_conductance(0.02, 0.0741, 1.8), STAGE, 1.8)
    high = model.triode_saturation(0.0741, output_conductance(0.06, 0.0741, 1.8), STAGE, 1.8)
    assert low < high


@pytest.mark.parametrize("conductance", [1e-9, 1.0, np.nan])
def test_triode_saturation_rejects_a_conductance_out_of_reach(conductance):
    with pytest.raises(ValueError):
        model.triode_saturation(0.0741, conductance, STAGE, 1.8)


# read_figures

def test_read_figures_from_a_log():
    text = (CASES / "model_blocks.log").read_text()
    figures = model.read_figures(text, ["out_op", "bias_supply", "cc_meas", "delay_bit7"])
    assert figures == dict(out_op=0.598021, bias_supply=1.06355e-05, cc_meas=2.169082e-12,
                           delay_bit7=7.878129e-09)


@pytest.mark.parametrize("values", [(0.25, -0.5), (-0.5, 0.25)])
def test_read_figures_takes_the_last_value(values):
    text = f"vos = {values[0]}\nnoise\nvos = {values[1]}\n"
    assert model.read_figures(text, ["vos"]) == dict(vos=values[1])


def test_read_figures_does_not_take_a_longer_name():
    text = "cc_meas_low = 3e-12\ncc_meas = 2e-12\nx_cc_meas = 1e-12\n"
    assert model.read_figures(text, ["cc_meas"]) == dict(cc_meas=2e-12)


def test_read_figures_rejects_a_missing_figure():
    text = "\n".join(line for line in (CASES / "model_blocks.log").read_text().splitlines()
                     if not line.startswith("cc_meas"))
    with pytest.raises(model.SimulationError):
        model.read_figures(text, ["out_op", "cc_meas"])


@pytest.mark.parametrize("text", ["", "out_op = nan\n", "out_op = \n", "out_op is 0.6\n"])
def test_read_figures_rejects_a_garbled_figure(text):
    with pytest.raises(model.SimulationError):
        model.read_figures(text, ["out_op"])


def test_read_figures_rejects_a_malformed_number():
    with pytest.raises((model.SimulationError, ValueError)):
        model.read_figures("out_op = 0.5.98\n", ["out_op"])


# miller_copy

def cells_text():
    return (CASES / "model_cells.spice").read_text()


def test_miller_copy_holds_the_capacitors_between_out_and_cz():
    lines = model.miller_copy(cells_text()).splitlines()
    assert lines[0] == ".subckt miller_copy a b"
    assert lines[-1] == ".ends miller_copy"
    assert lines[1:-1] == ["x10 a b sky130_fd_pr__cap_mim_m3_1 l=22.63 w=22.63",
                           "x11 b a sky130_fd_pr__cap_mim_m3_1 l=20 w=21",
                           "cw0 a b 1.5e-15"]


def test_miller_copy_needs_the_mim_capacitor():
    text = "\n".join(line for line in cells_text().splitlines() if "cap_mim" not in line or "xcx" in line)
    with pytest.raises(model.SimulationError):
        model.miller_copy(text)


def test_miller_copy_needs_buffer_ota():
    with pytest.raises(model.SimulationError):
        model.miller_copy(cells_text().replace("buffer_ota", "buffer_ota_old"))


def test_miller_copy_keeps_a_continuation_line():
    text = cells_text().replace("X10 out cz sky130_fd_pr__cap_mim_m3_1 l=22.63 w=22.63",
                                "X10 out cz sky130_fd_pr__cap_mim_m3_1\n+ l=22.63 w=22.63")
    assert "x10 a b sky130_fd_pr__cap_mim_m3_1 l=22.63 w=22.63" in model.miller_copy(text)


# ladder_bits

def subcircuit_ports(path):
    for line in path.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            return line.split()[2:]
    raise AssertionError(f"no subcircuit in {path}")


def ladder_elements():
    lines = model.ladder_bits().splitlines()
    return lines[0].split(), lines[-1], {line.split()[0]: line.split()[1:] for line in lines[1:-1]}


def copy_names(bit):
    return ({f"vref{bit}", f"rref{bit}", f"xswt{bit}", f"xlad{bit}"}
            | {f"xsw{bit}_{leg}" for leg in range(8)})


def test_ladder_bits_sets_one_bit_a_copy():
    header, end, elements = ladder_elements()
    assert header == [".subckt", "ladder_bits", "vdd", "vss"] + [f"lad{k}" for k in range(8)]
    assert end == ".ends ladder_bits"
    assert set(elements) == set().union(*(copy_names(bit) for bit in range(8)))
    switch_ports = len(subcircuit_ports(ROOT / "cells" / "ladder_switch.spice"))
    ladder_ports = len(subcircuit_ports(ROOT / "cells" / "r2r_ladder.spice"))

    for bit in range(8):
        assert elements[f"vref{bit}"] == [f"ref{bit}_ideal", "vss", "dc", "{vref}", "ac", "1"]
        assert elements[f"rref{bit}"] == [f"ref{bit}_ideal", f"ref{bit}", "100"]
        for leg in range(8):
            switch = elements[f"xsw{bit}_{leg}"]
            assert len(switch) == switch_ports + 1
            assert switch == ["vdd" if leg == bit else "vss", f"leg{bit}_{leg}", f"ref{bit}", "vdd",
                              "vss", "ladder_switch"]
        assert elements[f"xswt{bit}"] == ["vss", f"term{bit}", f"ref{bit}", "vdd", "vss", "ladder_switch"]
        ladder = elements[f"xlad{bit}"]
        assert len(ladder) == ladder_ports + 1
        assert ladder == [f"leg{bit}_{leg}" for leg in range(8)] + [f"term{bit}", f"lad{bit}", "vss",
                                                                     "r2r_ladder"]


def test_ladder_bits_copies_share_only_the_supplies():
    _, _, elements = ladder_elements()
    nodes = []
    for bit in range(8):
        found = set()
        for name in copy_names(bit):
            words = elements[name]
            found |= set(words[:-1] if name.startswith("x") else words[:2])
        nodes.append(found)
    for bit in range(8):
        for other in range(bit + 1, 8):
            assert nodes[bit] & nodes[other] == {"vdd", "vss"}


# overshoot

def second_order_step(zeta, natural, start, stop, low, high, step=1e-9):
    time = np.arange(0, stop + step / 2, step)
    after = np.clip(time - start, 0, None)
    damped = natural * np.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * natural * after) * (np.cos(damped * after)
                                                      + zeta * natural / damped * np.sin(damped * after))
    return time, low + (high - low) * response


def peak_ratio(zeta):
    return np.exp(-zeta * np.pi / np.sqrt(1 - zeta ** 2))


def test_overshoot_of_a_rising_second_order_step():
    time, value = second_order_step(0.5, 2 * np.pi * 5e6, 0.2e-6, 3.2e-6, 0.075, 1.12)
    wanted = (1.12 - 0.075) * peak_ratio(0.5)
    assert model.overshoot(time, value, 0.2e-6, 3.2e-6) == near(wanted, 1e-3)


def test_overshoot_of_a_falling_step_is_taken_on_the_inverted_waveform():
    time, value = second_order_step(0.5, 2 * np.pi * 5e6, 0.2e-6, 3.2e-6, 1.12, 0.075)
    wanted = (1.12 - 0.075) * peak_ratio(0.5)
    assert model.overshoot(time, -value, 0.2e-6, 3.2e-6) == near(wanted, 1e-3)
    assert model.overshoot(time, value, 0.2e-6, 3.2e-6) == near(1.12 - 0.075, 1e-6)


@pytest.mark.parametrize("heights", [(0.05, 0.02), (0.02, 0.05)])
def test_overshoot_takes_the_largest_rise(heights):
    time, value = pulses(heights, (2e-6, 6e-6))
    assert model.overshoot(time, value, 1e-6, 9e-6) == near(0.05, 1e-6)


def test_overshoot_is_measured_from_the_value_at_stop():
    time, value = pulses((0.05,), (2e-6,))
    value[time >= 5e-6] += 0.02
    assert model.overshoot(time, value, 1e-6, 9e-6) == near(0.03, 1e-6)


def test_overshoot_of_an_undershoot_is_zero():
    time, value = pulses((-0.05,), (2e-6,))
    assert model.overshoot(time, value, 1e-6, 9e-6) == 0.0


def test_overshoot_ignores_what_lies_outside_the_window():
    time, value = pulses((0.1, 0.02, 0.1), (0.5e-6, 2e-6, 9.5e-6))
    assert model.overshoot(time, value, 1e-6, 9e-6) == near(0.02, 1e-6)


def test_overshoot_rejects_columns_of_unequal_length():
    time, value = pulses((0.05,), (2e-6,))
    with pytest.raises(ValueError):
        model.overshoot(time[:-1], value, 1e-6, 9e-6)


@pytest.mark.parametrize("column", [0, 1])
def test_overshoot_rejects_nan(column):
    columns = list(pulses((0.05,), (2e-6,)))
    columns[column][3000] = np.nan
    with pytest.raises(ValueError):
        model.overshoot(*columns, 1e-6, 9e-6)


def test_overshoot_rejects_an_empty_waveform():
    with pytest.raises(ValueError):
        model.overshoot([], [], 1e-6, 9e-6)


@pytest.mark.parametrize("keep", [(0, 7e-6), (3e-6, 10e-6)])
def test_overshoot_rejects_a_waveform_that_misses_the_window(keep):
    time, value = pulses((0.05,), (2e-6,))
    inside = (time >= keep[0]) & (time <= keep[1])
    with pytest.raises(ValueError):
        model.overshoot(time[inside], value[inside], 1e-6, 9e-6)


def test_overshoot_rejects_too_few_samples():
    time = np.linspace(1e-6, 9e-6, 9)
    with pytest.raises(ValueError):
        model.overshoot(time, np.ones_like(time), 1e-6, 9e-6)


# fit_buffer with the mirror and cgd6

STAGES = dict(gm1=147.7e-6, r1=218.5e3, c1=2.862e-12, cgd6=153.1e-15, gm6=1.408e-3, r2=35.46e3,
              c2=1.172e-12, rz=5.114e3, cc=2.169e-12, gmm=249.4e-6, cm=1.519e-12)
FIRST_STAGE = ("gm1", "r1", "c1", "cgd6", "rz")
SECOND_STAGE = ("gm6", "r2", "c2")


def stage_nodes(freq, p=STAGES, extra=0.0, load=model.LOAD, mirror=True):
    # node equations for (v1, cz, out) at a 1 V input. the mirror's diode node d2 carries half
    # of gm1 into gmm and cm, and its output adds gmm d2 to the other half at v1
    s = 2j * np.pi * np.asarray(freq)
    if mirror:
        d2 = 0.5 * p["gm1"] / (p["gmm"] + s * p["cm"])
        drive = 0.5 * p["gm1"] + p["gmm"] * d2
    else:
        d2 = np.ones_like(s)
        drive = p["gm1"] * np.ones_like(s)
    y1 = 1 / p["r1"] + s * p["c1"]
    y2 = 1 / p["r2"] + s * (p["c2"] + load) + extra
    yz, ycc, ygd = np.full_like(s, 1 / p["rz"]), s * p["cc"], s * p["cgd6"]
    matrix = np.array([[y1 + ygd + yz, -yz, -ygd],
                       [-yz, yz + ycc, -ycc],
                       [p["gm6"] - ygd, -ycc, y2 + ygd + ycc]]).transpose(2, 0, 1)
    rhs = np.stack([-drive, np.zeros_like(s), np.zeros_like(s)], axis=1)
    v1, cz, out = np.linalg.solve(matrix, rhs[..., None])[..., 0].T
    return v1, cz, out, d2


def test_stage_nodes_meet_the_miller_branch():
    v1, cz, out, _ = stage_nodes(FREQ)
    s = 2j * np.pi * FREQ
    assert np.allclose((v1 - cz) / STAGES["rz"], s * STAGES["cc"] * (cz - out), rtol=1e-9, atol=0)


def test_buffer_fit_returns_the_mirror():
    extra = model.network_load(FREQ, NETWORK)
    v1, cz, out, d2 = stage_nodes(FREQ, extra=extra)
    found = model.fit_buffer(FREQ, v1, cz, out, STAGES["cc"], extra=extra, d2=d2)
    check_params(found, STAGES)


def test_buffer_fit_without_the_diode_node_misses_the_mirror_pole():
    v1, cz, out, _ = stage_nodes(FREQ)
    found = model.fit_buffer(FREQ, v1, cz, out, STAGES["cc"])
    assert "gmm" not in found and "cm" not in found
    assert found["c1"] != near(STAGES["c1"], 0.05)


def test_buffer_fit_holds_a_given_mirror_capacitance():
    v1, cz, out, d2 = stage_nodes(FREQ)
    found = model.fit_buffer(FREQ, v1, cz, out, STAGES["cc"], d2=d2, cm=STAGES["cm"])
    assert "gmm" not in found and "cm" not in found
    check_params(found, {name: STAGES[name] for name in FIRST_STAGE + SECOND_STAGE})


def test_buffer_fit_uses_the_held_mirror_capacitance():
    v1, cz, out, d2 = stage_nodes(FREQ)
    found = model.fit_buffer(FREQ, v1, cz, out, STAGES["cc"], d2=d2, cm=2 * STAGES["cm"])
    assert found["c1"] != near(STAGES["c1"], 0.05)


def test_buffer_fit_tells_cgd6_apart_without_the_mirror():
    extra = model.network_load(FREQ, NETWORK)
    v1, cz, out, _ = stage_nodes(FREQ, extra=extra, mirror=False)
    found = model.fit_buffer(FREQ, v1, cz, out, STAGES["cc"], extra=extra)
    check_params(found, {name: STAGES[name] for name in FIRST_STAGE + SECOND_STAGE})


def test_buffer_fit_finds_no_cgd6_where_there_is_none():
    v1, cz, out, d2 = stage_nodes(FREQ, p=dict(STAGES, cgd6=0.0))
    found = model.fit_buffer(FREQ, v1, cz, out, STAGES["cc"], d2=d2)
    assert abs(found["cgd6"]) < 1e-3 * STAGES["cgd6"]
    check_params(found, {name: STAGES[name] for name in ("c1", "c2", "cm", "gmm")})


def test_buffer_fit_with_the_mirror_uses_the_band_only():
    freq = np.logspace(2, 8, 121)
    v1, cz, out, d2 = stage_nodes(freq)
    outside = (freq < model.FIT_LOW) | (freq > model.FIT_HIGH)
    d2[outside] *= -3
    check_params(model.fit_buffer(freq, v1, cz, out, STAGES["cc"], d2=d2), STAGES)


def test_buffer_fit_rejects_a_negative_mirror_transconductance():
    v1, cz, out, d2 = stage_nodes(FREQ, p=dict(STAGES, gmm=-STAGES["gmm"]))
    with pytest.raises(ValueError):
        model.fit_buffer(FREQ, v1, cz, out, STAGES["cc"], d2=d2)


def test_buffer_fit_rejects_a_short_diode_column():
    v1, cz, out, d2 = stage_nodes(FREQ)
    with pytest.raises(ValueError):
        model.fit_buffer(FREQ, v1, cz, out, STAGES["cc"], d2=d2[:-1])


def test_buffer_fit_rejects_nan_on_the_diode_node():
    v1, cz, out, d2 = stage_nodes(FREQ)
    d2[30] = np.nan
    with pytest.raises(ValueError):
        model.fit_buffer(FREQ, v1, cz, out, STAGES["cc"], d2=d2)


# fit_network, conductances at the lowest frequency

def rising_network_data(freq, p=NETWORK, corner=10e6):
    # a poly resistor's real admittance rises with frequency, as along a distributed line
    s = 2j * np.pi * np.asarray(freq)
    rise = 1 + (np.asarray(freq) / corner) ** 2
    top = rise / p["rtop"] + s * p["ctop"]
    bottom = rise / p["rbot"] + s * p["cfb"]
    fb2 = top / (top + bottom)
    through = top + 1 / p["rbypass"]
    fb1 = through / (through + s * p["cfb"])
    return fb2, fb2 * bottom, fb1, (1 - fb1) * through


@pytest.mark.parametrize("rtop, rbot", [(72.0e3, 74.5e3), (74.5e3, 72.0e3)])
def test_network_fit_tells_unequal_resistors_apart(rtop, rbot):
    network = dict(NETWORK, rtop=rtop, rbot=rbot)
    check_params(model.fit_network(FREQ, *network_data(FREQ, network)), network)


@pytest.mark.parametrize("rtop, rbot", [(72.0e3, 74.5e3), (74.5e3, 72.0e3)])
def test_network_fit_takes_the_conductances_at_the_lowest_frequency(rtop, rbot):
    network = dict(NETWORK, rtop=rtop, rbot=rbot)
    check_params(model.fit_network(FREQ, *rising_network_data(FREQ, network)), network)


def test_network_fit_of_a_falling_sweep():
    columns = [FREQ, *rising_network_data(FREQ)]
    check_params(model.fit_network(*(column[::-1] for column in columns)), NETWORK)


# fit_tail

TAIL = dict(itail=20.59e-6, lambda_tail=0.1506, vsat_tail=0.1084)
VDD = 1.8
VSD_REF = 0.7882


def tail_current(vsd, p=TAIL, vsd_ref=VSD_REF):
    return (p["itail"] * (1 + p["lambda_tail"] * (vsd - vsd_ref)) * np.tanh(vsd / p["vsat_tail"])
            / np.tanh(vsd_ref / p["vsat_tail"]))


def tail_sweep(low=0.0, high=VDD, points=181):
    drain = np.linspace(low, high, points)
    return drain, -tail_current(VDD - drain)


def test_tail_fit_returns_its_shape():
    check_params(model.fit_tail(*tail_sweep(), VDD, VSD_REF), TAIL)


@pytest.mark.parametrize("vsat", [0.05, 0.15])
def test_tail_fit_follows_the_saturation_voltage(vsat):
    tail = dict(TAIL, vsat_tail=vsat)
    drain = np.linspace(0, VDD, 181)
    found = model.fit_tail(drain, tail_current(VDD - drain, tail), VDD, VSD_REF)
    assert found["vsat_tail"] == near(vsat, 0.01)
    assert found["itail"] == near(TAIL["itail"], 1e-6)


def test_tail_fit_takes_the_current_at_the_reference():
    drain, current = tail_sweep()
    found = model.fit_tail(drain, current, VDD, 1.2)
    assert found["itail"] == near(-np.interp(VDD - 1.2, drain, current), 1e-6)
    assert found["itail"] != near(TAIL["itail"], 0.01)


def test_tail_fit_does_not_depend_on_the_sweep_direction():
    drain, current = tail_sweep()
    check_params(model.fit_tail(drain[::-1], current[::-1], VDD, VSD_REF), TAIL)


@pytest.mark.parametrize("low, high", [(0.0, VDD - 0.15), (VDD - 0.7, VDD)])
def test_tail_fit_rejects_a_sweep_short_of_its_fit_points(low, high):
    with pytest.raises(ValueError, match="span"):
        model.fit_tail(*tail_sweep(low, high), VDD, VSD_REF)


def test_tail_fit_rejects_a_reference_beyond_the_sweep():
    with pytest.raises(ValueError, match="span"):
        model.fit_tail(*tail_sweep(), VDD, VDD + 0.1)


@pytest.mark.parametrize("column", [0, 1])
def test_tail_fit_rejects_nan(column):
    columns = list(tail_sweep())
    columns[column][50] = np.nan
    with pytest.raises(ValueError):
        model.fit_tail(*columns, VDD, VSD_REF)


@pytest.mark.parametrize("column", [0, 1])
def test_tail_fit_rejects_a_short_column(column):
    columns = list(tail_sweep())
    columns[column] = columns[column][:-1]
    with pytest.raises(ValueError):
        model.fit_tail(*columns, VDD, VSD_REF)


def test_tail_fit_rejects_too_few_points():
    with pytest.raises(ValueError):
        model.fit_tail(*tail_sweep(points=19), VDD, VSD_REF)


# fit_mirror

def mirror_sweep(slope=0.3386, diode=0.4435, current=10.3e-6, points=181):
    # linear above the band, and falling to zero in triode below it
    drain = np.linspace(0, 1.8, points)
    linear = current * (1 + slope * (drain - diode))
    return drain, -linear * np.minimum(1, drain / 0.18)


@pytest.mark.parametrize("slope", [0.3386, 0.05])
def test_mirror_fit_returns_the_relative_slope(slope):
    drain, current = mirror_sweep(slope)
    assert model.fit_mirror(drain, current, 0.4435) == near(slope, 1e-6)


def test_mirror_fit_is_relative_to_the_diode_voltage():
    drain, current = mirror_sweep()
    found = model.fit_mirror(drain, current, 1.2)
    assert found == near(0.3386 / (1 + 0.3386 * (1.2 - 0.4435)), 1e-6)


@pytest.mark.parametrize("diode", [0.1, 1.9, np.nan])
def test_mirror_fit_rejects_a_diode_voltage_outside_the_band(diode):
    with pytest.raises(ValueError):
        model.fit_mirror(*mirror_sweep(), diode)


def test_mirror_fit_rejects_a_sweep_below_the_band():
    drain, current = mirror_sweep()
    low = drain < 0.25
    with pytest.raises(ValueError):
        model.fit_mirror(drain[low], current[low], 0.22)


@pytest.mark.parametrize("column", [0, 1])
def test_mirror_fit_rejects_nan(column):
    columns = list(mirror_sweep())
    columns[column][90] = np.nan
    with pytest.raises(ValueError):
        model.fit_mirror(*columns, 0.4435)


@pytest.mark.parametrize("column", [0, 1])
def test_mirror_fit_rejects_a_short_column(column):
    columns = list(mirror_sweep())
    columns[column] = columns[column][1:]
    with pytest.raises(ValueError):
        model.fit_mirror(*columns, 0.4435)


def test_mirror_fit_rejects_too_few_points():
    with pytest.raises(ValueError):
        model.fit_mirror(*mirror_sweep(points=19), 0.4435)


# fit_tail_node

COMMON = dict(conductance=3.1e-6, ctail=273.6e-15, cgs=170.3e-15, gm1=147.7e-6)


def common_source(freq, p=COMMON):
    # g v + c s v - cgs s (1 - v) = 2 gm1 (1 - v), solved for v
    s = 2j * np.pi * np.asarray(freq)
    return ((2 * p["gm1"] + s * p["cgs"])
            / (p["conductance"] + 2 * p["gm1"] + s * (p["ctail"] + p["cgs"])))


def test_tail_node_fit_returns_its_capacitance():
    found = model.fit_tail_node(FREQ, common_source(FREQ), COMMON["gm1"])
    assert found == dict(ctail=near(COMMON["ctail"], 0.01))


def test_tail_node_fit_scales_with_the_transconductance():
    common = dict(COMMON, gm1=2 * COMMON["gm1"])
    found = model.fit_tail_node(FREQ, common_source(FREQ, common), common["gm1"])
    assert found["ctail"] == near(COMMON["ctail"], 0.01)


def test_tail_node_fit_uses_the_band_only():
    tail = common_source(FREQ)
    tail[FREQ > model.FIT_HIGH] *= -1
    assert model.fit_tail_node(FREQ, tail, COMMON["gm1"])["ctail"] == near(COMMON["ctail"], 0.01)


def test_tail_node_fit_rejects_a_negative_capacitance():
    tail = common_source(FREQ, dict(COMMON, ctail=-COMMON["ctail"]))
    with pytest.raises(ValueError):
        model.fit_tail_node(FREQ, tail, COMMON["gm1"])


def test_tail_node_fit_rejects_a_short_column():
    with pytest.raises(ValueError):
        model.fit_tail_node(FREQ, common_source(FREQ)[:-1], COMMON["gm1"])


def test_tail_node_fit_rejects_nan():
    tail = common_source(FREQ)
    tail[10] = np.nan
    with pytest.raises(ValueError):
        model.fit_tail_node(FREQ, tail, COMMON["gm1"])


def test_tail_node_fit_rejects_a_nan_frequency():
    freq = FREQ.copy()
    freq[10] = np.nan
    with pytest.raises(ValueError):
        model.fit_tail_node(freq, common_source(FREQ), COMMON["gm1"])


def test_tail_node_fit_rejects_too_few_points():
    freq = np.logspace(7.4, 8, 12)
    with pytest.raises(ValueError):
        model.fit_tail_node(freq, common_source(freq), COMMON["gm1"])


# tail_copy and mirror_copy

def mirror_cells_text():
    return (CASES / "model_cells_mirror.spice").read_text()


PFET = "sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29"
NFET = "sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=2"


def test_tail_copy_holds_the_tail_devices():
    lines = model.tail_copy(cells_text()).splitlines()
    assert lines == [".subckt tail_copy drain vbp vdd",
                     f"x4 drain vbp vdd vdd {PFET} w=8 l=1",
                     f"x5 vdd vbp drain vdd {PFET} w=4 l=1",
                     ".ends tail_copy"]


def test_tail_copy_keeps_a_continuation_line():
    text = cells_text().replace(f"X5 vdd vbp tail vdd {PFET}", f"X5 vdd vbp tail vdd\n+ {PFET}")
    assert f"x5 vdd vbp drain vdd {PFET} w=4 l=1" in model.tail_copy(text).splitlines()


def test_tail_copy_needs_a_tail_device():
    text = "\n".join(line for line in cells_text().splitlines()
                     if not line.startswith(("X4 ", "X5 ")))
    with pytest.raises(model.SimulationError):
        model.tail_copy(text)


def test_tail_copy_needs_buffer_ota():
    with pytest.raises(model.SimulationError):
        model.tail_copy(cells_text().replace("buffer_ota", "buffer_ota_old"))


def test_mirror_copy_holds_the_diode_and_the_output():
    lines = model.mirror_copy(mirror_cells_text()).splitlines()
    assert lines == [".subckt mirror_copy diode output vss",
                     f"x12 diode diode vss vss {NFET}",
                     f"x13 vss diode diode vss {NFET}",
                     f"x14 output diode vss vss {NFET}",
                     f"x15 vss diode output vss {NFET}",
                     ".ends mirror_copy"]


@pytest.mark.parametrize("device", ["X12 ", "X13 ", "X14 ", "X15 "])
def test_mirror_copy_keeps_one_device_of_each_role(device):
    lines = [line for line in mirror_cells_text().splitlines()
             if not line.startswith(device) and not (device == "X15 " and line.startswith("+ "))]
    copied = model.mirror_copy("\n".join(lines)).splitlines()[1:-1]
    assert [line.split()[0] for line in copied] == [name for name in ("x12", "x13", "x14", "x15")
                                                    if name != device.strip().lower()]


@pytest.mark.parametrize("role", [("X12 ", "X13 "), ("X14 ", "X15 ", "+ ")])
def test_mirror_copy_needs_both_roles(role):
    text = "\n".join(line for line in mirror_cells_text().splitlines() if not line.startswith(role))
    with pytest.raises(model.SimulationError):
        model.mirror_copy(text)


def test_mirror_copy_needs_buffer_ota():
    with pytest.raises(model.SimulationError):
        model.mirror_copy(mirror_cells_text().replace("buffer_ota", "buffer_ota_old"))


def test_mirror_copy_of_cells_without_a_mirror():
    with pytest.raises(model.SimulationError):
        model.mirror_copy(cells_text())


# thermal_voltage, inversion_coefficient and pair_saturation

def test_thermal_voltage_at_room_temperature():
    assert model.thermal_voltage(27) == near(25.865e-3, 1e-4)
    assert model.thermal_voltage(0) == near(23.539e-3, 1e-4)


def test_thermal_voltage_is_proportional_to_absolute_temperature():
    assert model.thermal_voltage(125) / model.thermal_voltage(-40) == near(398.15 / 233.15, 1e-9)


@pytest.mark.parametrize("ic", [0.1, 3.0, 30.0])
def test_inversion_coefficient_round_trip(ic):
    slope_voltage = 1.3 * model.thermal_voltage(27)
    root = np.sqrt(ic)
    width = slope_voltage * root / (1 - np.exp(-root))
    assert model.inversion_coefficient(width, slope_voltage) == near(ic, 1e-6)


@pytest.mark.parametrize("ratio", [0.9, 1.0, -1.0, np.nan])
def test_inversion_coefficient_rejects_a_width_below_the_slope_voltage(ratio):
    slope_voltage = 1.3 * model.thermal_voltage(27)
    with pytest.raises(ValueError):
        model.inversion_coefficient(ratio * slope_voltage, slope_voltage)


@pytest.mark.parametrize("ic", [0.0, 3.0, 30.0])
def test_pair_saturation(ic):
    thermal = model.thermal_voltage(27)
    wanted = 2 * thermal * np.sqrt(ic + 0.25) + 3 * thermal
    assert model.pair_saturation(ic, thermal) == near(wanted, 1e-12)


def test_pair_saturation_in_weak_inversion_is_four_thermal_voltages():
    assert model.pair_saturation(0.0, 25e-3) == near(0.1, 1e-12)


# second_stage

@pytest.mark.parametrize("out", [0.0741, 0.598])
def test_second_stage_current(out):
    stage, vdd, drive, vsat6 = STAGE, 1.8, 63.2e-6, 0.0374
    quiescent = (stage["i7"] * np.tanh((vdd - stage["vmid"]) / stage["vsat7"])
                 - stage["vmid"] / (stage["rtop"] + stage["rbot"]))
    lengthening = 1 / (stage["r2"] * quiescent) - stage["clm7"] * stage["i7"] / quiescent
    sink = drive * np.tanh(out / vsat6) * (1 + lengthening * (out - stage["vmid"]))
    source = (stage["i7"] * np.tanh((vdd - out) / stage["vsat7"])
              * (1 - stage["clm7"] * (out - stage["vmid"])))
    assert model.second_stage(out, drive, vsat6, stage, vdd) == near(sink - source, 1e-12)


def test_second_stage_balances_the_divider_at_the_quiescent_point():
    stage, vdd = STAGE, 1.8
    quiescent = (stage["i7"] * np.tanh((vdd - stage["vmid"]) / stage["vsat7"])
                 - stage["vmid"] / (stage["rtop"] + stage["rbot"]))
    drive = quiescent / np.tanh(stage["vmid"] / 0.0374)
    found = model.second_stage(stage["vmid"], drive, 0.0374, stage, vdd)
    assert found == near(-stage["vmid"] / (stage["rtop"] + stage["rbot"]), 1e-9)


# model_card

def card_names():
    text = (ROOT / "model" / "dac8.va").read_text()
    return sorted(set(re.findall(r"parameter\s+real\s+(\w+)", text)) - {"vsatm", "vlogic"})


def card_params():
    return {name: 1e-3 * (index + 1.5) for index, name in enumerate(card_names())}


def test_model_card_prints_every_model_parameter():
    params = card_params()
    card = model.model_card(dict(params, tail_follow=0.7))
    words = card.split()
    assert words[:3] == [".model", "dac8model", "dac8"]
    printed = dict(word.split("=") for word in words[3:])
    assert sorted(printed) == card_names()
    for name, value in params.items():
        assert float(printed[name]) == near(value, 1e-6), name


@pytest.mark.parametrize("name", card_names())
def test_model_card_needs_every_parameter(name):
    params = card_params()
    del params[name]
    with pytest.raises(KeyError):
        model.model_card(params)
