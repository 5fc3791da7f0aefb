"""Fitted model bench"""
import re
from dataclasses import replace

import numpy as np
import pytest

from haadelta import fitted, model
from haadelta.bitstream import Conversion


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(fitted.BenchError, match="SIGNOFF_HEADER"):
        fitted.environment("SIGNOFF_HEADER")


def test_command_without_signoff_exits_nonzero(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert fitted.main(["snr"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_printed_figure_is_read():
    log = "gain at zero output 81.87 dB, at +0.2 V 80.1 dB, at -0.2 V 79.9 dB\n"
    assert fitted.printed(log, r"gain at zero output\s+([-+0-9.eE]+) dB", "ota_gain") == pytest.approx(81.87)


def test_missing_figure_fails():
    with pytest.raises(fitted.BenchError, match="ota_gain printed no line"):
        fitted.printed("gain_db = 80\n", r"gain at zero output\s+([-+0-9.eE]+) dB", "ota_gain")


def test_inline_leaves_out_listed_cells_and_keeps_the_top():
    text = fitted.inline(fitted.ROOT / "benches/step.sp")
    assert ".subckt modulator" in text
    assert ".subckt ota " not in text and ".subckt inverter" not in text
    assert "$ROOT" not in text


def test_inline_missing_file_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include $ROOT/benches/no_such_file.spice\n")
    with pytest.raises(OSError):
        fitted.inline(deck)


# step bench and the density bench's model figures

CASES = fitted.ROOT / "tests/cases"
PLANTED = model.Parameters(gain=0.3271, leak=2e-3, offset=1.3e-3, tilt=-4e-3, bow=-9e-3, slew=2e-3, skew=-3e-3,
                           swing=0.05)


def test_step_case_gives_back_its_planted_law():
    # tests/cases/step/generate.py wrote this run from PLANTED
    conversion, inputs, held = fitted.measure(CASES / "step/step.raw", fitted.STEP_CLOCKS)
    assert inputs == pytest.approx(np.repeat([0.772, 0.428, 0.524, 0.676], [13, 15, 10, 10]), abs=1e-12)

    # the case holds each V from the edge that starts a clock to the end of its hold
    assert held == pytest.approx(conversion.voltages, abs=1e-12)
    law = model.step_fit(held, conversion.bits, inputs, conversion.vrefp, conversion.vrefn)
    for name in ("gain", "leak", "offset", "tilt", "bow", "slew", "skew", "swing"):
        assert getattr(law, name) == pytest.approx(getattr(PLANTED, name), rel=1e-6), name


def model_conversions(parameters, fractions=(0.05, 0.1, 0.5, 0.9, 0.95)):
    conversions = []
    for fraction in fractions:
        vin = fitted.VREFN + fraction * (fitted.VREFP - fitted.VREFN)
        bits, voltages = model.simulate(vin, fitted.VREFP, fitted.VREFN, parameters, 128)
        conversions.append(Conversion(bits, float(voltages[-1]), vin, fitted.VREFP, fitted.VREFN,
                                      voltages=tuple(voltages)))
    return conversions


def printed_figures(text):
    return dict(re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE))


def test_one_step_error_of_the_law_itself_is_zero(capsys):
    conversions = model_conversions(PLANTED)
    fitted.one_step(conversions, [conversion.voltages for conversion in conversions], PLANTED)
    figures = printed_figures(capsys.readouterr().out)
    assert set(figures) == {"step_error_uv", "step_error_rms_uv"}
    assert all(abs(float(value)) < 1e-3 for value in figures.values())


def test_one_step_error_reads_a_planted_offset(capsys):
    # transistors 20 uV above the law at every step, and 30 uV more at 90% of span alone
    conversions = model_conversions(replace(PLANTED, offset=PLANTED.offset + 20e-6), (0.1, 0.5))
    conversions += model_conversions(replace(PLANTED, offset=PLANTED.offset + 50e-6), (0.9,))
    fitted.one_step(conversions, [conversion.voltages for conversion in conversions], PLANTED)
    output = capsys.readouterr().out
    assert "one-step error at 90.0%: +50.00 uV mean" in output
    figures = printed_figures(output)
    assert float(figures["step_error_uv"]) == pytest.approx(50, abs=1e-3)
    assert float(figures["step_error_rms_uv"]) == pytest.approx(np.sqrt((2 * 20**2 + 50**2) / 3), abs=1e-3)


def test_line_residual_is_unjudged_and_blind_to_the_leak(capsys):
    # a leak and a swing alone move the corrected estimates by the orbit, and the residual takes them out
    leaky = model.Parameters(leak=3e-3, swing=0.05)
    conversions = model_conversions(leaky)
    fitted.line_residual(conversions, [conversion.voltages for conversion in conversions], leaky)
    output = capsys.readouterr().out
    assert printed_figures(output) == {}
    assert "at most 0.00 uV" in output

    # a bow of the offset stays in it
    bowed = model.Parameters(bow=-9e-3)
    conversions = model_conversions(bowed)
    fitted.line_residual(conversions, [conversion.voltages for conversion in conversions], bowed)
    output = capsys.readouterr().out
    assert "at 5, 10, 50, 90, 95% of span" in output
    assert "at most 0.00 uV" not in output


def test_loop_fit_runs_once_for_both_benches(tmp_path, monkeypatch):
    header, calls = tmp_path / "header.spice", []
    header.write_text(".temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setattr(fitted, "loop_fit", lambda folder: calls.append(folder) or {"gain": 0.333})
    results = []
    for bench in ("density", "snr"):
        netlist = tmp_path / f"{bench}.spice"
        netlist.write_text(f"* The cells of bench {bench}\n.subckt ota a b\n.ends\n")
        monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
        directory = tmp_path / "spec" / bench / "tt_1p20V_27C_range_1"
        directory.mkdir(parents=True)
        results.append(fitted.shared_loop_fit(directory))
    assert len(calls) == 1
    assert results[0] == results[1] == {"gain": 0.333}


def test_loop_fit_runs_again_for_another_netlist(tmp_path, monkeypatch):
    header, calls = tmp_path / "header.spice", []
    header.write_text(".temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setattr(fitted, "loop_fit", lambda folder: calls.append(folder) or {"gain": 0.333})
    for index, bench in enumerate(("density", "snr")):
        netlist = tmp_path / f"{bench}.spice"
        netlist.write_text(f".subckt ota a b\nM{index} a b 0 0 nmos\n.ends\n")
        monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
        directory = tmp_path / "spec" / bench / "tt_1p20V_27C_range_1"
        directory.mkdir(parents=True)
        fitted.shared_loop_fit(directory)
    assert len(calls) == 2
