import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

FREQ = np.logspace(3, 8, 101)

NETWORK = dict(rtop=72.4e3, ctop=0.361e-12, rbot=71.5e3, cfb=0.0927e-12, cnet=26e-15, rbypass=300.0)
LADDER = dict(rlad=71.9e3, clad=85.8e-15)

# first stage at mid-scale, tt, with the pair's gds and the mirror's gv1 taken from the model's
# lambda_pair and clmm
ITAIL = 20.59e-6
LAMBDA_PAIR = 55e-3
CLMM = 338.6e-3
BUFFER = dict(gm1=147.7e-6, gds=LAMBDA_PAIR * ITAIL / 2, gv1=CLMM * ITAIL / 2, c1=5.2e-12,
              cgd6=153.1e-15, gmm=249.4e-6, cm=1.519e-12, gm6=1.408e-3, r2=35.46e3, c2=1.172e-12,
              rz=5.114e3, cc=2.169e-12)


def near(value, rel):
    return pytest.approx(value, rel=rel, abs=0)


def check_params(found, wanted, rel=0.01):
    for name, value in wanted.items():
        assert found[name] == near(value, rel), name


# small-signal data, from the equations that the fits assume

def network_data(freq, p=NETWORK, rise=None):
    # rise, when given, scales the resistors' conductance with frequency
    s = 2j * np.pi * np.asarray(freq)
    rise = np.ones(s.shape) if rise is None else rise
    top = rise / p["rtop"] + s * p["ctop"]
    bottom = rise / p["rbot"] + s * p["cfb"]
    fb2 = top / (top + bottom)
    through = top + 1 / p["rbypass"]
    fb1 = through / (through + s * p["cfb"])
    return fb2, fb2 * bottom + s * p["cnet"], fb1, (1 - fb1) * through + s * p["cnet"]


def buffer_nodes(freq, p=BUFFER, extra=0.0, load=model.LOAD):
    # node equations for v1, cz, out and d2 at a 1 V input. half of gm1 goes into v1 and half
    # into the diode d2, and the device on v1 passes gds v1 over to the diode's side
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    zero = np.zeros_like(s)
    gz, ycc, ygd = 1 / p["rz"] + zero, s * p["cc"], s * p["cgd6"]
    y2 = 1 / p["r2"] + s * (p["c2"] + load) + extra
    matrix = np.array([
        [p["gds"] + p["gv1"] + s * p["c1"] + ygd + gz, -gz, -ygd, p["gmm"] + zero],
        [-gz, gz + ycc, -ycc, zero],
        [p["gm6"] - ygd, -ycc, y2 + ygd + ycc, zero],
        [-p["gds"] + zero, zero, zero, p["gmm"] + s * p["cm"]]]).transpose(2, 0, 1)
    rhs = np.zeros((len(s), 4, 1), dtype=complex)
    rhs[:, 0, 0] = -0.5 * p["gm1"]
    rhs[:, 3, 0] = 0.5 * p["gm1"]
    v1, cz, out, d2 = np.linalg.solve(matrix, rhs)[..., 0].T
    return v1, cz, out, d2


def ladder_impedance(freq, p=LADDER):
    return 1 / (1 / p["rlad"] + 2j * np.pi * np.asarray(freq) * p["clad"])


def exponential_step(tau, start, stop, low, high, step=1e-9):
    time = np.arange(0, stop + step / 2, step)
    value = np.where(time < start, low, high + (low - high) * np.exp(-(time - start) / tau))
    return time, value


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
    wanted = 50e-9 * np.log(abs(high - low) / model.BAND)
    assert model.settle_time(time, value, 0.2e-6, 3.2e-6, high) == near(wanted, 1e-3)


def test_settle_scales_with_the_time_constant():
    slow = model.settle_time(*exponential_step(100e-9, 0.2e-6, 3.2e-6, 0.075, 1.12), 0.2e-6, 3.2e-6, 1.12)
    fast = model.settle_time(*exponential_step(50e-9, 0.2e-6, 3.2e-6, 0.075, 1.12), 0.2e-6, 3.2e-6, 1.12)
    assert slow / fast == near(2, 1e-3)


def test_settle_band_is_given_in_volts():
    time, value = exponential_step(50e-9, 0.2e-6, 3.2e-6, 0.075, 1.12)
    wide = model.settle_time(time, value, 0.2e-6, 3.2e-6, 1.12, band=2 * model.BAND)
    assert wide == near(50e-9 * np.log((1.12 - 0.075) / (2 * model.BAND)), 1e-3)


@pytest.mark.parametrize("low, high, offset", [(0.075, 1.12, 1e-3), (0.075, 1.12, -1e-3),
                                               (1.12, 0.075, 1e-3), (1.12, 0.075, -1e-3)])
def test_settle_is_measured_from_the_target(low, high, offset):
    # a target beyond the final value narrows the band that the output has to reach, and one
    # short of it widens the band
    time, value = exponential_step(50e-9, 0.2e-6, 3.2e-6, low, high)
    reach = model.BAND - np.sign(high - low) * offset
    wanted = 50e-9 * np.log(abs(high - low) / reach)
    assert model.settle_time(time, value, 0.2e-6, 3.2e-6, high + offset) == near(wanted, 1e-3)


def test_settle_does_not_follow_the_value_at_stop():
    # the output is still 1 mV short of its target at stop, inside the band
    tau = 3e-6 / np.log((1.12 - 0.075) / 1e-3)
    time, value = exponential_step(tau, 0.2e-6, 3.2e-6, 0.075, 1.12)
    wanted = tau * np.log((1.12 - 0.075) / model.BAND)
    assert model.settle_time(time, value, 0.2e-6, 3.2e-6, 1.12) == near(wanted, 1e-3)


@pytest.mark.parametrize("low, high", [(0.075, 1.12), (1.12, 0.075)])
def test_settle_of_an_output_outside_the_band_at_stop_fails(low, high):
    tau = 3e-6 / np.log(abs(high - low) / 5e-3)
    time, value = exponential_step(tau, 0.2e-6, 3.2e-6, low, high)
    with pytest.raises(ValueError, match="never settles"):
        model.settle_time(time, value, 0.2e-6, 3.2e-6, high)


@pytest.mark.parametrize("target", [0.61, 0.59])
def test_settle_of_a_flat_output_away_from_its_target_fails(target):
    time, value = pulses((), ())
    with pytest.raises(ValueError, match="never settles"):
        model.settle_time(time, value, 1e-6, 9e-6, target)


@pytest.mark.parametrize("heights", [(0.05, -0.005), (-0.005, 0.05), (0.005, -0.05), (-0.05, 0.005)])
def test_settle_takes_the_last_exit_from_the_band(heights):
    time, value = pulses(heights, (2e-6, 6e-6))
    last = abs(heights[1])
    wanted = 6e-6 + 50e-9 * (1 - model.BAND / last) - 1e-6
    assert model.settle_time(time, value, 1e-6, 9e-6, 0.6) == near(wanted, 1e-6)


def test_settle_ignores_an_excursion_within_the_band():
    time, value = pulses((0.05, 0.002), (2e-6, 6e-6))
    wanted = 2e-6 + 50e-9 * (1 - model.BAND / 0.05) - 1e-6
    assert model.settle_time(time, value, 1e-6, 9e-6, 0.6) == near(wanted, 1e-6)


def test_settle_ignores_what_comes_before_the_start():
    time, value = pulses((0.05, 0.02), (0.5e-6, 2e-6))
    wanted = 2e-6 + 50e-9 * (1 - model.BAND / 0.02) - 1e-6
    assert model.settle_time(time, value, 1e-6, 9e-6, 0.6) == near(wanted, 1e-6)


def test_settle_of_a_quiet_output_is_zero():
    time, value = pulses((), ())
    assert model.settle_time(time, value, 1e-6, 9e-6, 0.6) == 0.0


def test_settle_rejects_columns_of_unequal_length():
    time, value = exponential_step(50e-9, 0.2e-6, 3.2e-6, 0.075, 1.12)
    with pytest.raises(ValueError):
        model.settle_time(time, value[:-1], 0.2e-6, 3.2e-6, 1.12)


def test_settle_rejects_a_nan_value():
    time, value = exponential_step(50e-9, 0.2e-6, 3.2e-6, 0.075, 1.12)
    value[1000] = np.nan
    with pytest.raises(ValueError):
        model.settle_time(time, value, 0.2e-6, 3.2e-6, 1.12)


