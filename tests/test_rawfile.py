from pathlib import Path

import numpy as np
import pytest

from blandtail import rawfile

CASES = Path(__file__).parent / "cases"


def write_raw(path, names, columns, complex_values=False, cut=0):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis",
              f"Flags: {'complex' if complex_values else 'real'}", f"No. Variables: {len(names)}",
              f"No. Points: {len(columns[0])}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    table = np.column_stack(columns)
    if complex_values:
        table = np.column_stack([part for column in table.T for part in (column.real, column.imag)])
    body = table.astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])


def test_real_plot_reads_back(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "a.raw", ["time", "v(tp)"], [time, 2 * time])
    plot = rawfile.last(tmp_path / "a.raw")
    assert plot["time"] == pytest.approx(time)
    assert plot["v(tp)"] == pytest.approx(2 * time)


def test_complex_plot_reads_back(tmp_path):
    frequency = np.array([1e3, 1e4, 1e5], dtype=complex)
    gain = np.array([10 + 1j, 5 - 2j, 1 - 3j])
    write_raw(tmp_path / "b.raw", ["frequency", "v(out)"], [frequency, gain], complex_values=True)
    plot = rawfile.last(tmp_path / "b.raw")
    assert plot["v(out)"] == pytest.approx(gain)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        rawfile.read(tmp_path / "none.raw")


def test_cut_file_fails(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "c.raw", ["time", "v(tp)"], [time, time], cut=8)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "c.raw")


def test_garbled_file_fails():
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(CASES / "garbled_raw.txt")


def test_empty_file_fails(tmp_path):
    (tmp_path / "d.raw").write_bytes(b"")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "d.raw")
