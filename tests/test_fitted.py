"""Fitted model bench"""
import pytest

from haadelta import fitted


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