def test_settle_rejects_a_nan_time():
    time, value = exponential_step(50e-9, 0.2e-6, 3.2e-6, 0.075, 1.12)
    time[1000] = np.nan
    with pytest.raises(ValueError):
        model.settle_time(time, value, 0.2e-6, 3.2e-6, 1.12)


def test_settle_rejects_an_empty_waveform():
    with pytest.raises(ValueError):
        model.settle_time([], [], 0.2e-6, 3.2e-6, 1.12)


def test_settle_rejects_a_waveform_that_stops_early():
    time, value = exponential_step(50e-9, 0.2e-6, 2.5e-6, 0.075, 1.12)
    with pytest.raises(ValueError):
        model.settle_time(time, value, 0.2e-6, 3.2e-6, 1.12)


def test_settle_rejects_a_waveform_that_starts_late():
    time, value = exponential_step(50e-9, 0.2e-6, 3.2e-6, 0.075, 1.12)
    late = time >= 1.5e-6
    with pytest.raises(ValueError):
        model.settle_time(time[late], value[late], 0.2e-6, 3.2e-6, 1.12)


def test_settle_rejects_too_few_samples():
    time = np.linspace(0.2e-6, 3.2e-6, 9)
    with pytest.raises(ValueError):
        model.settle_time(time, np.ones_like(time), 0.2e-6, 3.2e-6, 1.0)


# settle_edges

def step_file(path, first, second, rise_tau=50e-9, fall_tau=80e-9, step=1e-9):
    # the step deck's timing: second code at 0.2 us, first again at 3.2 us
    (rise_start, rise_stop), (fall_start, fall_stop) = model.EDGES
    time = np.arange(0, fall_stop + step / 2, step)
    rise = second + (first - second) * np.exp(-np.clip(time - rise_start, 0, None) / rise_tau)
    fall = first + (rise - first) * np.exp(-np.clip(time - fall_start, 0, None) / fall_tau)
    value = np.where(time < fall_start, rise, fall)
    np.savetxt(path, np.column_stack([time, value]))
    return path


@pytest.mark.parametrize("rise_tau, fall_tau", [(50e-9, 80e-9), (80e-9, 50e-9)])
def test_settle_edges_of_a_step_and_back(tmp_path, rise_tau, fall_tau):
    path = step_file(tmp_path / "step.txt", 0.075, 1.12, rise_tau, fall_tau)
    span = 1.12 - 0.075
    rise, fall = model.settle_edges(path, 0.075, 1.12)
    assert rise == near(rise_tau * np.log(span / model.BAND), 1e-3)
    assert fall == near(fall_tau * np.log(span / model.BAND), 1e-3)


def test_settle_edges_with_the_targets_swapped_fail(tmp_path):
    path = step_file(tmp_path / "step.txt", 0.075, 1.12)
    with pytest.raises(ValueError, match="never settles"):
        model.settle_edges(path, 1.12, 0.075)


def test_two_outputs_that_never_settle_do_not_agree(tmp_path):
    # both sit 10 mV from their targets. each must fail rather than give a time of zero that
    # would match the other's
    for name, offset in (("transistors", 10e-3), ("model", -10e-3)):
        time = np.arange(0, model.EDGES[1][1] + 0.5e-9, 1e-9)
        path = tmp_path / f"{name}.txt"
        np.savetxt(path, np.column_stack([time, np.full_like(time, 0.6 + offset)]))
        with pytest.raises(ValueError, match="never settles"):
            model.settle_edges(path, 0.6, 0.6)


def test_settle_edges_of_a_missing_file_fail(tmp_path):
    with pytest.raises(model.SimulationError):
        model.settle_edges(tmp_path / "step.txt", 0.075, 1.12)


# wake_time, wake_error and level_at

WAKE_START, WAKE_STOP = 2.1e-6, 4.1e-6


def wake_waveform(tau, target=1.117, delay=0.0, settle=None, step=1e-9):
    # out held at 0 until pd falls at WAKE_START, then an exponential toward settle
    settle = target if settle is None else settle
    time = np.arange(0, WAKE_STOP + step / 2, step)
    late = np.clip(time - WAKE_START - delay, 0, None)
    value = np.where(time < WAKE_START + delay, 0.0, settle * (1 - np.exp(-late / tau)))
    return time, value


@pytest.mark.parametrize("tau", [30e-9, 60e-9])
def test_wake_of_an_exponential(tau):
    time, value = wake_waveform(tau)
    wanted = tau * np.log(1.117 / model.BAND)
    assert model.wake_time(time, value, WAKE_START, WAKE_STOP, 1.117) == near(wanted, 1e-3)


def test_wake_counts_from_pd_falling():
    time, value = wake_waveform(30e-9, delay=100e-9)
    wanted = 100e-9 + 30e-9 * np.log(1.117 / model.BAND)
    assert model.wake_time(time, value, WAKE_START, WAKE_STOP, 1.117) == near(wanted, 1e-3)


def test_wake_of_a_flat_output_is_the_window():
    time = np.arange(0, WAKE_STOP + 0.5e-9, 1e-9)
    assert model.wake_time(time, np.zeros_like(time), WAKE_START, WAKE_STOP, 1.117) \
        == WAKE_STOP - WAKE_START


def test_wake_of_an_output_never_held_off_fails():
    time = np.arange(0, WAKE_STOP + 0.5e-9, 1e-9)
    with pytest.raises(ValueError, match="did not hold"):
        model.wake_time(time, np.full_like(time, 1.117), WAKE_START, WAKE_STOP, 1.117)


def test_wake_is_judged_against_the_target_not_the_final_value():
    # settled 10 mV off its target, which the output then never reaches
    time, value = wake_waveform(30e-9, settle=1.127)
    assert model.wake_time(time, value, WAKE_START, WAKE_STOP, 1.117) == WAKE_STOP - WAKE_START


@pytest.mark.parametrize("heights", [(0.1, -0.05), (-0.05, 0.1)])
def test_wake_takes_the_last_entry_into_the_band(heights):
    time, value = wake_waveform(20e-9)
    centres = (WAKE_START + 0.4e-6, WAKE_START + 0.7e-6)
    for height, centre in zip(heights, centres):
        value += height * np.clip(1 - np.abs(time - centre) / 50e-9, 0, None)
    wanted = centres[1] + 50e-9 * (1 - model.BAND / abs(heights[1])) - WAKE_START
    assert model.wake_time(time, value, WAKE_START, WAKE_STOP, 1.117) == near(wanted, 1e-3)


def test_wake_ignores_what_comes_before_pd_falls():
    time, value = wake_waveform(30e-9)
    value[time < WAKE_START - 0.5e-6] = 1.117
    wanted = 30e-9 * np.log(1.117 / model.BAND)
    assert model.wake_time(time, value, WAKE_START, WAKE_STOP, 1.117) == near(wanted, 1e-3)


def test_wake_rejects_a_nan_value():
    time, value = wake_waveform(30e-9)
    value[3000] = np.nan
    with pytest.raises(ValueError):
        model.wake_time(time, value, WAKE_START, WAKE_STOP, 1.117)


def test_wake_rejects_a_waveform_that_stops_early():
    time, value = wake_waveform(30e-9)
    keep = time < WAKE_START + 0.5e-6
    with pytest.raises(ValueError, match="cover"):
        model.wake_time(time[keep], value[keep], WAKE_START, WAKE_STOP, 1.117)


def test_wake_rejects_columns_of_unequal_length():
    time, value = wake_waveform(30e-9)
    with pytest.raises(ValueError):
        model.wake_time(time, value[:-1], WAKE_START, WAKE_STOP, 1.117)


@pytest.mark.parametrize("found, wanted", [((0.33e-6, 0.30e-6), 10.0), ((0.30e-6, 0.33e-6), 100 * 0.03 / 0.33)])
def test_wake_error_is_a_part_of_the_transistors_time(found, wanted):
    assert model.wake_error(*found, 2e-6) == near(wanted, 1e-9)


def test_wake_error_of_a_model_that_never_wakes():
    assert model.wake_error(2e-6, 0.4e-6, 2e-6) == near(400.0, 1e-9)


