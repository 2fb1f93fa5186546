"""Raw files and eye figures from ngspice runs"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hemlock.rawfile import RawFileError, read_raw
from hemlock.response import bandwidth_3db, fit_single_pole

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
POLE = 1 / (2 * np.pi * 1e3 * 1e-12)


def run_ngspice(folder, deck, ascii=False):
    """Run deck in folder with one thread and return the raw file."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    shutil.copy(deck, folder)
    raw = folder / (deck.stem + ".raw")
    environment = dict(os.environ)
    if ascii:
        environment["SPICE_ASCIIRAWFILE"] = "1"
    result = subprocess.run(
        ["ngspice", "-b", "-r", raw.name, deck.name],
        cwd=folder, capture_output=True, text=True, env=environment,
    )
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert raw.exists(), "ngspice wrote no raw file"
    return raw


@pytest.mark.parametrize("ascii", [False, True], ids=["binary", "ascii"])
def test_rc_lowpass(tmp_path, ascii):
    raw = run_ngspice(tmp_path, CASES / "rc_lowpass.cir", ascii)

    ac = read_raw(raw, "ac")
    frequency = ac["frequency"]
    response = ac["v(out)"] / ac["v(in)"]
    gain, pole = fit_single_pole(frequency, response)
    bandwidth = bandwidth_3db(frequency, response, 1e6)
    print(f"{raw.name}: {len(ac)} AC points, pole {pole / 1e6:.2f} MHz, "
          f"bandwidth {bandwidth / 1e6:.2f} MHz against {POLE / 1e6:.2f} MHz")
    assert len(ac) == 101
    assert frequency[0] == pytest.approx(1e6) and frequency[-1] == pytest.approx(1e11)
    assert abs(pole / POLE - 1) < 0.01
    assert abs(bandwidth / POLE - 1) < 0.01
    assert gain == pytest.approx(1, rel=1e-3)

    # Check the step at 1 ns one time constant later
    transient = read_raw(raw)
    time = transient["TIME"]
    assert transient.plotname == "Transient Analysis"
    assert time[0] == 0 and time[-1] == pytest.approx(10e-9)
    assert np.interp(2.01e-9, time, transient["v(out)"]) == pytest.approx(1 - np.exp(-1), abs=0.01)


def test_truncated_ngspice_raw(tmp_path):
    raw = run_ngspice(tmp_path, CASES / "rc_lowpass.cir")
    data = raw.read_bytes()
    raw.write_bytes(data[: len(data) - 100])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(raw, "ac")


def test_eye_command(tmp_path):
    made = subprocess.run(
        [sys.executable, "-m", "hemlock.prbs", "--out", str(tmp_path / "prbs7.inc")],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert made.returncode == 0, made.stderr
    raw = run_ngspice(tmp_path, CASES / "eye_rc.cir")

    def eye(*arguments):
        return subprocess.run(
            [sys.executable, "-m", "hemlock.eye", str(raw), "--bit-ns", "4", "--skip-bits", "16", *arguments],
            cwd=ROOT, capture_output=True, text=True,
        )

    # Measure OUT, which rises with photocurrent
    out = eye("--signal", "v(out)", "--delay-ns", "0")
    print(f"eye of v(out): {out.stdout.strip()}")
    assert out.returncode == 0, out.stderr
    name, equals, value = out.stdout.strip().partition(" = ")
    assert out.stdout.count("\n") == 1 and name == "eye_height_pct" and equals
    assert 90 < float(value) <= 100

    # Measure the photodiode node, which falls
    node = eye("--signal", "V(PD)", "--delay-ns", "0")
    assert node.returncode == 0, node.stderr
    assert float(node.stdout.split("=")[1]) < 0

    shifted = eye("--signal", "v(out)", "--delay-ns", "8")
    assert float(shifted.stdout.split("=")[1]) < 0

    for arguments in (["--signal", "v(nowhere)", "--delay-ns", "0"],
                      ["--signal", "v(out)", "--delay-ns", "40"],
                      ["--signal", "v(out)", "--delay-ns", "0", "--skip-bits", "258"]):
        failed = eye(*arguments)
        print(f"{' '.join(arguments)}: exit {failed.returncode}, {failed.stderr.strip()}")
        assert failed.returncode != 0 and failed.stdout == "" and failed.stderr
