"""Receiving channel beside a switching neighbour"""

import argparse
import sys

import numpy as np
from scipy.signal import bessel, lsim

from hemlock.rawfile import read_raw

BIT_RATE = 250e6

# Windows after each of the neighbour's events, s
FC_WINDOW = 200e-9
OFF_WINDOW = 600e-9


def reference_filter(time, values, bit_rate=BIT_RATE):
    """The waveform through the reference receiver, a fourth-order Bessel-Thomson
    low pass at 0.75 times the bit rate, starting from its first value at rest."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values)
    if np.iscomplexobj(values):
        raise ValueError("the waveform is complex, a transient is needed")
    values = values.astype(float)
    if time.ndim != 1 or values.shape != time.shape or len(time) < 3:
        raise ValueError("time and values must be 1-D arrays of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("time or values hold a value that is not finite")
    steps = np.diff(time)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-3 * steps.mean():
        raise ValueError("time must rise in equal steps; linearize the transient first")

    # Filter the change from the first value, so that the filter starts settled
    numerator, denominator = bessel(4, 2 * np.pi * 0.75 * bit_rate, analog=True, norm="mag")
    _, output, _ = lsim((numerator, denominator), values - values[0], time)
    return output + values[0]


def level(time, values, start, stop):
    """Mean over a window."""
    inside = (time >= start) & (time < stop)
    if not inside.any():
        raise ValueError(f"no sample between {start:.4g} and {stop:.4g} s")
    return float(values[inside].mean())


def excursion(time, values, start, stop, reference):
    """Largest departure from reference within a window, either sign."""
    inside = (time >= start) & (time < stop)
    if not inside.any():
        raise ValueError(f"no sample between {start:.4g} and {stop:.4g} s")
    return float(np.abs(values[inside] - reference).max())


def figures(time, signal, t_enable, t_fc, t_off, transimpedance, t_enable2=None, t_off2=None):
    """Shift while the neighbour is on and excursions at its wake, FC fall and
    power-down, and through a second wake cut short at t_off2, each referred to
    the input in uA, on the receiver's output."""
    if not transimpedance > 0:
        raise ValueError("the transimpedance must be positive")
    events = [t_enable, t_fc, t_off] + ([t_enable2, t_off2] if t_enable2 is not None else [])
    if any(later <= earlier for earlier, later in zip(events, events[1:])):
        raise ValueError("the events must come in the order enable, FC fall, power-down, enable, cut")
    seen = reference_filter(time, signal)
    before = level(time, seen, t_enable - 100e-9, t_enable)
    on = level(time, seen, t_off - 200e-9, t_off)
    scale = 1e6 / transimpedance
    result = {
        "shift": abs(on - before) * scale,
        "wake": excursion(time, seen, t_enable, t_fc, before) * scale,
        "fc": excursion(time, seen, t_fc, t_fc + FC_WINDOW, before) * scale,
        "off": excursion(time, seen, t_off, t_off + OFF_WINDOW, on) * scale,
    }
    if t_enable2 is not None:
        again = level(time, seen, t_enable2 - 100e-9, t_enable2)
        result["cut"] = excursion(time, seen, t_enable2, t_off2 + OFF_WINDOW, again) * scale
    return result


def constant(plot, name):
    """A scalar that the bench wrote as a vector of equal values."""
    values = np.real(np.asarray(plot[name]))
    if not np.all(values == values[0]):
        raise ValueError(f"{name} is not a constant vector")
    return float(values[0])


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m hemlock.neighbour", description=__doc__)
    parser.add_argument("rawfile", help="the neighbour bench's raw file")
    options = parser.parse_args(arguments)

    try:
        plot = read_raw(options.rawfile, "transient")
        time = np.real(np.asarray(plot["time"]))
        events = [constant(plot, f"{name}_vec") for name in ("t_en", "t_fc", "t_off", "t_en2", "t_off2")]
        results = {}
        for signal, gain, suffix in (("diff", "zt_diff_ohm", ""), ("single", "zt_out_ohm", "_out")):
            t_enable, t_fc, t_off, t_enable2, t_off2 = events
            results[suffix] = figures(time, plot[signal], t_enable, t_fc, t_off,
                                      constant(plot, gain.replace("_ohm", "_vec")), t_enable2, t_off2)
    except ValueError as error:
        print(f"hemlock.neighbour: {error}", file=sys.stderr)
        return 1

    # Print the receiver-band figures
    band = results[""]
    print(f"band_shift_ua = {band['shift']:.5g}")
    for event in ("wake", "fc", "off", "cut"):
        print(f"band_excursion_{event}_ua = {band[event]:.5g}")
    print(f"band_excursion_ua = {max(band[event] for event in ('wake', 'fc', 'off', 'cut')):.5g}")
    single = results["_out"]
    print(f"band_excursion_out_ua = {max(single[event] for event in ('wake', 'fc', 'off', 'cut')):.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