def test_wake_error_of_two_outputs_that_never_wake_fails():
    with pytest.raises(ValueError, match="neither"):
        model.wake_error(2e-6, 2e-6, 2e-6)


@pytest.mark.parametrize("found", [(0.3e-6, 0.0), (0.3e-6, -0.3e-6), (np.nan, 0.3e-6), (0.3e-6, np.nan)])
def test_wake_error_rejects_a_time_it_cannot_compare(found):
    with pytest.raises(ValueError):
        model.wake_error(*found, 2e-6)


def test_level_at_interpolates():
    time = np.array([0.0, 1e-6, 2e-6])
    assert model.level_at(time, np.array([0.0, 2e-3, -4e-3]), 1.5e-6) == near(-1e-3, 1e-9)
    assert model.level_at(time, np.array([0.0, 2e-3, -4e-3]), 0.5e-6) == near(1e-3, 1e-9)


@pytest.mark.parametrize("at", [-1e-9, 2.001e-6])
def test_level_at_rejects_a_time_outside_the_waveform(at):
    with pytest.raises(ValueError, match="cover"):
        model.level_at(np.array([0.0, 1e-6, 2e-6]), np.zeros(3), at)


@pytest.mark.parametrize("time, value", [([0.0, 1e-6, 2e-6], [0.0, np.nan, 0.0]),
                                         ([0.0, 1e-6, 2e-6], [0.0, 0.0]),
                                         ([0.0, 2e-6, 1e-6], [0.0, 0.0, 0.0]),
                                         ([1e-6], [0.0])])
def test_level_at_rejects_a_garbled_waveform(time, value):
    with pytest.raises(ValueError):
        model.level_at(np.array(time), np.array(value), 1e-6)


# fit_bias_state and clamp_resistance

CORE_START = 20e-9


def supply_current(delay, tau, reference=75e-6, stop=0.5e-6, step=0.5e-9):
    time = np.arange(0, stop + step / 2, step)
    late = np.clip(time - CORE_START - delay, 0, None)
    return time, reference * (1 - np.exp(-late / tau))


@pytest.mark.parametrize("delay, tau", [(4e-9, 25e-9), (25e-9, 4e-9), (0.0, 40e-9)])
def test_bias_state_of_a_delayed_exponential(delay, tau):
    found = model.fit_bias_state(*supply_current(delay, tau), CORE_START, 75e-6)
    assert found["tbias"] == near(tau, 1e-2)
    assert found["tdelay"] == pytest.approx(delay, abs=0.02 * tau)


def test_bias_state_is_judged_against_the_operating_point():
    # the same current against twice the reference never reaches nine tenths of it
    with pytest.raises(ValueError, match="does not rise"):
        model.fit_bias_state(*supply_current(4e-9, 25e-9), CORE_START, 150e-6)
    shorter = model.fit_bias_state(*supply_current(4e-9, 25e-9), CORE_START, 60e-6)
    assert shorter["tbias"] < 0.7 * 25e-9


@pytest.mark.parametrize("height", [0.7, 0.95])
def test_bias_state_takes_the_last_rise_after_a_spike(height):
    # the gates' charge on vbp gives a spike of supply current just after pd falls
    time, current = supply_current(10e-9, 25e-9)
    current += height * 75e-6 * np.clip(1 - np.abs(time - CORE_START - 2e-9) / 1.5e-9, 0, None)
    found = model.fit_bias_state(time, current, CORE_START, 75e-6)
    assert found["tbias"] == near(25e-9, 2e-2)
    assert found["tdelay"] == pytest.approx(10e-9, abs=0.5e-9)


def test_bias_state_of_a_rise_quicker_than_an_exponential_has_no_delay():
    time = np.arange(0, 0.5e-6 + 0.25e-9, 0.5e-9)
    late = np.clip(time - CORE_START, 0, None)
    current = 75e-6 * np.minimum(1.0, 0.6 + late / 100e-9)
    current[time <= CORE_START] = 0.0
    found = model.fit_bias_state(time, current, CORE_START, 75e-6)
    assert found["tdelay"] == 0.0
    assert found["tbias"] == near((30e-9 - 0.5 / 0.605 * 0.5e-9) / np.log(5), 1e-3)


def test_bias_state_of_a_current_of_the_wrong_sign_fails():
    time, current = supply_current(4e-9, 25e-9)
    with pytest.raises(ValueError):
        model.fit_bias_state(time, -current, CORE_START, 75e-6)
    with pytest.raises(ValueError, match="no supply current"):
        model.fit_bias_state(time, -current, CORE_START, -75e-6)


def test_bias_state_of_a_flat_current_fails():
    time, current = supply_current(4e-9, 25e-9)
    with pytest.raises(ValueError):
        model.fit_bias_state(time, np.zeros_like(current), CORE_START, 75e-6)
    with pytest.raises(ValueError):
        model.fit_bias_state(time, np.full_like(current, 75e-6), CORE_START, 75e-6)


@pytest.mark.parametrize("garble", ["nan", "short", "late"])
def test_bias_state_rejects_a_garbled_run(garble):
    time, current = supply_current(4e-9, 25e-9)
    if garble == "nan":
        current[200] = np.nan
    elif garble == "short":
        current = current[:-1]
    else:
        time, current = time[time > 0.1e-6], current[time > 0.1e-6]
    with pytest.raises(ValueError):
        model.fit_bias_state(time, current, CORE_START, 75e-6)


def test_clamp_resistance():
    assert model.clamp_resistance(10e-3, 32.8e-6) == near(304.9, 1e-3)


@pytest.mark.parametrize("found", [(10e-3, -32.8e-6), (10e-3, 0.0), (-10e-3, 32.8e-6), (10e-3, np.nan)])
def test_clamp_resistance_rejects_a_current_it_cannot_use(found):
    with pytest.raises(ValueError):
        model.clamp_resistance(*found)


# read_points and fit_gate_shape

def test_read_points_from_a_log():
    text = "v1_point = 0 3.7e-12\nnoise\n" + "".join(f"v1_point = {k * 0.1:g} {k + 1}e-12\n" for k in range(1, 5))
    points = model.read_points(text, "v1_point")
    assert points.shape == (5, 2)
    assert points[0].tolist() == [0.0, 3.7e-12]
    assert points[-1].tolist() == [0.4, 5e-12]


@pytest.mark.parametrize("text", ["v1_point = 0 1e-12\n" * 4,
                                  "v1_point = 0 1e-12\n" * 4 + "v1_point = 0.1 nan\n",
                                  "v1_point = 0 1e-12\n" * 4 + "v1_point = 0.1 1e-1x2\n",
                                  "v1_points = 0 1e-12\n" * 5])
def test_read_points_rejects_a_garbled_log(text):
    with pytest.raises(model.SimulationError):
        model.read_points(text, "v1_point")


GATE_SHAPE = dict(depth=0.3, knee=0.36, width=0.15)
V1Q = 0.3876


def gate_capacitance(levels, gate_drain=0.2e-12, at_v1q=4.9e-12, p=GATE_SHAPE):
    shape = 1 + p["depth"] * np.tanh((levels - p["knee"]) / p["width"])
    middle = 1 + p["depth"] * np.tanh((V1Q - p["knee"]) / p["width"])
    return gate_drain + (at_v1q - gate_drain) * shape / middle


@pytest.mark.parametrize("depth, knee", [(0.3, 0.36), (0.2, 0.25), (-0.2, 0.25)])
def test_gate_shape_returns_its_parameters(depth, knee):
    levels = np.arange(21) * 0.025
    p = dict(GATE_SHAPE, depth=depth, knee=knee)
    found = model.fit_gate_shape(levels, gate_capacitance(levels, p=p), V1Q, 0.2e-12)
    assert found["c1_depth"] == near(depth, 0.03)
    assert found["c1_knee"] == pytest.approx(knee, abs=0.011)
    assert found["gate_misfit"] < 0.005


def test_gate_shape_takes_off_the_gate_drain_part():
    # the same total with a larger gate-drain part leaves a deeper shape
    levels = np.arange(21) * 0.025
    total = gate_capacitance(levels)
    plain = model.fit_gate_shape(levels, total, V1Q, 0.2e-12)
    deeper = model.fit_gate_shape(levels, total, V1Q, 1.5e-12)
    assert deeper["c1_depth"] > plain["c1_depth"] + 0.05


