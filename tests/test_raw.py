import os

import numpy as np
import pytest

from tavmeas.raw import RawError, read_raw, signal


def write_binary(path, names, rows):
    header = [
        "Title: case", "Plotname: Transient Analysis", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode())
        handle.write(np.asarray(rows, dtype="<f8").tobytes())


def test_binary_raw_round_trip(tmp_path):
    path = os.path.join(tmp_path, "case.raw")
    write_binary(path, ["time", "v(out)", "xdut.vm1"], [[0, 1.0, 1.6], [1e-9, 2.0, 1.7]])
    waves = read_raw(path)
    assert list(signal(waves, "v(out)")) == [1.0, 2.0]
    assert list(signal(waves, "XDUT.VM1")) == [1.6, 1.7]
    assert list(signal(waves, "0")) == [0.0, 0.0]


def test_ascii_raw(tmp_path):
    path = os.path.join(tmp_path, "case.raw")
    with open(path, "w") as handle:
        handle.write("Title: case\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
                     "\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n0\t0.0\n\t3.0\n1\t1e-9\n\t4.0\n")
    assert list(read_raw(path)["a"]) == [3.0, 4.0]


def test_short_data_fails(tmp_path):
    path = os.path.join(tmp_path, "case.raw")
    write_binary(path, ["time", "v(out)"], [[0, 1.0], [1e-9, 2.0]])
    with open(path, "rb") as handle:
        content = handle.read()
    with open(path, "wb") as handle:
        handle.write(content[:-8])
    with pytest.raises(RawError):
        read_raw(path)


def test_missing_file_and_missing_signal_fail(tmp_path):
    with pytest.raises(OSError):
        read_raw(os.path.join(tmp_path, "none.raw"))
    path = os.path.join(tmp_path, "case.raw")
    write_binary(path, ["time", "v(out)"], [[0, 1.0]])
    with pytest.raises(RawError):
        signal(read_raw(path), "lx")


@pytest.mark.parametrize("text", [
    "Title: case\nNo. Points: 2\nBinary:\n",
    # a variable list cut short
    "Title: case\nNo. Variables: 3\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(lx)\tvoltage",
])
def test_garbled_header_fails(tmp_path, text):
    path = os.path.join(tmp_path, "case.raw")
    with open(path, "w") as handle:
        handle.write(text)
    with pytest.raises(RawError):
        read_raw(path)
