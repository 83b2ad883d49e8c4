import numpy as np
import pytest

import datasheet_plots as plots
import linearity
import model_sweep

CODES = np.arange(linearity.FIRST_CODE, linearity.LAST_CODE + 1)
LSB = 0.6 / 256


def near(value, rel):
    return pytest.approx(value, rel=rel, abs=0)


def write_wrdata(path, scale, *vectors):
    rows = np.column_stack([column for vector in vectors for column in (scale, vector)])
    np.savetxt(path, rows, fmt="%.10e")
    return path


def two_pole(freq, dc_gain=1000.0, first=1e4, second=5e6):
    s = 1j * np.asarray(freq)
    loop = dc_gain / ((1 + s / first) * (1 + s / second))
    return 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop)))


def two_pole_crossover(dc_gain=1000.0, first=1e4, second=5e6):
    low, high = first, 1e10
    for _ in range(200):
        middle = np.sqrt(low * high)
        if two_pole([middle], dc_gain, first, second)[0][0] > 0:
            low = middle
        else:
            high = middle
    return low, 180 - np.degrees(np.arctan(low / first) + np.arctan(low / second))


# linearity_curves

def test_ideal_ramp_has_flat_curves():
    codes, dnl, inl, figures = plots.linearity_curves(0.01 + LSB * CODES)
    assert list(codes) == list(CODES)
    assert np.allclose(dnl, 0, atol=1e-9) and np.allclose(inl, 0, atol=1e-9)
    assert len(dnl) == len(CODES) - 1


@pytest.mark.parametrize("gain, bump", [(1, 0.3), (2, 0.3), (1, -0.4), (2, -0.4)])
def test_one_raised_code_in_the_curves(gain, bump):
    outputs = gain * LSB * CODES
    outputs[CODES == 100] += bump * gain * LSB
    codes, dnl, inl, figures = plots.linearity_curves(outputs)
    assert inl[codes == 100][0] == near(bump, 1e-6)
    assert dnl[codes[1:] == 100][0] == near(bump, 1e-6)
    assert dnl[codes[1:] == 101][0] == near(-bump, 1e-6)
    assert np.max(np.abs(inl)) == near(figures["inl_lsb"], 1e-9)


def test_gain_error_leaves_endpoint_inl_flat():
    codes, dnl, inl, _ = plots.linearity_curves(0.02 + 1.03 * LSB * CODES)
    assert np.allclose(dnl, 0, atol=1e-9) and np.allclose(inl, 0, atol=1e-9)


def test_bowed_transfer_reads_its_bow():
    bow = 0.5 * np.sin(np.pi * (CODES - CODES[0]) / (CODES[-1] - CODES[0]))
    codes, _, inl, figures = plots.linearity_curves(LSB * (CODES + bow))
    assert np.allclose(inl, bow, atol=1e-9)
    assert figures["inl_code"] == codes[np.argmax(bow)]


@pytest.mark.parametrize("outputs", [
    LSB * CODES[:-1],
    np.append(LSB * CODES, 1.0),
    np.where(CODES == 50, np.nan, LSB * CODES),
    -LSB * CODES,
    np.full(len(CODES), 0.3),
])
def test_linearity_curves_reject_a_bad_sweep(outputs):
    with pytest.raises(plots.PlotError):
        plots.linearity_curves(outputs)


# worst_corner

@pytest.mark.parametrize("inl, corner", [
    ({("tt", 1): 0.14, ("tt", 2): 0.09, ("fs_hot_low", 1): 0.80, ("fs_hot_low", 2): 0.67,
      ("ff_hot", 1): 0.24, ("ff_hot", 2): 0.10}, "fs_hot_low"),
    ({("ff_hot", 2): 0.10, ("ff_hot", 1): 0.24, ("fs_hot_low", 2): 0.67, ("fs_hot_low", 1): 0.80,
      ("tt", 2): 0.09, ("tt", 1): 0.14}, "fs_hot_low"),
    ({("tt", 1): 0.14, ("tt", 2): 0.09, ("ss_cold", 1): 0.11, ("ss_cold", 2): 0.95,
      ("ff_hot", 1): 0.90, ("ff_hot", 2): 0.10}, "ss_cold"),
    ({("tt", 1): 0.14, ("tt", 2): 0.09, ("ss_cold", 1): 0.95, ("ss_cold", 2): 0.11,
      ("ff_hot", 1): 0.10, ("ff_hot", 2): 0.90}, "ss_cold"),
    ({("tt", 1): 0.30, ("tt", 2): 0.09, ("ss_cold", 1): 0.11, ("ss_cold", 2): 0.12}, "tt"),
])
def test_worst_corner_takes_the_largest_inl_of_either_gain(inl, corner):
    assert plots.worst_corner(inl) == corner