def test_gate_shape_ignores_levels_well_above_v1q():
    levels = np.arange(21) * 0.025
    capacitance = gate_capacitance(levels)
    capacitance[levels > V1Q + 0.1] *= 3
    assert model.fit_gate_shape(levels, capacitance, V1Q, 0.2e-12)["c1_depth"] == near(0.3, 0.03)


def test_gate_shape_of_a_flat_capacitance_is_flat():
    levels = np.arange(21) * 0.025
    found = model.fit_gate_shape(levels, np.full_like(levels, 4.9e-12), V1Q, 0.2e-12)
    assert abs(found["c1_depth"]) < 1e-6 or found["gate_misfit"] < 1e-9


@pytest.mark.parametrize("garble", ["nan", "short", "order", "below", "v1q"])
def test_gate_shape_rejects_garbled_data(garble):
    levels = np.arange(21) * 0.025
    capacitance = gate_capacitance(levels)
    v1q = V1Q
    if garble == "nan":
        capacitance[3] = np.nan
    elif garble == "short":
        capacitance = capacitance[:-1]
    elif garble == "order":
        levels = levels[::-1]
    elif garble == "below":
        capacitance = capacitance - 4e-12
    else:
        v1q = 0.6
    with pytest.raises(ValueError):
        model.fit_gate_shape(levels, capacitance, v1q, 0.2e-12)


def test_gate_shape_rejects_a_shape_it_cannot_hold():
    levels = np.arange(21) * 0.025
    capacitance = 4.9e-12 * (1 + 0.5 * np.sin(levels * 60))
    with pytest.raises(ValueError, match="no shape"):
        model.fit_gate_shape(levels, capacitance, V1Q, 0.2e-12)

def test_off_capacitance_is_what_is_left_on_out():
    assert model.off_capacitance(3.529e-12, 2.530e-12, 0.2085e-12) == near(0.7905e-12, 1e-6)


@pytest.mark.parametrize("found", [(2.6e-12, 2.530e-12, 0.2085e-12), (-3.529e-12, 2.530e-12, 0.2085e-12),
                                   (3.529e-12, np.nan, 0.2085e-12)])
def test_off_capacitance_rejects_a_total_it_cannot_use(found):
    with pytest.raises(ValueError):
        model.off_capacitance(*found)


# fit_network and network_load

def test_network_fit_returns_its_elements():
    check_params(model.fit_network(FREQ, *network_data(FREQ)), NETWORK)


@pytest.mark.parametrize("cnet", [10e-15, 100e-15])
def test_network_fit_follows_the_capacitance_on_out(cnet):
    network = dict(NETWORK, cnet=cnet)
    check_params(model.fit_network(FREQ, *network_data(FREQ, network)), network)


def test_network_fit_of_a_network_without_capacitance_on_out():
    rng = np.random.default_rng(7)
    for _ in range(20):
        network = dict(NETWORK, cnet=0.0, rtop=rng.uniform(60e3, 85e3), rbot=rng.uniform(60e3, 85e3),
                       ctop=rng.uniform(0.2e-12, 0.5e-12), cfb=rng.uniform(50e-15, 150e-15))
        found = model.fit_network(FREQ, *network_data(FREQ, network))
        check_params(found, {name: network[name] for name in ("rtop", "rbot", "ctop", "cfb", "rbypass")})
        assert 0 <= found["cnet"] < 1e-3 * network["cfb"]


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


def test_network_fit_rejects_a_negative_capacitance_on_out():
    with pytest.raises(ValueError, match="non-physical"):
        model.fit_network(FREQ, *network_data(FREQ, dict(NETWORK, cnet=-NETWORK["cnet"])))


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
    assert high.imag / (2 * np.pi * 1e15) == near(series + NETWORK["cnet"], 1e-6)


@pytest.mark.parametrize("name", ["rtop", "ctop", "rbot", "cfb", "cnet"])
def test_network_load_needs_every_element(name):
    partial = {key: value for key, value in NETWORK.items() if key != name}
    with pytest.raises(KeyError):
        model.network_load(FREQ, partial)


# fit_network, conductances at the lowest frequency

def rising_network_data(freq, p=NETWORK, corner=10e6):
    # a poly resistor's real admittance rises with frequency, as along a distributed line
    return network_data(freq, p, rise=1 + (np.asarray(freq) / corner) ** 2)


@pytest.mark.parametrize("rtop, rbot", [(72.0e3, 74.5e3), (74.5e3, 72.0e3)])
def test_network_fit_tells_unequal_resistors_apart(rtop, rbot):
    network = dict(NETWORK, rtop=rtop, rbot=rbot)
    check_params(model.fit_network(FREQ, *network_data(FREQ, network)), network)


RISE_MISS = ("with the conductances held at their lowest-frequency values, the conductance's "
             "rise over the band (5 times at 20 MHz) is taken up by cnet, which comes out near "
             "-0.3 pF and is rejected. Without cnet in the fit, ctop and cfb came out exact")


@pytest.mark.xfail(strict=True, raises=ValueError, reason=RISE_MISS)
@pytest.mark.parametrize("rtop, rbot", [(72.0e3, 74.5e3), (74.5e3, 72.0e3)])
def test_network_fit_takes_the_conductances_at_the_lowest_frequency(rtop, rbot):
    network = dict(NETWORK, rtop=rtop, rbot=rbot)
    check_params(model.fit_network(FREQ, *rising_network_data(FREQ, network)), network)


@pytest.mark.xfail(strict=True, raises=ValueError, reason=RISE_MISS)
def test_network_fit_of_a_falling_sweep():
    columns = [FREQ, *rising_network_data(FREQ)]
    check_params(model.fit_network(*(column[::-1] for column in columns)), NETWORK)


@pytest.mark.parametrize("rtop, rbot", [(72.0e3, 74.5e3), (74.5e3, 72.0e3)])
@pytest.mark.parametrize("order", [1, -1])
def test_network_fit_of_a_slight_rise_in_either_sweep_direction(rtop, rbot, order):
    # a 0.44 % rise at 20 MHz, which the resistors must not pick up
    network = dict(NETWORK, rtop=rtop, rbot=rbot)
    columns = [FREQ, *rising_network_data(FREQ, network, corner=300e6)]
    found = model.fit_network(*(column[::order] for column in columns))
    check_params(found, {name: network[name] for name in ("rtop", "rbot")}, rel=1e-4)
    check_params(found, {name: network[name] for name in ("ctop", "cfb", "cnet", "rbypass")})


# fit_buffer

def test_buffer_nodes_meet_their_equations():
    v1, cz, out, d2 = buffer_nodes(FREQ)
    s = 2j * np.pi * FREQ
    p = BUFFER
    assert np.allclose((v1 - cz) / p["rz"], s * p["cc"] * (cz - out), rtol=1e-9, atol=0)
    assert np.allclose((p["gmm"] + s * p["cm"]) * d2, 0.5 * p["gm1"] + p["gds"] * v1, rtol=1e-9, atol=0)


def test_buffer_fit_returns_its_parameters():
    extra = model.network_load(FREQ, NETWORK)
    found = model.fit_buffer(FREQ, *buffer_nodes(FREQ, extra=extra), BUFFER["cc"], extra=extra)
    check_params(found, BUFFER)


@pytest.mark.parametrize("gds, gv1", [(0.566e-6, 3.486e-6), (3.486e-6, 0.566e-6), (3.5e-9, 3.486e-6)])
def test_buffer_fit_tells_the_pair_from_the_mirror(gds, gv1):
    first = dict(BUFFER, gds=gds, gv1=gv1)
    found = model.fit_buffer(FREQ, *buffer_nodes(FREQ, first), BUFFER["cc"])
    check_params(found, first)


def test_buffer_fit_of_a_pair_without_drain_conductance():
    rng = np.random.default_rng(11)
    for _ in range(20):
        first = dict(BUFFER, gds=0.0, gv1=BUFFER["gv1"] * rng.uniform(0.5, 2),
                     c1=BUFFER["c1"] * rng.uniform(0.5, 2), gmm=BUFFER["gmm"] * rng.uniform(0.5, 2))
        found = model.fit_buffer(FREQ, *buffer_nodes(FREQ, first), BUFFER["cc"])
        assert 0 <= found["gds"] < 1e-6 * first["gv1"]
        check_params(found, {name: first[name] for name in ("gm1", "gv1", "gmm", "cm", "c1")})


