"""Raw file reader tests"""

import numpy as np
import pytest

from hemlock.rawfile import RawFileError, read_plots, read_raw


def binary_raw(plotname, names, table):
    complex_data = np.iscomplexobj(table)
    lines = [
        "Title: test", "Date: none", f"Plotname: {plotname}",
        f"Flags: {'complex' if complex_data else 'real'}",
        f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Binary:")
    header = ("\n".join(lines) + "\n").encode()
    if complex_data:
        values = np.stack([table.real, table.imag], axis=-1)
    else:
        values = table
    return header + np.ascontiguousarray(values, dtype="<f8").tobytes()


def test_ascii_plots(single_pole_raw):
    plots = read_plots(single_pole_raw)
    print(f"read {len(plots)} plots: {[plot.plotname for plot in plots]}")
    assert [plot.plotname for plot in plots] == ["Operating Point", "AC Analysis"]

    operating = read_raw(single_pole_raw, "operating")
    assert operating["V(OUT)"][0] == pytest.approx(0.35)
    assert operating["i(vdd)"][0] == pytest.approx(-1e-3)

    ac = read_raw(single_pole_raw)
    assert ac.plotname == "AC Analysis"
    assert len(ac) == 5
    assert ac["frequency"].dtype == float
    assert ac["Frequency"] == pytest.approx([1e4, 1e5, 1e6, 1e7, 1e8])
    assert ac["v(out)"][2] == pytest.approx(500 - 500j)


def test_binary_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 7)
    real = np.column_stack([time, np.sin(time * 1e9), np.cos(time * 1e9)])
    frequency = np.logspace(3, 9, 13)
    response = 1 / (1 + 1j * frequency / 1e6)
    complex_table = np.column_stack([frequency + 0j, response])
    path = tmp_path / "two.raw"
    path.write_bytes(
        binary_raw("Transient Analysis", ["time", "v(a)", "v(b)"], real)
        + binary_raw("AC Analysis", ["frequency", "v(a)"], complex_table)
    )

    transient = read_raw(path, "transient")
    ac = read_raw(path)
    print(f"binary round trip: {len(transient)} and {len(ac)} points")
    assert np.array_equal(transient["v(b)"], real[:, 2])
    assert np.array_equal(ac["frequency"], frequency)
    assert np.array_equal(ac["V(a)"], response)
    assert read_raw(path, 0).plotname == "Transient Analysis"


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="can't read"):
        read_raw(tmp_path / "absent.raw")


def test_truncated_binary(tmp_path):
    table = np.column_stack([np.arange(10.0), np.arange(10.0) ** 2])
    whole = binary_raw("Transient Analysis", ["time", "v(out)"], table)
    path = tmp_path / "cut.raw"

    # Cut in the data block, at a value boundary and inside a value
    for cut in (8, 16, 3):
        path.write_bytes(whole[:-cut])
        with pytest.raises(RawFileError, match="truncated"):
            read_raw(path)

    # Cut inside the header
    path.write_bytes(whole[:60])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)
    print("truncated binary files are refused")


def test_binary_block_too_long(tmp_path):
    table = np.column_stack([np.arange(4.0), np.arange(4.0)])
    path = tmp_path / "long.raw"
    path.write_bytes(binary_raw("Transient Analysis", ["time", "v(out)"], table) + bytes(8))
    with pytest.raises(RawFileError, match="does not match the header"):
        read_raw(path)


def test_garbled_ascii_header(garbled_header_raw):
    with pytest.raises(RawFileError, match="No. Variables"):
        read_raw(garbled_header_raw)
    print("a header with 'No. Variables: two' is refused")


@pytest.mark.parametrize("old, new", [
    ("Plotname: AC Analysis", "Plotnme: AC Analysis"),
    ("Flags: complex", "Flags: complicated"),
    ("\t1\tv(out)\tvoltage", "\t2\tv(out)\tvoltage"),
    ("\t1\tv(out)\tvoltage", "\t1\tv(out)"),
    ("No. Points: 5", "No. Points: 6"),
    ("No. Points: 5", "No. Points: 4"),
    ("9.900990099009900e+02,-9.900990099009901e+01", "9.900990099009900e+02"),
    ("5.000000000000000e+02,", "5.00000000000x000e+02,"),
    (" 3\t", " 7\t"),
])
def test_garbled_ascii(tmp_path, single_pole_raw, old, new):
    text = single_pole_raw.read_text()
    assert old in text
    path = tmp_path / "garbled.raw"
    path.write_text(text.replace(old, new))
    with pytest.raises(RawFileError):
        read_plots(path)


def test_truncated_ascii(tmp_path, single_pole_raw):
    text = single_pole_raw.read_text()
    path = tmp_path / "cut.raw"
    path.write_text(text[: text.rindex(" 4\t")])
    with pytest.raises(RawFileError, match="promises"):
        read_raw(path)


def test_unknown_names(single_pole_raw):
    plot = read_raw(single_pole_raw)
    with pytest.raises(RawFileError, match="v\\(in\\)"):
        plot["v(in)"]
    with pytest.raises(RawFileError, match="no plot named"):
        read_raw(single_pole_raw, "transient")
    with pytest.raises(RawFileError, match="no plot 2"):
        read_raw(single_pole_raw, 2)
    assert issubclass(RawFileError, ValueError)
