"""PRBS7 source tests"""

import subprocess
import sys
from pathlib import Path

from hemlock.prbs import bit_sequence, photocurrent_points, prbs7

ROOT = Path(__file__).parents[1]


def test_period_and_ones():
    bits = prbs7(3 * 127)
    print(f"PRBS7 starts {''.join(map(str, bits[:16]))}, {sum(bits[:127])} ones in 127 bits")
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    assert all(bits[:127] != bits[shift:shift + 127] for shift in range(1, 127))
    assert bits[:7] == [1] * 7


def test_sequence():
    bits = bit_sequence()
    assert bits[:4] == [0] * 4
    assert bits[4:] == prbs7(254)


def test_points():
    bits = [0, 0, 1, 1, 1, 0, 1]
    points = photocurrent_points(bits, bit_period=4e-9, edge=0.3e-9, high=10e-6, dark=1e-9)
    expected = [
        (0.0, 1e-9),
        (8e-9, 1e-9), (8.3e-9, 10.001e-6),
        (20e-9, 10.001e-6), (20.3e-9, 1e-9),
        (24e-9, 1e-9), (24.3e-9, 10.001e-6),
    ]
    assert len(points) == len(expected)
    for (time, current), (want_time, want_current) in zip(points, expected):
        assert abs(time - want_time) < 1e-15
        assert abs(current - want_current) < 1e-15


def test_include_file(tmp_path):
    path = tmp_path / "build" / "eye" / "prbs7.inc"
    result = subprocess.run(
        [sys.executable, "-m", "hemlock.prbs", "--out", str(path)],
        cwd=ROOT, capture_output=True, text=True,
    )
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    lines = path.read_text().splitlines()
    assert lines[0].startswith("*") and lines[1].startswith("*")
    assert "python3 -m hemlock.prbs --out" in lines[1]
    assert lines[2] == "iph pd 0 PWL("
    assert all(line.startswith("+ ") for line in lines[3:])
    assert lines[-1].endswith(")")

    # Count one corner at the start and two at every change of bit
    bits = bit_sequence()
    changes = sum(bits[index] != bits[index - 1] for index in range(1, len(bits)))
    fields = " ".join(line[2:] for line in lines[3:]).rstrip(")").split()
    assert len(fields) == 2 * (1 + 2 * changes)