def test_buffer_fit_counts_the_pair_twice_at_v1():
    # the pair's own gds at v1 and the same current mirrored back from d2: the dc gain to v1 is
    # gm1 / (2 gds + gv1), and gv1 is the mirror's conductance alone
    (v1,), _, _, _ = buffer_nodes([1e-3])
    total = 2 * LAMBDA_PAIR * ITAIL / 2 + CLMM * ITAIL / 2
    assert v1 == pytest.approx(-BUFFER["gm1"] / total, rel=1e-6)
    found = model.fit_buffer(FREQ, *buffer_nodes(FREQ), BUFFER["cc"])
    assert found["gv1"] == near(CLMM * ITAIL / 2, 0.01)
    assert found["gds"] == near(LAMBDA_PAIR * ITAIL / 2, 0.01)
    assert 2 * found["gds"] + found["gv1"] == near(total, 0.01)


def test_buffer_fit_finds_no_cgd6_where_there_is_none():
    found = model.fit_buffer(FREQ, *buffer_nodes(FREQ, dict(BUFFER, cgd6=0.0)), BUFFER["cc"])
    assert abs(found["cgd6"]) < 1e-3 * BUFFER["cgd6"]
    check_params(found, {name: BUFFER[name] for name in ("c1", "c2", "cm", "gmm")})


def test_buffer_fit_takes_off_the_load():
    found = model.fit_buffer(FREQ, *buffer_nodes(FREQ), BUFFER["cc"], load=0.0)
    assert found["c2"] == near(BUFFER["c2"] + model.LOAD, 0.01)


def test_buffer_fit_takes_off_the_extra_admittance():
    extra = np.full(FREQ.shape, 1 / 50e3, dtype=complex)
    nodes = buffer_nodes(FREQ, extra=extra)
    assert model.fit_buffer(FREQ, *nodes, BUFFER["cc"], extra=extra)["r2"] == near(BUFFER["r2"], 0.01)
    both = 1 / (1 / BUFFER["r2"] + 1 / 50e3)
    assert model.fit_buffer(FREQ, *nodes, BUFFER["cc"])["r2"] == near(both, 0.01)


def test_buffer_fit_uses_the_band_only():
    freq = np.logspace(2, 8, 121)
    v1, cz, out, d2 = buffer_nodes(freq)
    outside = (freq < model.FIT_LOW) | (freq > model.FIT_HIGH)
    out[outside] *= 5
    v1[outside] *= -1
    d2[outside] *= -3
    check_params(model.fit_buffer(freq, v1, cz, out, d2, BUFFER["cc"]), BUFFER)


@pytest.mark.parametrize("name", ["gm1", "gmm"])
def test_buffer_fit_rejects_a_negative_transconductance(name):
    nodes = buffer_nodes(FREQ, dict(BUFFER, **{name: -BUFFER[name]}))
    with pytest.raises(ValueError, match="non-physical"):
        model.fit_buffer(FREQ, *nodes, BUFFER["cc"])


def test_buffer_fit_rejects_a_negative_drain_conductance():
    nodes = buffer_nodes(FREQ, dict(BUFFER, gds=-BUFFER["gds"]))
    with pytest.raises(ValueError, match="non-physical"):
        model.fit_buffer(FREQ, *nodes, BUFFER["cc"])


def test_buffer_fit_rejects_swapped_pair_and_diode_nodes():
    v1, cz, out, d2 = buffer_nodes(FREQ)
    with pytest.raises(ValueError):
        model.fit_buffer(FREQ, d2, cz, out, v1, BUFFER["cc"])


@pytest.mark.parametrize("which", range(5))
def test_buffer_fit_rejects_a_short_column(which):
    columns = [FREQ, *buffer_nodes(FREQ)]
    columns[which] = columns[which][1:]
    with pytest.raises(ValueError):
        model.fit_buffer(*columns, BUFFER["cc"])


@pytest.mark.parametrize("which", range(5))
def test_buffer_fit_rejects_nan(which):
    columns = [FREQ.copy(), *buffer_nodes(FREQ)]
    columns[which][40] = np.nan
    with pytest.raises(ValueError):
        model.fit_buffer(*columns, BUFFER["cc"])


def test_buffer_fit_rejects_columns_of_two_dimensions():
    columns = [column.reshape(1, -1) for column in (FREQ, *buffer_nodes(FREQ))]
    with pytest.raises(ValueError):
        model.fit_buffer(*columns, BUFFER["cc"])


def test_buffer_fit_rejects_too_few_points():
    freq = np.logspace(3, 5, 9)
    with pytest.raises(ValueError):
        model.fit_buffer(freq, *buffer_nodes(freq), BUFFER["cc"])
# fit_ladder

def test_ladder_fit_returns_its_resistance():
    assert model.fit_ladder(FREQ, ladder_impedance(FREQ)) == near(LADDER["rlad"], 0.01)


def test_ladder_fit_uses_the_band_only():
    impedance = ladder_impedance(FREQ)
    impedance[FREQ > model.LADDER_HIGH] *= 0.5
    assert model.fit_ladder(FREQ[::-1], impedance[::-1]) == near(LADDER["rlad"], 0.01)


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


def clamp_cells_text():
    return (CASES / "model_cells_clamp.spice").read_text()


CLAMP = "sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.58 as=0.725 ps=5.58 w=2.5 l=0.15"


def test_clamp_copy_holds_the_clamp_on_out_alone():
    lines = model.clamp_copy(clamp_cells_text()).splitlines()
    assert lines == [".subckt clamp_copy drain gate vss",
                     f"x4 drain gate vss vss {CLAMP}",
                     f"x5 vss gate drain vss {CLAMP}",
                     ".ends clamp_copy"]


def test_clamp_copy_needs_a_clamp():
    text = "\n".join(line for line in clamp_cells_text().splitlines()
                     if not line.startswith(("X4 ", "X5 ", "+ ")))
    with pytest.raises(model.SimulationError):
        model.clamp_copy(text)


def test_probe_copy_brings_out_v1_and_cz():
    lines = model.probe_copy(clamp_cells_text()).splitlines()
    assert lines[0] == ".subckt buffer_probe inp inn out vbp pd vdd vss v1 cz"
    assert lines[-1] == ".ends buffer_probe"
    body = clamp_cells_text().replace("\n+ ", " ").splitlines()[2:-1]
    assert [line.split() for line in lines[1:-1]] == [line.split() for line in body]


def test_probe_copy_needs_the_cz_net():
    with pytest.raises(model.SimulationError, match="cz"):
        model.probe_copy(clamp_cells_text().replace(" cz ", " cz2 "))


@pytest.mark.parametrize("copy, text", [(model.tail_copy, cells_text),
                                        (model.mirror_copy, mirror_cells_text),
                                        (model.clamp_copy, clamp_cells_text),
                                        (model.probe_copy, clamp_cells_text)])
def test_copy_needs_buffer_ota(copy, text):
    with pytest.raises(model.SimulationError):
        copy(text().replace("buffer_ota", "buffer_ota_old"))


@pytest.mark.parametrize("copy", [model.mirror_copy, model.clamp_copy])
def test_copy_of_cells_without_its_devices(copy):
    with pytest.raises(model.SimulationError):
        copy(cells_text())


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




# pair_copy

def pair_cells_text():
    return mirror_cells_text().replace(".ends buffer_ota", "Cw4 inp vss 3e-15\nCw5 inn out 2e-15\n"
                                       "Cw6 v1 inp 1e-15\nCw7 tail inn 0.5e-15\n.ends buffer_ota")


PAIR = "sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=16 l=2"


def test_pair_copy_holds_the_pair_and_the_gate_capacitors():
    lines = model.pair_copy(pair_cells_text()).splitlines()
    assert lines == [".subckt pair_copy inp inn drain1 drain2 tail vbp vdd vss",
                     f"x7 drain1 inp tail vdd {PAIR}",
                     f"x8 drain2 inn tail vdd {PAIR}",
                     "cw4 inp vss 3e-15",
                     "cw5 inn vss 2e-15",
                     "cw6 drain1 inp 1e-15",
                     "cw7 tail inn 0.5e-15",
                     ".ends pair_copy"]


