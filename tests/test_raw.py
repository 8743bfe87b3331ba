from pathlib import Path

import numpy as np
import pytest

from ibazo import raw

CASES = Path(__file__).resolve().parent / "cases"


def test_ascii_and_binary_agree():
    binary = raw.read_transient(CASES / "short_binary.raw")
    text = raw.read_transient(CASES / "short_ascii.raw")
    assert binary.names == text.names
    for name in binary.names:
        assert np.allclose(binary[name], text[name], rtol=1e-12, atol=1e-15)


def test_names_are_normalised():
    plot = raw.read_transient(CASES / "short_binary.raw")
    assert "on" in plot and "V(ON)" in plot
    assert np.array_equal(plot["v(on)"], plot["on"])


def test_missing_node_fails():
    plot = raw.read_transient(CASES / "short_binary.raw")
    with pytest.raises(raw.RawError, match="node vpr"):
        plot["vpr"]


@pytest.mark.parametrize(
    "name, message",
    [
        ("ramps_truncated.raw", "ends after"),
        ("ramps_garbled.raw", "garbled"),
        ("no_such_file.raw", "cannot read"),
    ],
)
def test_bad_files_fail(name, message):
    with pytest.raises(raw.RawError, match=message):
        raw.read(CASES / name)


def test_garbled_number_fails(tmp_path):
    text = (CASES / "short_ascii.raw").read_text()
    broken = tmp_path / "broken.raw"
    broken.write_text(text.replace("e-", "x-", 1).replace("\t0.000000000000000e+00", "\tnot-a-number", 3))
    with pytest.raises(raw.RawError, match="garbled"):
        raw.read(broken)


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(raw.RawError, match="empty"):
        raw.read(empty)
