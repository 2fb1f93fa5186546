"""Datasheet plots"""

import argparse
import sys
from pathlib import Path

import numpy as np

from hemlock.rawfile import RawFileError, read_raw


def eye_diagram(raw, png, bit_ns=4.0, delay_ns=0.5, skip_bits=16, title=""):
    """Overlay two-bit windows of v(out) after the settling bits."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plot = read_raw(raw, "transient")
    time_ns = np.real(plot["time"]) * 1e9
    volts = np.real(plot["v(out)"])
    start = delay_ns + skip_bits * bit_ns
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=110)

    # Fold the record into two-bit windows
    while start + 2 * bit_ns <= time_ns[-1]:
        window = (time_ns >= start) & (time_ns <= start + 2 * bit_ns)
        axes.plot(time_ns[window] - start, volts[window], color="tab:blue", linewidth=0.5, alpha=0.4)
        start += bit_ns
    axes.set_xlabel("time in two bits (ns)")
    axes.set_ylabel("OUT (V)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)


def transimpedance(raws, png, title=""):
    """|OUT / photocurrent| in dBohm against frequency, one curve a run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=110)
    for label, raw in raws:
        plot = read_raw(raw, "ac")
        frequency = np.real(plot["frequency"])
        axes.semilogx(frequency, 20 * np.log10(np.abs(plot["v(out)"])), label=label)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dBohm)")
    axes.set_ylim(40, 80)
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m hemlock.plot", description=__doc__)
    parser.add_argument("kind", choices=["eye", "ac"])
    parser.add_argument("png")
    parser.add_argument("raws", nargs="+", help="raw files; for ac, LABEL=PATH")
    parser.add_argument("--title", default="")
    options = parser.parse_args(arguments)
    try:
        if options.kind == "eye":
            eye_diagram(options.raws[0], options.png, title=options.title)
        else:
            transimpedance([item.split("=", 1) for item in options.raws], options.png, title=options.title)
    except (RawFileError, KeyError, ValueError) as error:
        print(f"hemlock.plot: {error}", file=sys.stderr)
        return 1
    print(f"wrote {options.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