def test_pair_copy_keeps_a_continuation_line():
    text = pair_cells_text().replace(f"X8 d2 inn tail vdd {PAIR}", f"X8 d2 inn tail vdd\n+ {PAIR}")
    assert f"x8 drain2 inn tail vdd {PAIR}" in model.pair_copy(text).splitlines()


@pytest.mark.parametrize("device", ["X7 ", "X8 "])
def test_pair_copy_needs_both_sides(device):
    text = "\n".join(line for line in pair_cells_text().splitlines() if not line.startswith(device))
    with pytest.raises(model.SimulationError, match="input pair"):
        model.pair_copy(text)


def test_pair_copy_needs_buffer_ota():
    with pytest.raises(model.SimulationError):
        model.pair_copy(pair_cells_text().replace("buffer_ota", "buffer_ota_old"))


# inversion_charge and fit_charge

@pytest.mark.parametrize("ic, share, wanted", [(2.0, 1.0, 1.0), (6.0, 2.0, 3.0), (2.86, 0.0, 0.0),
                                               (0.0, 1.0, 0.0)])
def test_inversion_charge(ic, share, wanted):
    assert model.inversion_charge(ic, share) == pytest.approx(wanted, abs=1e-12)


def test_inversion_charge_of_an_array_of_shares():
    found = model.inversion_charge(6.0, [0.0, 2.0, 1 / 6])
    assert found == pytest.approx([0.0, 3.0, np.sqrt(1.25) - 0.5], abs=1e-12)


LEVEL, SPAN = 0.3, model.CHARGE_SPAN
WIDTH = 0.5 * ITAIL / BUFFER["gm1"]
IC = 2.86
GATE = dict(cgb=232e-15, cgs=15e-15, qch=18e-15)


def charge_run(p=GATE, step=20e-9):
    # the charge deck's ramp, and a common source that follows the lower gate. the gate charges
    # are differentiated into the currents that the deck records
    time = np.arange(0, 21e-6 + step / 2, step)
    inp = np.interp(time, [0, model.CHARGE_START, 21e-6], [LEVEL - SPAN, LEVEL - SPAN, LEVEL + SPAN])
    x = np.tanh((inp - LEVEL) / (2 * WIDTH))
    source = 0.5 * (inp + LEVEL) + 0.7128 - WIDTH * np.log(np.cosh((inp - LEVEL) / (2 * WIDTH)))
    channel = p["qch"] / model.inversion_charge(IC, 1.0)
    charge_inp = (p["cgb"] * inp + p["cgs"] * (inp - source)
                  - channel * model.inversion_charge(IC, 1 - x))
    charge_inn = p["cgs"] * (LEVEL - source) - channel * model.inversion_charge(IC, 1 + x)
    return time, inp, np.gradient(charge_inp, time), np.gradient(charge_inn, time), source


@pytest.mark.parametrize("gate", [GATE, dict(cgb=15e-15, cgs=232e-15, qch=18e-15),
                                  dict(cgb=232e-15, cgs=15e-15, qch=60e-15)])
def test_charge_fit_returns_the_gate_charge(gate):
    found, misfit = model.fit_charge(*charge_run(gate), LEVEL, WIDTH, IC)
    check_params(found, gate)
    assert misfit < 1e-4


def test_charge_fit_of_a_pair_without_source_capacitance():
    gate = dict(GATE, cgs=0.0)
    found, _ = model.fit_charge(*charge_run(gate), LEVEL, WIDTH, IC)
    assert 0 <= found["cgs"] < 1e-3 * GATE["cgs"]
    check_params(found, {name: gate[name] for name in ("cgb", "qch")})


def test_charge_fit_holds_a_negative_capacitance_at_zero():
    clean = model.fit_charge(*charge_run(), LEVEL, WIDTH, IC)[1]
    found, misfit = model.fit_charge(*charge_run(dict(GATE, cgs=-10e-15)), LEVEL, WIDTH, IC)
    assert found["cgs"] == 0.0
    assert found["cgb"] > 0 and found["qch"] > 0
    assert misfit > 100 * clean


def test_charge_fit_ignores_what_comes_before_the_ramp():
    time, inp, current_inp, current_inn, source = charge_run()
    early = time < model.CHARGE_START
    current_inp[early] += 1e-6
    current_inn[early] -= 1e-6
    found, _ = model.fit_charge(time, inp, current_inp, current_inn, source, LEVEL, WIDTH, IC)
    check_params(found, GATE)


def test_charge_fit_rejects_currents_of_the_wrong_sign():
    time, inp, current_inp, current_inn, source = charge_run()
    with pytest.raises(ValueError, match="no gate charge"):
        model.fit_charge(time, inp, -current_inp, -current_inn, source, LEVEL, WIDTH, IC)


def test_charge_fit_rejects_the_gates_swapped():
    time, inp, current_inp, current_inn, source = charge_run()
    with pytest.raises(ValueError, match="no gate charge"):
        model.fit_charge(time, inp, current_inn, current_inp, source, LEVEL, WIDTH, IC)


@pytest.mark.parametrize("which", range(5))
def test_charge_fit_rejects_a_short_column(which):
    columns = list(charge_run())
    columns[which] = columns[which][:-1]
    with pytest.raises(ValueError):
        model.fit_charge(*columns, LEVEL, WIDTH, IC)


@pytest.mark.parametrize("which", range(5))
def test_charge_fit_rejects_nan(which):
    columns = list(charge_run())
    columns[which][500] = np.nan
    with pytest.raises(ValueError):
        model.fit_charge(*columns, LEVEL, WIDTH, IC)


def test_charge_fit_rejects_time_out_of_order():
    columns = list(charge_run())
    columns[0][[300, 301]] = columns[0][[301, 300]]
    with pytest.raises(ValueError, match="order"):
        model.fit_charge(*columns, LEVEL, WIDTH, IC)


def test_charge_fit_rejects_a_run_that_stops_at_the_ramp():
    columns = [column[:60] for column in charge_run()]
    with pytest.raises(ValueError, match="too few"):
        model.fit_charge(*columns, LEVEL, WIDTH, IC)


# ladder_response and fit_ladder_charge

RLAD = 71.95e3


def test_ladder_response_at_low_frequency():
    responses, impedance = model.ladder_response([1e-3], RLAD, 53e-15, 15e-15)
    assert responses[0] == pytest.approx(np.ones(8), abs=1e-9)
    assert impedance[0] == pytest.approx(RLAD, rel=1e-9)


def test_ladder_response_without_unit_capacitance_is_one_pole():
    responses, impedance = model.ladder_response(FREQ, RLAD, 0.0, 100e-15)
    pole = 1 / (1 + 2j * np.pi * FREQ * RLAD * 100e-15)
    assert np.allclose(responses, pole[:, None], rtol=1e-9, atol=0)
    assert np.allclose(impedance, RLAD * pole, rtol=1e-9, atol=0)


def test_ladder_response_of_a_lower_bit_lags_more():
    responses, _ = model.ladder_response([1e6], RLAD, 53e-15, 15e-15)
    phase = np.angle(responses[0])
    assert np.all(phase < 0)
    assert np.all(np.diff(phase) > 0)


def test_ladder_response_at_high_frequency_is_the_node_capacitance():
    _, (impedance,) = model.ladder_response([1e12], RLAD, 53e-15, 15e-15)
    assert 1 / (impedance * 2j * np.pi * 1e12) == pytest.approx(68e-15, rel=1e-3)


@pytest.mark.parametrize("cunit, clad", [
    (53e-15, 15e-15),
    (15e-15, 53e-15)])
def test_ladder_charge_fit_returns_its_capacitances(cunit, clad):
    responses, _ = model.ladder_response(FREQ, RLAD, cunit, clad)
    found = model.fit_ladder_charge(FREQ, responses, RLAD)
    assert found["cunit"] == near(cunit, 0.03)
    assert found["clad"] == near(clad, 0.03)
    assert found["ladder_misfit"] < 0.01


def test_ladder_charge_fit_is_relative_to_each_bit_at_dc():
    responses, _ = model.ladder_response(FREQ, RLAD, 15e-15, 53e-15)
    weights = 1 + 0.02 * np.arange(8)
    found = model.fit_ladder_charge(FREQ, responses * weights, RLAD)
    assert found["cunit"] == near(15e-15, 0.03)
    assert found["clad"] == near(53e-15, 0.03)


