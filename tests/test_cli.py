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


def test_density():
    result = run("density", str(CASES / "density"), "--clocks", "8")
    assert result.returncode == 0
    assert "input 90.4%: 7 ones of 8, error -2.90% of span" in result.stdout
    assert figures(result.stdout) == [("error_pct", "2.9000"), ("span_error_pct", "4.8000")]


@pytest.mark.parametrize("gain, offset", [(None, "5.0000"), ("1/2", "3.3333")])
def test_offset_from_signoff_dir(gain, offset):
    result = run("offset", "--clocks", "8", *(["--gain", gain] if gain else []), directory=CASES / "offset")
    assert result.returncode == 0
    assert figures(result.stdout) == [("offset_mv", offset)]


@pytest.mark.parametrize("bench, setup, message", [
    ("offset", None, "cannot read raw file"),
    ("density", None, "no input_\\*.raw files"),
    ("density", "truncate", "truncated"),
    ("offset", "default clocks", "129 are needed"),
    ("frame", "short frame", "1024 are needed"),
])
def test_failure_exits_non_zero(tmp_path, bench, setup, message):
    source = CASES / "offset/offset.raw"
    if setup == "truncate":
        (tmp_path / "input_50.raw").write_bytes(source.read_bytes()[:-100])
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
