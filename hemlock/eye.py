"""NRZ eye opening"""

import argparse
import sys

import numpy as np

from hemlock import prbs
from hemlock.rawfile import read_raw


def eye_openings(time, voltage, bit_period, first_edge, bits, skip_bits, phases=64, one_high=True):
    """Opening and swing (V) of the eye at each sampling phase across the bit.

    Bit k of bits occupies first_edge + k * bit_period to the next boundary, and
    phase p samples it at (p + 0.5) / phases of the way across.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage)
    if np.iscomplexobj(voltage):
        raise ValueError("the waveform is complex, a transient is needed")
    voltage = voltage.astype(float)
    bits = np.asarray(bits)
    if time.ndim != 1 or voltage.shape != time.shape or len(time) < 2:
        raise ValueError("time and voltage must be 1-D arrays of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ValueError("time or voltage holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    if bit_period <= 0 or phases < 1 or skip_bits < 0:
        raise ValueError("bit period and phases must be positive and skip_bits not negative")

    # Keep the bits after settling
    used = np.arange(skip_bits, len(bits))
    if len(used) == 0:
        raise ValueError(f"too few bits: {len(bits)} sent and {skip_bits} skipped")
    ones = bits[used] == 1
    if not ones.any():
        raise ValueError("no ones among the bits after skipping")
    if ones.all():
        raise ValueError("no zeros among the bits after skipping")

    # Sample every bit at every phase
    fractions = (np.arange(phases) + 0.5) / phases
    times = first_edge + (used[:, None] + fractions[None, :]) * bit_period
    if times.min() < time[0] or times.max() > time[-1]:
        raise ValueError(
            f"the record runs from {time[0]:g} to {time[-1]:g} s, "
            f"but bits {skip_bits} to {len(bits) - 1} span {times.min():g} to {times.max():g} s"
        )
    samples = np.interp(times, time, voltage)
    if not one_high:
        samples = -samples

    # Compare the ones and zeros at each phase
    opening = samples[ones].min(axis=0) - samples[~ones].max(axis=0)
    swing = samples[ones].mean(axis=0) - samples[~ones].mean(axis=0)
    return opening, swing


def eye_height_pct(time, voltage, bit_period, first_edge, bits, skip_bits, phases=64, one_high=True):
    """Best opening across the phases as a percentage of the swing there, negative when closed."""
    opening, swing = eye_openings(time, voltage, bit_period, first_edge, bits, skip_bits, phases, one_high)

    # Divide by the size of the swing, so that an inverted eye stays negative
    if not swing.any():
        raise ValueError("ones and zeros have the same mean at every phase")
    percent = np.full(phases, -np.inf)
    moving = swing != 0
    percent[moving] = 100 * opening[moving] / np.abs(swing[moving])
    return float(percent.max())


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m hemlock.eye", description=__doc__)
    parser.add_argument("rawfile", help="ngspice raw file with a transient plot")
    parser.add_argument("--signal", default="v(out)", help="vector to measure (default v(out))")
    parser.add_argument("--bit-ns", type=float, default=prbs.BIT_PERIOD * 1e9, help="bit period in ns (default 4)")
    parser.add_argument("--skip-bits", type=int, default=16, help="leading bits left out for settling (default 16)")
    parser.add_argument("--delay-ns", type=float, required=True, help="time of the first bit edge at the signal, ns")
    parser.add_argument("--phases", type=int, default=64, help="sampling phases across the bit (default 64)")
    parser.add_argument("--one-low", action="store_true", help="a one is the low level")
    options = parser.parse_args(arguments)

    try:
        plot = read_raw(options.rawfile, "transient")
        percent = eye_height_pct(
            plot["time"], plot[options.signal], options.bit_ns * 1e-9, options.delay_ns * 1e-9,
            prbs.bit_sequence(), options.skip_bits, options.phases, not options.one_low,
        )
    except ValueError as error:
        print(f"hemlock.eye: {error}", file=sys.stderr)
        return 1

    print(f"eye_height_pct = {percent:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