def test_ladder_charge_fit_holds_the_upper_bits_beside_a_coupled_bit_0():
    responses, _ = model.ladder_response(FREQ, RLAD, 53e-15, 15e-15)
    coupled = responses.copy()
    coupled[:, 0] += 256 * 1j * 2 * np.pi * FREQ * RLAD * 0.3e-15
    found = model.fit_ladder_charge(FREQ, coupled, RLAD)
    assert found["cunit"] == near(53e-15, 0.03)
    assert found["clad"] == near(15e-15, 0.03)


def test_ladder_charge_fit_rejects_bit_7_at_half_its_response():
    responses, _ = model.ladder_response(FREQ, RLAD, 53e-15, 15e-15)
    responses[:, 7] = 1 + (responses[:, 7] - 1) / 2
    with pytest.raises(ValueError, match="no ladder capacitance"):
        model.fit_ladder_charge(FREQ, responses, RLAD)


@pytest.mark.parametrize("garble", [np.conj, lambda responses: responses[:, ::-1]])
def test_ladder_charge_fit_rejects_responses_that_fit_no_ladder(garble):
    responses, _ = model.ladder_response(FREQ, RLAD, 53e-15, 15e-15)
    with pytest.raises(ValueError, match="no ladder capacitance"):
        model.fit_ladder_charge(FREQ, garble(responses), RLAD)


def test_ladder_charge_fit_rejects_seven_bits():
    responses, _ = model.ladder_response(FREQ, RLAD, 53e-15, 15e-15)
    with pytest.raises(ValueError):
        model.fit_ladder_charge(FREQ, responses[:, :7], RLAD)


def test_ladder_charge_fit_rejects_a_short_column():
    responses, _ = model.ladder_response(FREQ, RLAD, 53e-15, 15e-15)
    with pytest.raises(ValueError):
        model.fit_ladder_charge(FREQ, responses[:-1], RLAD)


def test_ladder_charge_fit_rejects_nan():
    responses, _ = model.ladder_response(FREQ, RLAD, 53e-15, 15e-15)
    responses[30, 4] = np.nan
    with pytest.raises(ValueError):
        model.fit_ladder_charge(FREQ, responses, RLAD)


def test_ladder_charge_fit_needs_a_point_near_dc():
    freq = np.logspace(6, 8, 41)
    responses, _ = model.ladder_response(freq, RLAD, 53e-15, 15e-15)
    with pytest.raises(ValueError, match="near dc"):
        model.fit_ladder_charge(freq, responses, RLAD)


# read_transfer

CODES = np.arange(16, 240)


def transfer_file(path, gain1, gain2, codes=CODES, other_codes=None):
    other_codes = codes if other_codes is None else other_codes
    np.savetxt(path, np.column_stack([codes, gain1, other_codes, gain2]))
    return path


def ideal(gain, vref=0.6):
    return gain * vref * CODES / 256


def test_read_transfer_returns_each_gain(tmp_path):
    found = model.read_transfer(transfer_file(tmp_path / "static.txt", ideal(1), ideal(2)))
    assert sorted(found) == [1, 2]
    assert np.array_equal(found[1], ideal(1))
    assert np.array_equal(found[2], ideal(2))


@pytest.mark.parametrize("codes", [np.delete(CODES, 100), np.where(CODES == 117, 116, CODES),
                                   np.append(CODES, 240)[1:], CODES + 0.5],
                         ids=["missing", "repeated", "shifted", "fractional"])
def test_read_transfer_needs_every_code_once(tmp_path, codes):
    path = transfer_file(tmp_path / "static.txt", ideal(1)[:len(codes)], ideal(2)[:len(codes)], codes)
    with pytest.raises(model.SimulationError, match="once each"):
        model.read_transfer(path)


def test_read_transfer_needs_the_code_columns_to_agree(tmp_path):
    path = transfer_file(tmp_path / "static.txt", ideal(1), ideal(2), other_codes=CODES[::-1])
    with pytest.raises(model.SimulationError):
        model.read_transfer(path)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_read_transfer_rejects_a_non_finite_output(tmp_path, bad):
    gain2 = ideal(2)
    gain2[50] = bad
    with pytest.raises(model.SimulationError, match="non-finite"):
        model.read_transfer(transfer_file(tmp_path / "static.txt", ideal(1), gain2))


def test_read_transfer_of_a_missing_file(tmp_path):
    with pytest.raises(model.SimulationError, match="not written"):
        model.read_transfer(tmp_path / "static.txt")


def test_read_transfer_of_an_empty_file(tmp_path):
    (tmp_path / "static.txt").write_text("")
    with pytest.raises(model.SimulationError, match="not written"):
        model.read_transfer(tmp_path / "static.txt")


def test_read_transfer_of_one_gain(tmp_path):
    np.savetxt(tmp_path / "static.txt", np.column_stack([CODES, ideal(1)]))
    with pytest.raises(model.SimulationError, match="columns"):
        model.read_transfer(tmp_path / "static.txt")


# bit_levels

@pytest.mark.parametrize("code, bits", [(16, "00001000"), (239, "11110111"), (1, "10000000"),
                                        (128, "00000001")])
def test_bit_levels(code, bits):
    wanted = " ".join(f"first{bit}={level}" for bit, level in enumerate(bits))
    assert model.bit_levels("first", code) == wanted


# model_card

def card_names():
    text = (ROOT / "model" / "dac8.va").read_text()
    return sorted(set(re.findall(r"parameter\s+real\s+(\w+)", text)) - {"vsatm", "vlogic", "toff"})


def card_params():
    return {name: 1e-3 * (index + 1.5) for index, name in enumerate(card_names())}


def test_model_card_prints_every_model_parameter():
    params = card_params()
    card = model.model_card(dict(params, gds=1e-6, gv1=3e-6, gds_low=1e-6, charge_misfit=1e-3,
                                 ladder_misfit=2e-3))
    words = card.split()
    assert words[:3] == [".model", "dac8model", "dac8"]
    printed = dict(word.split("=") for word in words[3:])
    assert sorted(printed) == card_names()
    for name, value in params.items():
        assert float(printed[name]) == near(value, 1e-6), name


def test_model_card_holds_the_ladder_units_and_the_pair_charge():
    printed = {word.split("=")[0] for word in model.model_card(card_params()).split()[3:]}
    assert {"cnet", "cunit", "qch", "lambda_pair"} | {f"weight{bit}" for bit in range(8)} <= printed
    assert not printed & ({"alpha", "r1", "tail_follow"} | {f"delay{bit}" for bit in range(8)})


@pytest.mark.parametrize("name", card_names())
def test_model_card_needs_every_parameter(name):
    params = card_params()
    del params[name]
    with pytest.raises(KeyError):
        model.model_card(params)


# the model on ngspice, with its own defaults as the card

SCALE = dict(T=1e12, G=1e9, M=1e6, k=1e3, m=1e-3, u=1e-6, n=1e-9, p=1e-12, f=1e-15, a=1e-18)


def model_defaults():
    text = (ROOT / "model" / "dac8.va").read_text()
    found = re.findall(r"parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)([TGMkmunpfa]?)\b", text)
    return {name: float(value) * SCALE.get(suffix, 1.0) for name, value, suffix in found}


def test_model_defaults_are_read():
    defaults = model_defaults()
    assert sorted(defaults) == sorted(card_names() + ["vsatm", "vlogic", "toff"])
    assert defaults["gm1"] == near(148.6e-6, 1e-9)
    assert defaults["rlad"] == near(71.95e3, 1e-9)
    assert defaults["vsg_slope"] == near(-158.8e-3, 1e-9)


