"""Eye opening tests"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hemlock.eye import eye_height_pct, eye_openings
from hemlock.prbs import bit_sequence

ROOT = Path(__file__).parents[1]
BIT = 4e-9
EDGE = 0.6e-9
SKIP = 16


def levels(bits):
    """1.0 and 0.0 V, pulled 0.1 V toward the previous bit after a change."""
    bits = np.asarray(bits)
    previous = np.concatenate([[bits[0]], bits[:-1]])
    return np.where(bits == 1, 1.0, 0.0) + np.where(bits != previous, 0.1 - 0.2 * bits, 0.0)


def waveform(bits, delay, step=5e-12):
    """NRZ waveform with linear edges centred on the bit boundaries, sampled every step."""
    level = levels(bits)
    corner_times = [0.0]
    corner_volts = [level[0]]
    for index, value in enumerate(level):
        corner_times += [delay + index * BIT + EDGE / 2, delay + (index + 1) * BIT - EDGE / 2]
        corner_volts += [value, value]
    end = delay + (len(bits) + 1) * BIT
    corner_times.append(end)
    corner_volts.append(level[-1])
    time = np.arange(0, end, step)
    return time, np.interp(time, corner_times, corner_volts)


def expected_pct(bits):
    used = np.asarray(bits[SKIP:])
    level = levels(bits)[SKIP:]
    return 100 * (0.9 - 0.1) / (level[used == 1].mean() - level[used == 0].mean())


def test_known_opening():
    bits = bit_sequence()
    time, voltage = waveform(bits, 0.0)
    percent = eye_height_pct(time, voltage, BIT, 0.0, bits, SKIP)
    expected = expected_pct(bits)
    print(f"known eye: {percent:.4f} % against {expected:.4f} %")
    assert percent == pytest.approx(expected, abs=1e-6)
    assert 70 < expected < 90


def test_opening_in_volts():
    bits = bit_sequence()
    time, voltage = waveform(bits, 0.0)
    opening, swing = eye_openings(time, 0.5 * voltage, BIT, 0.0, bits, SKIP)
    best = np.argmax(opening)
    assert len(opening) == 64
    assert opening[best] == pytest.approx(0.4, abs=1e-9)
    assert 100 * opening[best] / swing[best] == pytest.approx(expected_pct(bits), abs=1e-6)


def test_inverted_bits():
    bits = bit_sequence()
    inverted = [1 - bit for bit in bits]
    time, voltage = waveform(inverted, 0.0)
    percent = eye_height_pct(time, voltage, BIT, 0.0, bits, SKIP)
    print(f"inverted bits: {percent:.2f} %")
    assert percent < 0


def test_one_low():
    bits = bit_sequence()
    time, voltage = waveform(bits, 0.0)
    percent = eye_height_pct(time, 1.8 - voltage, BIT, 0.0, bits, SKIP, one_high=False)
    assert percent == pytest.approx(expected_pct(bits), abs=1e-6)
    assert eye_height_pct(time, 1.8 - voltage, BIT, 0.0, bits, SKIP) < 0


def test_delay():
    bits = bit_sequence()
    delay = 3.3 * BIT
    time, voltage = waveform(bits, delay)
    right = eye_height_pct(time, voltage, BIT, delay, bits, SKIP)
    assert right == pytest.approx(expected_pct(bits), abs=1e-6)
    for wrong in (0.0, delay - 2 * BIT, delay - BIT, delay + BIT):
        percent = eye_height_pct(time, voltage, BIT, wrong, bits, SKIP)
        print(f"delay {wrong * 1e9:.1f} ns against {delay * 1e9:.1f} ns: {percent:.1f} %")
        assert percent < 0


def test_refused_input():
    bits = bit_sequence()
    time, voltage = waveform(bits, 0.0)
    with pytest.raises(ValueError, match="too few bits"):
        eye_height_pct(time, voltage, BIT, 0.0, bits, len(bits))
    with pytest.raises(ValueError, match="no zeros"):
        eye_height_pct(time, voltage, BIT, 0.0, [0] * 4 + [1] * 8, 4)
    with pytest.raises(ValueError, match="no ones"):
        eye_height_pct(time, voltage, BIT, 0.0, [0] * 12, 4)
    with pytest.raises(ValueError, match="record runs"):
        eye_height_pct(time[: len(time) // 2], voltage[: len(time) // 2], BIT, 0.0, bits, SKIP)
    with pytest.raises(ValueError, match="same mean"):
        eye_height_pct(time, np.zeros_like(time), BIT, 0.0, bits, SKIP)


def run_eye(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "hemlock.eye", *arguments],
        cwd=ROOT, capture_output=True, text=True,
    )


def test_command_errors(tmp_path, garbled_header_raw):
    missing = run_eye(str(tmp_path / "absent.raw"), "--delay-ns", "0")
    print(f"missing file: exit {missing.returncode}, {missing.stderr.strip()}")
    assert missing.returncode != 0
    assert missing.stdout == ""
    assert "absent.raw" in missing.stderr

    garbled = run_eye(str(garbled_header_raw), "--delay-ns", "0")
    assert garbled.returncode != 0
    assert garbled.stdout == ""
    assert "No. Variables" in garbled.stderr
