"""Datasheet plots and records"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from hemlock.rawfile import RawFileError, read_raw

# Datasheet figures are 800 by 500 pixels
DATASHEET_SIZE = (8, 5)
DATASHEET_DPI = 100

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
ERROR_LINE = re.compile(r"\berror\b", re.IGNORECASE)


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _datasheet_figure(rows=1, columns=1, **options):
    plt = _pyplot()
    return plt.subplots(rows, columns, figsize=DATASHEET_SIZE, dpi=DATASHEET_DPI, **options)


def _plain_log_labels(axes):
    from matplotlib.ticker import FuncFormatter

    # Label 1, 2, 3 and 5 of each decade in plain numbers
    def label(value, _position):
        if value <= 0:
            return ""
        mantissa = round(value / 10 ** np.floor(np.log10(value)), 6)
        return f"{value:g}" if mantissa in (1, 2, 3, 5) else ""

    axes.yaxis.set_major_formatter(FuncFormatter(label))
    axes.yaxis.set_minor_formatter(FuncFormatter(label))


def _save(figure, png, title):
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    _pyplot().close(figure)


def _real(plot, name):
    return np.real(plot[name])


def _fold_eye(axes, raw, bit_ns, delay_ns, skip_bits, linewidth=0.5, alpha=0.4):
    plot = read_raw(raw, "transient")
    time_ns = _real(plot, "time") * 1e9
    volts = _real(plot, "v(out)")
    start = delay_ns + skip_bits * bit_ns
    if start + 2 * bit_ns > time_ns[-1]:
        raise ValueError(f"{raw}: the record ends at {time_ns[-1]:g} ns, before the first two-bit window")

    # Fold the record into two-bit windows
    while start + 2 * bit_ns <= time_ns[-1]:
        window = (time_ns >= start) & (time_ns <= start + 2 * bit_ns)
        axes.plot(time_ns[window] - start, volts[window], color="tab:blue", linewidth=linewidth, alpha=alpha)
        start += bit_ns
    axes.set_xlabel("time in two bits (ns)")
    axes.grid(alpha=0.3)


def eye_diagram(raw, png, bit_ns=4.0, delay_ns=0.5, skip_bits=16, title=""):
    """Overlay two-bit windows of v(out) after the settling bits."""
    plt = _pyplot()
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=110)
    _fold_eye(axes, raw, bit_ns, delay_ns, skip_bits)
    axes.set_ylabel("OUT (V)")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png)


def eyes(raws, png, bit_ns=4.0, delay_ns=0.5, skip_bits=16, title=""):
    """Eyes of several runs side by side, each on its own voltage scale."""
    figure, axes = _datasheet_figure(1, len(raws), squeeze=False)
    for panel, (label, raw) in zip(axes[0], raws):
        _fold_eye(panel, raw, bit_ns, delay_ns, skip_bits, linewidth=0.4, alpha=0.25)
        panel.set_title(label, fontsize=9)
    axes[0][0].set_ylabel("OUT (V)")
    _save(figure, png, title)


def transimpedance(raws, png, title=""):
    """|OUT / photocurrent| in dBohm against frequency, one curve a run."""
    plt = _pyplot()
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


def bode(raws, png, vector, magnitude_label, phase_label="phase (deg)", ylim=None, unity=False, title=""):
    """Magnitude in dB and unwrapped phase of one complex vector, one curve a run."""
    figure, (top, bottom) = _datasheet_figure(2, 1, sharex=True)
    for label, raw in raws:
        plot = read_raw(raw, "ac")
        frequency = _real(plot, "frequency")
        response = np.asarray(plot[vector])
        if not np.iscomplexobj(response):
            raise ValueError(f"{raw}: {vector} is real, an AC plot's complex vector is needed")
        top.semilogx(frequency, 20 * np.log10(np.abs(response)), label=label, linewidth=1)
        bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(response))), label=label, linewidth=1)

    # Mark unity gain, where the phase margin is read
    if unity:
        top.axhline(0, color="black", linewidth=0.6)
    top.set_ylabel(magnitude_label)
    if ylim:
        top.set_ylim(*ylim)
    bottom.set_ylabel(phase_label)
    bottom.set_xlabel("frequency (Hz)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3, which="both")
    top.legend(fontsize=7, ncol=2)
    _save(figure, png, title)


def _log_curves(raws, png, title, plotname, vector, scale, ylabel):
    figure, axes = _datasheet_figure()
    for label, raw in raws:
        plot = read_raw(raw, plotname)
        axes.loglog(_real(plot, "frequency"), _real(plot, vector) * scale, label=label)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(ylabel)
    _plain_log_labels(axes)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    _save(figure, png, title)


def noise_density(raws, png, title=""):
    """Input-referred current noise in pA/rtHz against frequency, one curve a run."""
    _log_curves(raws, png, title, "noise spectral", "inoise_spectrum", 1e12, "input-referred noise (pA/rtHz)")


def supply_rejection(raws, png, title=""):
    """VDDA ripple referred to the input as a current, in uA/V (nA/mV), one curve a run."""
    _log_curves(raws, png, title, "ac", "ieq_ua_v", 1, "equivalent input current (uA/V)")


def _window_mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise ValueError(f"fewer than two points from {start:g} to {stop:g} s")
    return np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def overload(raws, png, dark=(50e-9, 100e-9), signal=(250e-9, 300e-9), release=702e-9, title=""):
    """OUT through the overload, and its error after release as a share of the 10 uA swing."""
    figure, (top, bottom) = _datasheet_figure(2, 1)
    for label, raw in raws:
        plot = read_raw(raw, "transient")
        time = _real(plot, "time")
        volts = _real(plot, "v(out)")
        level = _window_mean(time, volts, *dark)
        swing = _window_mean(time, volts, *signal) - level
        top.plot(time * 1e9, volts, label=label, linewidth=1)
        bottom.plot((time - release) * 1e9, 100 * (volts - level) / swing, label=label, linewidth=1)

    top.set_xlabel("time (ns)")
    top.set_ylabel("OUT (V)")
    top.legend(fontsize=7, ncol=3)

    # Draw the 1 % band of the recovery time
    for edge in (-1, 1):
        bottom.axhline(edge, color="black", linewidth=0.6, linestyle="--")
    bottom.set_xlim(-20, 400)
    bottom.set_ylim(-5, 5)
    bottom.set_xlabel("time after the overload ends (ns)")
    bottom.set_ylabel("OUT error (% of 10 uA swing)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    _save(figure, png, title)


def wake(raw, png, stop_ns=600, title=""):
    """EN, FC, READY and OUT against time through a wake-up."""
    plot = read_raw(raw, "transient")
    time_ns = _real(plot, "time") * 1e9
    shown = time_ns <= stop_ns
    traces = [("v(en)", "EN (V)"), ("v(fc_d)", "FC (V)"), ("v(ready)", "READY (V)"), ("v(out)", "OUT (V)")]
    figure, axes = _datasheet_figure(len(traces), 1, sharex=True)
    for panel, (name, label) in zip(axes, traces):
        panel.plot(time_ns[shown], _real(plot, name)[shown], linewidth=1)
        panel.set_ylabel(label, fontsize=8)
        panel.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    _save(figure, png, title)


def neighbour(raws, png, title=""):
    """The neighbour's supply current and the receiving channel's outputs through its wake and power-down."""
    from hemlock.neighbour import reference_filter

    figure, axes = _datasheet_figure(3, 1, sharex=True)
    for label, raw in raws:
        plot = read_raw(raw, "transient")
        time = _real(plot, "time")
        start = _real(plot, "t_en_vec")[0] - 100e-9
        stop = _real(plot, "t_off2_vec")[0] + 600e-9
        shown = (time >= start) & (time <= stop)
        axes[0].plot(time[shown] * 1e9, _real(plot, "i(ia)")[shown] * 1e3, linewidth=1, label=label)
        for panel, name in ((axes[1], "diff"), (axes[2], "single")):
            values = _real(plot, name)
            seen = reference_filter(time, values)
            rest = values[np.argmax(shown)]
            panel.plot(time[shown] * 1e9, (values[shown] - rest) * 1e3, linewidth=0.5, alpha=0.5)
            panel.plot(time[shown] * 1e9, (seen[shown] - rest) * 1e3, linewidth=1, label=f"{label}, reference receiver")
    axes[0].set_ylabel("A's VDDA current (mA)", fontsize=8)
    axes[1].set_ylabel("B's OUT - OUTR (mV)", fontsize=8)
    axes[2].set_ylabel("B's OUT (mV)", fontsize=8)
    axes[-1].set_xlabel("time (ns)")
    for panel in axes:
        panel.grid(alpha=0.3)
        panel.legend(fontsize=6)
    _save(figure, png, title)


def run_figures(path):
    """Every "name = number" line of a run log, by name; a log with an error line is refused."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise ValueError(f"can't read run log {path}: {error.strerror}") from None
    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line)
        if match:
            figures.setdefault(match.group(1).lower(), []).append((match.group(2), line))
        elif ERROR_LINE.search(line):
            raise ValueError(f"{path}: {line.strip()}")
    return figures


