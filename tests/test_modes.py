import subprocess
import sys
from pathlib import Path

import numpy
import pytest

import modes
from top import BenchError

ROOT = Path(__file__).resolve().parents[1]
TARGET = 1.1168
GAIN1 = 0.5592


def approach(time, start, first, final, tau):
    """start before first, then an exponential approach to final."""
    after = final + (start - final) * numpy.exp(-(time - first) / tau)
    return numpy.where(time < first, start, after)


# settling

def test_settle_time_of_an_exponential():
    time = numpy.linspace(0, 3e-6, 30001)
    out = approach(time, 0.0, 1e-6, TARGET, 0.1e-6)
    expected = 0.1e-6 * numpy.log(TARGET / modes.BAND)
    assert modes.settle_time(time, out, 1e-6, 3e-6, TARGET) == pytest.approx(expected, abs=2e-10)


def test_settle_time_counts_from_the_last_exit():
    time = numpy.linspace(0, 2e-6, 20001)
    out = numpy.full_like(time, TARGET)
    out[(time > 1.2e-6) & (time < 1.3e-6)] = TARGET + 0.01
    assert modes.settle_time(time, out, 1e-6, 2e-6, TARGET) == pytest.approx(0.3e-6, abs=2e-10)


def test_a_flat_output_reads_the_window_length():
    time = numpy.linspace(0, 3e-6, 3001)
    out = numpy.zeros_like(time)
    assert modes.settle_time(time, out, 1e-6, 3e-6, TARGET) == pytest.approx(2e-6)


def test_an_output_outside_the_band_at_the_end_reads_the_window_length():
    time = numpy.linspace(0, 3e-6, 3001)
    out = approach(time, 0.0, 1e-6, TARGET + 0.01, 0.05e-6)
    assert modes.settle_time(time, out, 1e-6, 3e-6, TARGET) == pytest.approx(2e-6)


def test_a_window_outside_the_run_fails():
    time = numpy.linspace(0, 1e-6, 101)
    with pytest.raises(BenchError):
        modes.settle_time(time, numpy.zeros_like(time), 0.5e-6, 2e-6, TARGET)


# overshoot

def test_overshoot_of_a_rising_step():
    time = numpy.linspace(0, 2e-6, 2001)
    out = numpy.where(time <= 1.001e-6, 0.0, TARGET)
    out[(time > 1.2e-6) & (time < 1.3e-6)] = TARGET * 1.1
    assert modes.overshoot_pct(time, out, 1e-6, 2e-6, TARGET) == pytest.approx(10, rel=1e-3)


def test_overshoot_of_a_falling_step_counts_below_the_target():
    time = numpy.linspace(0, 2e-6, 2001)
    out = numpy.where(time <= 1.001e-6, TARGET, GAIN1)
    out[(time > 1.2e-6) & (time < 1.3e-6)] = GAIN1 - 0.05 * (TARGET - GAIN1)
    out[(time > 1.5e-6) & (time < 1.6e-6)] = GAIN1 + 0.02 * (TARGET - GAIN1)
    assert modes.overshoot_pct(time, out, 1e-6, 2e-6, GAIN1) == pytest.approx(5, rel=1e-3)


def test_undershoot_is_no_overshoot():
    time = numpy.linspace(0, 2e-6, 2001)
    out = approach(time, 0.0, 1e-6, TARGET, 0.1e-6)
    assert modes.overshoot_pct(time, out, 1e-6, 2e-6, TARGET) == 0


def test_no_step_fails():
    time = numpy.linspace(0, 2e-6, 2001)
    with pytest.raises(BenchError, match="no step"):
        modes.overshoot_pct(time, numpy.full_like(time, TARGET), 1e-6, 2e-6, TARGET)


# whole benches from written tables

def standby_table(entry_tau=5e-9, hold_na=3.0, clocked_na=803.0, cz_low=-0.05):
    time = numpy.linspace(0, 8e-6, 16001)
    out = approach(time, TARGET, 3e-6, 0.0, entry_tau)
    cz = numpy.where((time > 3e-6) & (time < 3.01e-6), cz_low, 0.0)
    supply = numpy.where(time < 3e-6, 96e-6, hold_na * 1e-9)
    supply = numpy.where(time >= 7e-6, clocked_na * 1e-9, supply)
    reference = numpy.where(time < 3e-6, 5e-6, 0.5e-9)
    return numpy.column_stack([time, out, cz, supply, reference])


