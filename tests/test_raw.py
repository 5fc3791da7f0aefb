"""Raw file reader tests"""
from pathlib import Path

import numpy as np
import pytest

from haadelta import RawFileError, read_plots, read_raw

CASES = Path(__file__).parent / "cases"


def test_binary_and_ascii_agree():
    binary = read_raw(CASES / "ascii/short.raw")
    text = read_raw(CASES / "ascii/short_ascii.raw")
    assert sorted(binary) == sorted(text)
    assert len(binary) == 9 and len(binary["time"]) > 100
    for name in binary:
        np.testing.assert_allclose(text[name], binary[name], rtol=1e-14, atol=1e-24)


def test_named_plot():
    path = CASES / "ascii/short_ascii.raw"
    plots = read_plots(path.read_bytes())
    assert [name for name, _ in plots] == ["Operating Point", "Transient Analysis"]
    assert read_raw(path, plot="operating point")["v(vin_src)"] == pytest.approx([0.7])
    with pytest.raises(RawFileError, match="no plot named 'AC Analysis'"):
        read_raw(path, plot="AC Analysis")


@pytest.mark.parametrize("name", ["density/input_50.raw", "ascii/short_ascii.raw"])
def test_truncated_file(tmp_path, name):
    data = (CASES / name).read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[: len(data) * 2 // 3])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


@pytest.mark.parametrize("old, new, message", [
    (b"No. Points:", b"No. Points;", "garbled header line"),
    (b"No. Variables: 9", b"No. Variables: nine", "garbled variable or point count"),
    (b"Plotname: Transient", b"Plot\xff\xfe: Transient", "non-text bytes"),
])
def test_garbled_header(tmp_path, old, new, message):
    path = tmp_path / "garbled.raw"
    path.write_bytes((CASES / "density/input_50.raw").read_bytes().replace(old, new, 1))
    with pytest.raises(RawFileError, match=message):
        read_raw(path)


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="cannot read raw file"):
        read_raw(tmp_path / "absent.raw")