@pytest.fixture(scope="module")
def spice_dir(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on the PATH")
    if not model.OSDI.is_file():
        pytest.fail(f"no {model.OSDI}, which make all writes")
    folder = tmp_path_factory.mktemp("model")
    (folder / ".spiceinit").write_text(model.SPICEINIT)
    (folder / "header.spice").write_text(".param vdd=1.8 vref=0.6\n")
    return folder


FIRST_STAGE_DECK = """first stage of the dac8 model at code 128 in gain 2, closed loop
vvdd vdd 0 1.8
vvref vref 0 dc 0.6 ac 1
vrange range 0 1.8
N1 out fb fb vref range 0 0 0 0 0 0 0 vdd 0 vdd 0 dac8model
cload out 0 2p
{card}
.control
pre_osdi {osdi}
ac dec 10 1 100
let gain = v(n1#v1) / (v(n1#lad) - v(fb))
let first_stage = real(gain[0])
echo "first_stage = $&first_stage"
.endc
.end
"""


def test_model_first_stage_counts_each_conductance_once(spice_dir):
    defaults = model_defaults()
    deck = spice_dir / "first_stage.sp"
    deck.write_text(FIRST_STAGE_DECK.format(card=model.model_card(defaults), osdi=model.OSDI))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=spice_dir, capture_output=True, text=True,
                          timeout=120)
    log = done.stdout + done.stderr
    if done.returncode != 0:
        pytest.fail(log)
    found = model.read_figures(log, ["first_stage"])["first_stage"]
    # the fit's gds is half the pair device's own drain conductance, so the conductance at v1
    # is 2 gds, half directly and half through the mirror, and the mirror's own once
    gds = defaults["lambda_pair"] * defaults["itail"] / 2 / 2
    assert model.pair_modulation(gds, defaults["itail"]) == near(defaults["lambda_pair"], 1e-12)
    mirror = defaults["clmm"] * defaults["itail"] / 2
    assert found == near(-defaults["gm1"] / (2 * gds + mirror), 0.03)


def test_model_static_transfer_follows_a_bit_weight(spice_dir):
    # one LSB more on bit 7 moves codes 128 and above by one LSB in either gain and leaves the
    # codes below alone
    defaults = model_defaults()
    plain = model.static_transfer(spice_dir, spice_dir / "header.spice", model.model_card(defaults))
    heavy = model.static_transfer(spice_dir, spice_dir / "header.spice",
                                  model.model_card(dict(defaults, weight7=defaults["weight7"] + 1 / 256)))
    for gain in (1, 2):
        lsb = gain * 0.6 / 256
        assert np.abs(plain[gain] / lsb - CODES).max() < 0.5
        shift = (heavy[gain] - plain[gain]) / lsb
        assert np.abs(shift[CODES < 128]).max() < 0.02
        assert np.abs(shift[CODES >= 128] - 1).max() < 0.02


def test_model_phase_margin_falls_with_the_miller_capacitance(spice_dir):
    defaults = model_defaults()
    header = spice_dir / "header.spice"
    margins = model.phase_margin(spice_dir, header, model.model_card(defaults))
    assert sorted(margins) == sorted(f"pm{code}_{gain}" for code in model.LOOP_CODES for gain in (1, 2))
    assert all(45 < value < 90 for value in margins.values())
    smaller = model.phase_margin(spice_dir, header, model.model_card(dict(defaults, cc=defaults["cc"] / 4)))
    assert all(smaller[name] < margins[name] - 10 for name in margins)


CLAMP_DECK = """dac8 model at code 239 in gain 2
vvdd vdd 0 1.8
vvref vref 0 0.6
vrange range 0 1.8
vpd pd 0 {pd}
ipush 0 out 100u
N1 out fb fb vref range vdd vdd vdd vdd 0 vdd vdd vdd pd vdd 0 dac8model
{card}
.control
pre_osdi {osdi}
op
let out_level = v(out)
echo "out_level = $&out_level"
.endc
.end
"""


@pytest.mark.parametrize("rclamp", [300.0, 600.0])
def test_model_holds_out_on_its_clamp_in_power_down(spice_dir, rclamp):
    defaults = dict(model_defaults(), rclamp=rclamp)
    deck = spice_dir / "clamp.sp"
    deck.write_text(CLAMP_DECK.format(pd=1.8, card=model.model_card(defaults), osdi=model.OSDI))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=spice_dir, capture_output=True, text=True,
                          timeout=120)
    if done.returncode != 0:
        pytest.fail(done.stdout + done.stderr)
    found = model.read_figures(done.stdout, ["out_level"])["out_level"]
    network = defaults["rtop"] + defaults["rbot"]
    assert found == near(100e-6 * rclamp * network / (rclamp + network), 0.01)


def test_model_leaves_out_to_the_buffer_with_pd_low(spice_dir):
    deck = spice_dir / "clamp.sp"
    deck.write_text(CLAMP_DECK.format(pd=0, card=model.model_card(model_defaults()), osdi=model.OSDI))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=spice_dir, capture_output=True, text=True,
                          timeout=120)
    if done.returncode != 0:
        pytest.fail(done.stdout + done.stderr)
    assert model.read_figures(done.stdout, ["out_level"])["out_level"] == near(2 * 0.6 * 239 / 256, 0.01)


CODE_ZERO_DECK = """dac8 model at code 0 in gain 1, operating point from newton's own start
vvdd vdd 0 1.8
vvref vref 0 0.6
N1 out fb fb vref 0 0 0 0 0 0 0 0 0 0 vdd 0 dac8model
cload out 0 2p
{card}
.control
pre_osdi {osdi}
op
let out_level = v(out)
echo "out_level = $&out_level"
.endc
.end
"""


def test_model_finds_code_zero_from_an_operating_point(spice_dir):
    # the logic bench starts at code 0 in gain 1, where channel-length factors that could go
    # negative gave newton a false solution with out far above vdd
    deck = spice_dir / "code_zero.sp"
    deck.write_text(CODE_ZERO_DECK.format(card=model.model_card(model_defaults()), osdi=model.OSDI))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=spice_dir, capture_output=True, text=True,
                          timeout=120)
    if done.returncode != 0:
        pytest.fail(done.stdout + done.stderr)
    assert abs(model.read_figures(done.stdout, ["out_level"])["out_level"]) < 10e-3

def test_model_loop_holds_its_operating_points_with_a_cold_card(tmp_path):
    # the model bench's card at ss_cold. channel-length factors that could go negative gave
    # newton a false solution there for every loop, with out tens of volts above vdd
    (tmp_path / ".spiceinit").write_text(model.SPICEINIT)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.62 vref=0.6\n.temp -40\n")
    card = (CASES / "model_card_ss_cold.spice").read_text().strip()
    margins = model.phase_margin(tmp_path, header, card)
    assert all(55 < value < 90 for value in margins.values()), margins

def model_wake(folder, **changes):
    """The model's wake-up time at 239 in gain 2 against its own operating point with pd low,
    that operating point, and its output at the end of power-down."""
    card = model.model_card(dict(model_defaults(), **changes))
    deck = folder / "level.sp"
    deck.write_text(CLAMP_DECK.replace("ipush 0 out 100u\n", "").format(pd=0, card=card, osdi=model.OSDI))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          timeout=120)
    if done.returncode != 0:
        pytest.fail(done.stdout + done.stderr)
    target = model.read_figures(done.stdout, ["out_level"])["out_level"]
    extra = (f".param release={model.RELEASE:.6g} window={model.WAKE_WINDOW:.6g} "
             f"{model.bit_levels('code', model.WAKE_CODE)}")
    model.run_deck(folder, "wake_model", [folder / "header.spice"],
                   f"{card}\n{extra}\n.control\npre_osdi {model.OSDI}\n.endc")
    data = model.load_columns(folder / "wake_model.txt", 2)
    found = model.wake_time(data[:, 0], data[:, 1], model.RELEASE, model.RELEASE + model.WAKE_WINDOW, target)
    return found, target, model.level_at(data[:, 0], data[:, 1], model.RELEASE)


def test_model_wakes_from_power_down(spice_dir):
    found, target, asleep = model_wake(spice_dir)
    assert target == near(2 * 0.6 * 239 / 256, 0.01)
    assert abs(asleep) < 1e-4
    assert 0.1e-6 < found < 1e-6


def test_model_wakes_later_with_a_slower_bias_state(spice_dir):
    quick, _, _ = model_wake(spice_dir, tbias=20e-9)
    slow, _, _ = model_wake(spice_dir, tbias=400e-9)
    assert slow > quick + 0.1e-6


def test_model_waits_out_the_bias_delay(spice_dir):
    # a delay also moves the nodes that sit undriven until the currents rise, so the delays
    # are compared from 200 ns on
    quick, _, _ = model_wake(spice_dir, tdelay=0.0)
    middle, _, _ = model_wake(spice_dir, tdelay=200e-9)
    late, _, _ = model_wake(spice_dir, tdelay=400e-9)
    assert middle > quick + 200e-9
    assert late - middle == near(200e-9, 0.1)