def test_standby_figures():
    found = modes.standby(standby_table(), {"target_v": TARGET})
    assert found["entry_us"] == pytest.approx(5e-3 * numpy.log(TARGET / modes.BAND), rel=1e-2)
    assert found["standby_ua"] == pytest.approx(3e-3, rel=1e-3)
    assert found["reference_na"] == pytest.approx(0.5, rel=1e-3)
    assert found["clock_ua_per_mhz"] == pytest.approx(0.08, rel=1e-2)
    assert found["cz_min_mv"] == pytest.approx(-50, rel=1e-6)


def test_standby_output_that_never_falls_reads_the_window_length():
    table = standby_table()
    table[:, 1] = TARGET
    found = modes.standby(table, {"target_v": TARGET})
    assert found["entry_us"] == pytest.approx(2.5)


def test_standby_needs_a_live_output_before_power_down():
    table = standby_table()
    table[:, 1] = 0.0
    with pytest.raises(BenchError, match="before power-down"):
        modes.standby(table, {"target_v": TARGET})


def wake_table(out_of):
    time = numpy.linspace(0, 24e-6, 48001)
    return numpy.column_stack([time, out_of(time)])


def pd_high(time):
    edges = [(0, 12e-6), (15e-6, 15.021e-6), (18e-6, 21e-6)]
    return numpy.any([(time >= low) & (time < high) for low, high in edges], axis=0)


def test_wake_figures_of_each_wake():
    def out_of(time):
        out = numpy.zeros_like(time)
        for first in (12e-6, 15.021e-6, 21e-6):
            after = time >= first
            out[after] = approach(time[after], 0.0, first, TARGET, 0.1e-6)
        return numpy.where(pd_high(time), 0.0, out)

    found = modes.wake(wake_table(out_of), {"target_v": TARGET})
    times = [value for name, _, value in found if name == "wake_up_us"]
    assert times == pytest.approx([0.1 * numpy.log(TARGET / modes.BAND)] * 3, rel=2e-3)
    assert [value for name, _, value in found if name == "overshoot_pct"] == [0, 0, 0]


def test_a_core_that_never_wakes_reads_the_run_length():
    found = modes.wake(wake_table(numpy.zeros_like), {"target_v": TARGET})
    assert [value for name, _, value in found if name == "wake_up_us"] == pytest.approx([2.995, 2.974, 3])


def range_table(gain2=TARGET, tau=0.1e-6):
    time = numpy.linspace(0, 8e-6, 16001)
    out = numpy.where(time < 3e-6, GAIN1, approach(time, GAIN1, 3e-6, gain2, tau))
    out = numpy.where(time < 5.5e-6, out, approach(time, gain2, 5.5e-6, GAIN1, 2 * tau))
    return numpy.column_stack([time, out])


def test_range_change_figures_in_both_directions():
    targets = {"target_gain1_v": GAIN1, "target_gain2_v": TARGET}
    found = modes.range_change(range_table(), targets)
    times = [value for name, _, value in found if name == "range_us"]
    step = TARGET - GAIN1
    assert times == pytest.approx([0.1 * numpy.log(step / modes.BAND), 0.2 * numpy.log(step / modes.BAND)],
                                  rel=2e-3)


def test_a_range_bit_that_never_arrives_fails():
    targets = {"target_gain1_v": GAIN1, "target_gain2_v": TARGET}
    assert modes.settle_time(*range_table(gain2=GAIN1).T, 3e-6, 5.495e-6, TARGET) == pytest.approx(2.495e-6)
    with pytest.raises(BenchError, match="not settled"):
        modes.range_change(range_table(gain2=GAIN1), targets)


# inputs that must fail

def test_targets_garbled_twice_or_missing(tmp_path):
    path = tmp_path / "targets.txt"
    path.write_text("target_v = 1.1\ntarget_v = 1.2\n")
    with pytest.raises(BenchError, match="twice"):
        modes.read_targets(path, ["target_v"])
    path.write_text("target_v = nan\n")
    with pytest.raises(BenchError, match="cannot read"):
        modes.read_targets(path, ["target_v"])
    path.write_text("other = 1\n")
    with pytest.raises(BenchError, match="no target_v"):
        modes.read_targets(path, ["target_v"])
    with pytest.raises(BenchError, match="cannot read"):
        modes.read_targets(tmp_path / "absent.txt", ["target_v"])


def test_missing_waveform_fails(tmp_path):
    (tmp_path / "wake_targets.txt").write_text(f"target_v = {TARGET}\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "modes.py"), "wake"],
                          capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 1
    assert "wake.dat" in done.stderr


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "range_targets.txt").write_text(f"target_gain1_v = {GAIN1}\ntarget_gain2_v = {TARGET}\n")
    (tmp_path / "range.dat").write_text(" time out\n 0 0.5\n 1e-9 zz\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "modes.py"), "range"],
                          capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 1
    assert "cannot read" in done.stderr