@pytest.mark.parametrize("inl", [{}, {("tt", 1): 0.1, ("ss_cold", 1): np.nan}])
def test_worst_corner_rejects_missing_figures(inl):
    with pytest.raises(plots.PlotError):
        plots.worst_corner(inl)


# crossover

def test_crossover_of_a_two_pole_loop():
    freq = np.logspace(1, 9, 321)
    fc, margin = plots.crossover(freq, *two_pole(freq))
    wanted_fc, wanted_margin = two_pole_crossover()
    assert fc == near(wanted_fc, 2e-3)
    assert margin == pytest.approx(wanted_margin, abs=0.2)


def test_crossover_margin_falls_with_a_lower_second_pole():
    freq = np.logspace(1, 9, 321)
    _, wide = plots.crossover(freq, *two_pole(freq, second=20e6))
    _, narrow = plots.crossover(freq, *two_pole(freq, second=2e6))
    assert wide == pytest.approx(two_pole_crossover(second=20e6)[1], abs=0.2)
    assert narrow == pytest.approx(two_pole_crossover(second=2e6)[1], abs=0.2)
    assert narrow < wide


@pytest.mark.parametrize("order", [(-100.0, -140.0), (-140.0, -100.0)])
def test_crossover_takes_the_first_fall(order):
    freq = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])
    gain_db = np.array([-5.0, 10.0, -10.0, 10.0, -10.0, -30.0])
    phase = np.array([0.0, -90.0, order[0], -110.0, order[1], -180.0])
    fc, margin = plots.crossover(freq, gain_db, phase)
    assert fc == near(np.sqrt(1e4 * 1e5), 1e-9)
    assert margin == pytest.approx(180 + (-90.0 + order[0]) / 2, abs=1e-9)


@pytest.mark.parametrize("case", ["never", "short", "nan", "falling"])
def test_crossover_rejects_bad_loop_data(case):
    freq = np.logspace(1, 9, 321)
    gain_db, phase = two_pole(freq)
    if case == "never":
        gain_db = gain_db - 100
    elif case == "short":
        phase = phase[:-1]
    elif case == "nan":
        gain_db[100] = np.nan
    else:
        freq = freq[::-1]
    with pytest.raises(plots.PlotError):
        plots.crossover(freq, gain_db, phase)


# wrdata files

def test_read_loop_splits_the_codes(tmp_path):
    freq = np.logspace(1, 9, 50)
    vectors = [float(k) * np.ones_like(freq) + freq * 1e-12 * k for k in range(1, 7)]
    loops = plots.read_loop(write_wrdata(tmp_path / "loop.txt", freq, *vectors))
    assert set(loops) == {16, 128, 239}
    for k, code in enumerate((16, 128, 239)):
        scale, gain_db, phase = loops[code]
        assert np.allclose(scale, freq, rtol=1e-9)
        assert np.allclose(gain_db, vectors[2 * k], rtol=1e-9)
        assert np.allclose(phase, vectors[2 * k + 1], rtol=1e-9)


def test_read_waveforms_rejects_a_scale_that_differs(tmp_path):
    time = np.linspace(0, 20e-6, 100)
    rows = np.column_stack([time, time * 2, time * 1.01, time * 3, time, time * 4])
    np.savetxt(tmp_path / "startup.txt", rows)
    with pytest.raises(plots.PlotError):
        plots.read_waveforms(tmp_path / "startup.txt", 3)


@pytest.mark.parametrize("content", ["", "1 2 3 4\n2 3 4 5\n", "0 1\n1 nan\n2 3\n", "0 1\n1 x\n",
                                     "1 1\n0 2\n"])
def test_read_waveforms_rejects_a_garbled_file(tmp_path, content):
    (tmp_path / "step.txt").write_text(content)
    with pytest.raises(plots.PlotError):
        plots.read_waveforms(tmp_path / "step.txt", 1)


