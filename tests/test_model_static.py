import numpy as np
import pytest

import model
import model_static

VREF = 0.6
CODES = np.arange(16, 240)


def lsb(gain):
    return VREF * gain / 256


def outputs():
    return {gain: gain * VREF * CODES / 256 for gain in (1, 2)}


def moved(errors):
    # the transistors' outputs with the given errors in LSB, {gain: {code: error}}
    found = outputs()
    for gain, codes in errors.items():
        for code, error in codes.items():
            found[gain][code - 16] += error * lsb(gain)
    return found


# static_error

def test_static_error_of_one_code():
    found = model_static.static_error(moved({1: {200: -0.2}, 2: {100: 0.3}}), outputs(), VREF)
    assert sorted(found) == [1, 2]
    assert found[1][0] == pytest.approx(-0.2, rel=1e-6)
    assert found[1][1] == 200
    assert found[2][0] == pytest.approx(0.3, rel=1e-6)
    assert found[2][1] == 100


def test_static_error_of_identical_outputs_is_zero():
    found = model_static.static_error(outputs(), outputs(), VREF)
    assert found == {1: (0.0, 16), 2: (0.0, 16)}


@pytest.mark.parametrize("gain", [1, 2])
@pytest.mark.parametrize("first, second, code", [(0.3, -0.5, 180), (-0.5, 0.3, 50)])
def test_static_error_takes_the_largest(gain, first, second, code):
    found = model_static.static_error(moved({gain: {50: first, 180: second}}), outputs(), VREF)
    assert found[gain][0] == pytest.approx(-0.5, rel=1e-6)
    assert found[gain][1] == code
    assert found[3 - gain] == (0.0, 16)


@pytest.mark.parametrize("error", [0.4, -0.4])
def test_static_error_keeps_its_sign(error):
    found = model_static.static_error(moved({2: {239: error}}), outputs(), VREF)
    assert found[2] == (pytest.approx(error, rel=1e-6), 239)


def test_static_error_is_the_model_less_the_transistors():
    found = model_static.static_error(outputs(), moved({1: {16: 0.25}}), VREF)
    assert found[1] == (pytest.approx(-0.25, rel=1e-6), 16)


@pytest.mark.parametrize("which", ["model", "transistors"])
@pytest.mark.parametrize("gain", [1, 2])
def test_static_error_needs_both_gains(which, gain):
    partial = outputs()
    del partial[gain]
    pair = (partial, outputs()) if which == "model" else (outputs(), partial)
    with pytest.raises(ValueError, match=f"gain {gain}"):
        model_static.static_error(*pair, VREF)


@pytest.mark.parametrize("which", ["model", "transistors"])
@pytest.mark.parametrize("keep", [slice(1, None), slice(None, -1)])
def test_static_error_needs_every_code(which, keep):
    short = outputs()
    short[2] = short[2][keep]
    pair = (short, outputs()) if which == "model" else (outputs(), short)
    with pytest.raises(ValueError):
        model_static.static_error(*pair, VREF)


def test_static_error_rejects_outputs_of_two_dimensions():
    found = outputs()
    found[1] = found[1].reshape(2, -1)
    with pytest.raises(ValueError):
        model_static.static_error(found, outputs(), VREF)


@pytest.mark.parametrize("which", ["model", "transistors"])
@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_static_error_rejects_a_non_finite_output(which, bad):
    garbled = outputs()
    garbled[1][70] = bad
    pair = (garbled, outputs()) if which == "model" else (outputs(), garbled)
    with pytest.raises(ValueError, match="non-finite"):
        model_static.static_error(*pair, VREF)


# main

@pytest.fixture
def bench(tmp_path, monkeypatch):
    # the runs replaced by fixed outputs, so that main only compares them
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "netlist.spice"),
                        ("SIGNOFF_VREF", str(VREF)), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    osdi = tmp_path / "dac8.osdi"
    osdi.write_text("")
    monkeypatch.setattr(model, "OSDI", osdi)
    monkeypatch.setattr(model, "extract", lambda workdir, header, netlist: {})
    monkeypatch.setattr(model, "model_card", lambda params: ".model dac8model dac8")
    monkeypatch.setattr(model, "run_deck", lambda *args, **kwargs: "")

    def run(model_outputs, transistor_outputs):
        monkeypatch.setattr(model, "static_transfer", lambda *args, **kwargs: model_outputs)
        monkeypatch.setattr(model, "read_transfer", lambda path: transistor_outputs)
        return model_static.main()

    return run


@pytest.mark.parametrize("errors, worst", [({1: {40: 0.2}, 2: {200: -0.45}}, 0.45),
                                           ({1: {40: -0.45}, 2: {200: 0.2}}, 0.45)])
def test_main_gives_the_worst_of_both_gains(bench, capsys, errors, worst):
    assert bench(moved(errors), outputs()) == 0
    printed = capsys.readouterr().out
    figures = model.read_figures(printed, ["static_error_lsb"])
    assert figures["static_error_lsb"] == pytest.approx(worst, rel=1e-5)


def test_main_fails_on_garbled_outputs(bench, capsys):
    garbled = outputs()
    garbled[2][3] = np.nan
    assert bench(garbled, outputs()) == 1
    assert "non-finite" in capsys.readouterr().err


def test_main_needs_the_settings(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VREF", raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    assert model_static.main() == 2
    assert "SIGNOFF_VREF" in capsys.readouterr().err


def test_main_needs_the_compiled_model(bench, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(model, "OSDI", tmp_path / "missing.osdi")
    assert bench(outputs(), outputs()) == 2
    assert "not built" in capsys.readouterr().err
