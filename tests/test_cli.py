"""Bench post script tests"""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests/cases"


def run(*arguments, directory=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if directory:
        environment["SIGNOFF_DIR"] = str(directory)
    result = subprocess.run([sys.executable, "-m", "haadelta", *arguments], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def figures(text):
    return re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)


@pytest.mark.parametrize("gain, offset, step", [(None, "5.0000", "1.6667"), ("1/2", "3.3333", "35.0000")])
def test_offset_from_signoff_dir(gain, offset, step):
    # the case integrates vin plus 5 mV with a gain of 1/3, so each step is 1/3 of 5 mV off at that gain,
    # and at a stated gain of 1/2 each is also off by a sixth of the 0.2 V between vin and its reference
    result = run("offset", "--clocks", "8", *(["--gain", gain] if gain else []), directory=CASES / "offset")
    assert result.returncode == 0
    assert figures(result.stdout) == [("offset_mv", offset), ("hold_mv", "0.0000"), ("step_mv", step)]


def test_convert_prints_the_loop_check(tmp_path):
    (tmp_path / "convert.raw").write_bytes((CASES / "glitch/input_60.raw").read_bytes())
    result = run("convert", str(tmp_path), "--clocks", "8")
    assert result.returncode == 0
    assert ("hold_mv", "20.0000") in figures(result.stdout)
    assert ("step_mv", "20.0000") in figures(result.stdout)


@pytest.mark.parametrize("bench, setup, message", [
    ("offset", None, "cannot read raw file"),
    ("convert", "truncate", "truncated"),
    ("offset", "default clocks", "129 are needed"),
    ("frame", "short frame", "1024 are needed"),
])
def test_failure_exits_non_zero(tmp_path, bench, setup, message):
    source = CASES / "offset/offset.raw"
    if setup == "truncate":
        (tmp_path / "convert.raw").write_bytes(source.read_bytes()[:-100])
    if setup == "default clocks":
        (tmp_path / "offset.raw").write_bytes(source.read_bytes())
    if setup == "short frame":
        (tmp_path / "frame.raw").write_bytes(source.read_bytes())
    result = run(bench, str(tmp_path))
    assert result.returncode != 0
    assert re.search(message, result.stderr)
    assert figures(result.stdout) == []


def test_missing_directory():
    result = run("offset")
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