def test_read_waveforms_rejects_a_missing_file(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_waveforms(tmp_path / "step_model.txt", 1)


def test_sweep_file_needs_every_code(tmp_path):
    path = tmp_path / "tt_gain_1.txt"
    model_sweep.write_sweep(path, LSB * np.arange(256))
    assert np.allclose(model_sweep.read_result(path), LSB * np.arange(256))
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(model_sweep.SweepError):
        model_sweep.read_result(path)


# netlist of a run

def block(cell, ports, extracted):
    head = f"* {cell}, extracted by Magic\n" if extracted else ""
    return f"{head}.subckt {cell} {ports}\n.ends\n"


PORTS = {"ladder_switch": "d leg vref vdd vss",
         "r2r_ladder": "leg0 leg1 leg2 leg3 leg4 leg5 leg6 leg7 term lad vss",
         "gain_network": "out fb range vdd vss",
         "buffer_ota": "inp inn out vbp vdd vss",
         "bias_core": "vbp vdd vss"}


def blocks(extracted, leave_out=()):
    return "".join(block(cell, ports, cell in extracted) for cell, ports in PORTS.items()
                   if cell not in leave_out)


EXTRACTED = blocks(PORTS)
SCHEMATIC = blocks(())


@pytest.mark.parametrize("text, label", [
    (EXTRACTED, "extracted analog blocks"),
    (SCHEMATIC, "schematic analog blocks"),
    (blocks({"buffer_ota", "bias_core"}),
     "schematic ladder_switch, schematic r2r_ladder, schematic gain_network, extracted buffer_ota, "
     "extracted bias_core"),
    (blocks({"r2r_ladder"}),
     "schematic ladder_switch, extracted r2r_ladder, schematic gain_network, schematic buffer_ota, "
     "schematic bias_core"),
])
def test_core_netlist_names_how_the_core_was_simulated(tmp_path, text, label):
    (tmp_path / "cells.spice").write_text(text)
    assert plots.core_netlist(tmp_path) == label


@pytest.mark.parametrize("text", [None, blocks(PORTS, leave_out={"gain_network"}),
                                  blocks(PORTS, leave_out={"bias_core"})])
def test_core_netlist_needs_every_block(tmp_path, text):
    if text is not None:
        (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(plots.PlotError):
        plots.core_netlist(tmp_path)


def test_runs_of_one_plot_share_their_netlist(tmp_path):
    for name, text in (("tt", EXTRACTED), ("ss_cold", SCHEMATIC)):
        (tmp_path / name).mkdir()
        (tmp_path / name / "cells.spice").write_text(text)
    with pytest.raises(plots.PlotError):
        plots.netlist_of([tmp_path / "tt", tmp_path / "ss_cold"])


# sources and missing inputs

def test_sweep_source_names_the_parameter_folder(tmp_path):
    (tmp_path / "summary.csv").write_text(
        "corner,gain,parameters\ntt,1,build/model/tt/parameters.spice\n"
        "tt,2,build/model/tt/parameters.spice\nss_cold,1,build/model/ss_cold/parameters.spice\n")
    assert str(plots.sweep_source(tmp_path, "tt")) == "build/model/tt"
    with pytest.raises(plots.PlotError):
        plots.sweep_source(tmp_path, "ss_cold")


def test_linearity_runs_need_both_gains(tmp_path):
    for name in ("tt_gain_1", "tt_gain_2", "ss_cold_gain_1", "ss_cold_gain_1_sample_1"):
        (tmp_path / name).mkdir()
    with pytest.raises(plots.PlotError):
        plots.linearity_runs(tmp_path)
    (tmp_path / "ss_cold_gain_2").mkdir()
    assert set(plots.linearity_runs(tmp_path)) == {("tt", 1), ("tt", 2), ("ss_cold", 1), ("ss_cold", 2)}


def test_missing_run_fails(tmp_path):
    arguments = ["datasheet_plots", str(tmp_path / "run"), "--sweep", str(tmp_path / "sweep"),
                 "--out", str(tmp_path / "plots")]
    assert plots.main(arguments) == 1


def test_psrr_curves_of_each_corner_and_gain(tmp_path):
    freq = np.logspace(2, 7, 101)
    for corner, offset in (("tt", 0.0), ("ff_hot", -3.0), ("ss_cold", 5.0)):
        for gain in (1, 2):
            run = tmp_path / f"{corner}_gain_{gain}"
            run.mkdir()
            (run / "cells.spice").write_text(EXTRACTED)
            write_wrdata(run / "psrr.txt", freq, 80 - 20 * np.log10(freq / 100) + offset - gain)
    curves, caption = plots.load_psrr(tmp_path)
    assert set(curves) == {("tt", 1), ("tt", 2), ("ff_hot", 1), ("ff_hot", 2)}
    scale, rejection = curves[("ff_hot", 2)]
    assert np.interp(1e6, scale, rejection) == pytest.approx(80 - 80 - 3 - 2, abs=1e-6)
    assert "extracted analog blocks" in caption
    (tmp_path / "ff_hot_gain_2" / "psrr.txt").unlink()
    with pytest.raises(plots.PlotError):
        plots.load_psrr(tmp_path)
    (tmp_path / "ff_hot_gain_2" / "cells.spice").unlink()
    (tmp_path / "ff_hot_gain_2").rmdir()
    with pytest.raises(plots.PlotError, match="ff_hot in gain 2"):
        plots.load_psrr(tmp_path)