def figure_value(figures, name, path):
    """One printed figure as a float; a name not printed, or printed as no number, is an error."""
    if name.lower() not in figures:
        raise ValueError(f"{path} prints no {name}")
    text, line = figures[name.lower()][-1]
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{path}: can't read {name} from {line.strip()!r}") from None
    if not np.isfinite(value):
        raise ValueError(f"{path}: {name} is {text}")
    return value


def record(out, title, made_by, commands, runs, rows, columns, notes=(), plots=(), digits=5):
    """Markdown record of figures from signoff run folders, one row a run and one column a figure."""
    table = []
    for label, folder in rows:
        cells = [label]
        for column, _heading in columns:
            bench, name = column.split(".", 1)
            run = Path(runs.format(bench=bench, run=folder))
            figures = run_figures(run / "run.log")

            # Take the figures of a post script too
            if (run / "post.log").exists():
                figures.update(run_figures(run / "post.log"))
            cells.append(f"{figure_value(figures, name, run):.{digits}g}")
        table.append(cells)

    lines = [f"# {title}", ""]
    lines.append(f"Generated by `make {made_by}` (python3 -m hemlock.plot record) from these runs, with tia_core, tia_bias and pd_switches extracted:")
    lines.append("")
    lines.extend(f"    {command}" for command in commands)
    lines.append("")
    for note in notes:
        lines.extend([note, ""])
    lines.append("| Run | " + " | ".join(heading for _column, heading in columns) + " |")
    lines.append("|---|" + "---|" * len(columns))
    lines.extend("| " + " | ".join(cells) + " |" for cells in table)

    # Name the plots and their sizes
    if plots:
        lines.extend(["", "| Plot | Pixels | Size |", "|---|---|---|"])
        for png in plots:
            width, height = _png_pixels(png)
            lines.append(f"| {png} | {width} by {height} | {Path(png).stat().st_size / 1024:.0f} kB |")

    Path(out).write_text("\n".join(lines) + "\n")


