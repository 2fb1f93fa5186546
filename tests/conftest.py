"""Shared test inputs"""

import pytest


def single_pole_text():
    """An ascii raw file: an operating point, then 1000 / (1 + jf/1 MHz) at five frequencies."""
    header = "Title: single pole, gain 1000 at 1 MHz\nDate: none\n"
    text = header + (
        "Plotname: Operating Point\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n"
        "Variables:\n\t0\tv(out)\tvoltage\n\t1\ti(vdd)\tcurrent\n"
        "Values:\n 0\t3.500000000000000e-01\n\t-1.000000000000000e-03\n\n"
    )
    text += header + (
        "Plotname: AC Analysis\nFlags: complex\nNo. Variables: 2\nNo. Points: 5\n"
        "Variables:\n\t0\tfrequency\tfrequency\tgrid=3\n\t1\tv(out)\tvoltage\nValues:\n"
    )

    # Write each point of the pole
    for index, frequency in enumerate([1e4, 1e5, 1e6, 1e7, 1e8]):
        value = 1000 / (1 + 1j * frequency / 1e6)
        text += f" {index}\t{frequency:.15e},{0:.15e}\n\t{value.real:.15e},{value.imag:.15e}\n\n"
    return text


@pytest.fixture
def single_pole_raw(tmp_path):
    path = tmp_path / "single_pole.raw"
    path.write_text(single_pole_text())
    return path


@pytest.fixture
def garbled_header_raw(tmp_path):
    path = tmp_path / "garbled_header.raw"
    path.write_text(single_pole_text().replace("No. Variables: 2", "No. Variables: two"))
    return path