def _png_pixels(png):
    with open(png, "rb") as stream:
        header = stream.read(24)
    if header[:8] != b"\x89PNG\r\n\x1a\n":
        raise ValueError(f"{png} is not a PNG file")
    return int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")


def _labelled(items):
    pairs = []
    for item in items:
        label, equals, value = item.partition("=")
        if not equals or not label or not value:
            raise ValueError(f"expected LABEL=VALUE, got {item!r}")
        pairs.append((label, value))
    return pairs


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m hemlock.plot", description=__doc__)
    kinds = parser.add_subparsers(dest="kind", required=True)

    # Plots of raw files
    for kind, raws_help in [
        ("eye", "raw file of the eye bench"),
        ("eyes", "LABEL=PATH raw files of the eye bench"),
        ("ac", "LABEL=PATH raw files of the ac bench"),
        ("transimpedance", "LABEL=PATH raw files of the ac bench"),
        ("loop", "LABEL=PATH raw files of the loop bench"),
        ("noise", "LABEL=PATH raw files of the noise_density bench"),
        ("psrr", "LABEL=PATH raw files of the psrr bench"),
        ("overload", "LABEL=PATH raw files of the overload bench"),
        ("wake", "raw file of the wake bench"),
        ("neighbour", "LABEL=PATH raw files of the neighbour bench"),
    ]:
        sub = kinds.add_parser(kind)
        sub.add_argument("png")
        sub.add_argument("raws", nargs="+", help=raws_help)
        sub.add_argument("--title", default="")

    # Records of run logs
    sub = kinds.add_parser("record")
    sub.add_argument("out", help="markdown file to write")
    sub.add_argument("--title", required=True)
    sub.add_argument("--made-by", required=True, help="the make target")
    sub.add_argument("--command", action="append", default=[], required=True, help="a signoff sim command of the runs")
    sub.add_argument("--runs", required=True, help="run folder path with {bench} and {run}")
    sub.add_argument("--row", action="append", default=[], required=True, help="LABEL=RUN folder")
    sub.add_argument("--column", action="append", default=[], required=True, help="BENCH.NAME=heading")
    sub.add_argument("--note", action="append", default=[])
    sub.add_argument("--plot", action="append", default=[])
    options = parser.parse_args(arguments)

    try:
        if options.kind == "record":
            record(options.out, options.title, options.made_by, options.command, options.runs,
                   _labelled(options.row), _labelled(options.column), options.note, options.plot)
            print(f"wrote {options.out}")
            return 0
        if options.kind in ("eye", "wake") and len(options.raws) != 1:
            raise ValueError(f"{options.kind} plots one raw file, {len(options.raws)} were given")
        if options.kind == "eye":
            eye_diagram(options.raws[0], options.png, title=options.title)
        elif options.kind == "ac":
            transimpedance(_labelled(options.raws), options.png, title=options.title)
        elif options.kind == "wake":
            wake(options.raws[0], options.png, title=options.title)
        else:
            raws = _labelled(options.raws)
            if options.kind == "eyes":
                eyes(raws, options.png, title=options.title)
            elif options.kind == "transimpedance":
                bode(raws, options.png, "v(out)", "transimpedance (dBohm)", ylim=(40, 80), title=options.title)
            elif options.kind == "loop":
                bode(raws, options.png, "tloop", "loop gain (dB)", unity=True, title=options.title)
            elif options.kind == "noise":
                noise_density(raws, options.png, title=options.title)
            elif options.kind == "psrr":
                supply_rejection(raws, options.png, title=options.title)
            elif options.kind == "neighbour":
                neighbour(raws, options.png, title=options.title)
            else:
                overload(raws, options.png, title=options.title)
    except (RawFileError, KeyError, ValueError, OSError) as error:
        print(f"hemlock.plot: {error}", file=sys.stderr)
        return 1
    print(f"wrote {options.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
