"""Model bench: block runs, model and transistor reference"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from hemlock import model
from hemlock.rawfile import read_raw
from hemlock.response import bandwidth_3db, magnitude_at

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "benches" / "model_blocks.sp"
CLOSED_LOOP = ROOT / "benches" / "ac.sp"
NOISE = ROOT / "benches" / "noise.sp"
TOP = ROOT / "circuits" / "hemlock_pixel.spice"
NOISE_HZ = 50e6
TARGET_BER = 1e-12


class BenchError(RuntimeError):
    """A simulation, file or fit that the bench can't use."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run the bench through signoff or give --header and --netlist")
    return value


def top_cell():
    """The analog top without its includes, which would bring back the schematic cells."""
    lines = TOP.read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n"


def write_deck(folder, name, source, header, netlist, with_top=False):
    title, *body = source.read_text().splitlines()
    parts = [title, f".include {header}", f".include {netlist}"]
    if with_top:
        parts.append(top_cell())
        body = [line for line in body if not line.lower().startswith(".include")]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(parts + body) + "\n")
    return path


def run_ngspice(folder, deck):
    """Run one deck in folder; any ngspice error voids the bench."""
    log = folder / f"{deck.stem}.log"
    print(f"model: ngspice {deck.name}", flush=True)
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if status != 0 or errors:
        detail = errors[0] if errors else f"exit {status}"
        raise BenchError(f"ngspice {deck.name} failed: {detail} (see {log})")
    return text


def printed(text, name):
    match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if not match:
        raise BenchError(f"the run printed no {name}")
    return float(match.group(1))


def load(folder, name, *vectors):
    plot = read_raw(folder / f"{name}.raw")
    frequency = np.real(plot.scale).astype(float)
    return frequency, [np.asarray(plot[vector]) for vector in vectors]


def on_grid(frequency, values, grid):
    """Complex values at grid, interpolated in log frequency."""
    x = np.log10(frequency)
    return np.interp(np.log10(grid), x, np.real(values)) + 1j * np.interp(np.log10(grid), x, np.imag(values))


def build_channel(folder, temperature_c, photodiode):
    """The model from the block runs in folder."""
    frequency, (vo, vin, out) = load(folder, "gain", "v(vo)", "v(in)", "v(out)")
    gain = vo / vin
    follower_gain = out / vo

    # Take off what leaks from VO back to IN in the impedance run
    _, (vo_probe, vin_probe) = load(folder, "output", "v(vo)", "v(in)")
    output_impedance = vo_probe - gain * vin_probe

    _, (vfb, vin_fb, ihold_fb) = load(folder, "feedback", "v(fb)", "v(in)", "i(vhold)")
    feedback_admittance = ihold_fb / vfb
    _, (vin_drive, ihold_in) = load(folder, "input", "v(in)", "i(vhold)")
    input_admittance = -ihold_in / vin_drive - feedback_admittance

    amplifier = model.fit_amplifier(frequency, gain, output_impedance, input_admittance)
    feedback = model.fit_feedback(frequency, feedback_admittance)
    follower = model.fit_follower(frequency, follower_gain)

    # Noise densities on the noise grid
    grid, (vo_held,) = load(folder, "noise_vo", "onoise_spectrum")
    _, (out_held,) = load(folder, "noise_out", "onoise_spectrum")
    _, (vo_free,) = load(folder, "noise_free", "onoise_spectrum")
    sources, current_squared = model.noise_sources(
        grid, vo_held, vo_free, out_held, on_grid(frequency, gain, grid),
        on_grid(frequency, feedback_admittance, grid), on_grid(frequency, input_admittance, grid),
        temperature_c)

    channel = model.Channel(photodiode, amplifier, feedback, follower, sources, temperature_c)
    return channel, current_squared, grid


def transistor_reference(folder):
    frequency, (out,) = load(folder, "ac", "v(out)")
    return frequency, out


def report(name, value, note=""):
    print(f"{name} = {value:.6g}{'  ' + note if note else ''}", flush=True)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m hemlock.model_bench", description=__doc__)
    parser.add_argument("--header", help="corner header (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cells (default $SIGNOFF_NETLIST)")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--temp", type=float, help="temperature in C (default $SIGNOFF_TEMP)")
    parser.add_argument("--order", type=int, default=15, help="PRBS order of the record (default 15)")
    options = parser.parse_args(arguments)

    try:
        header = options.header or environment("SIGNOFF_HEADER")
        netlist = options.netlist or environment("SIGNOFF_NETLIST")
        folder = Path(options.folder or environment("SIGNOFF_DIR"))
        temperature = options.temp if options.temp is not None else float(environment("SIGNOFF_TEMP"))
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")

        # Run the block runs and the closed-loop references
        run_ngspice(folder, write_deck(folder, "blocks", BLOCKS, header, netlist))
        run_ngspice(folder, write_deck(folder, "ac", CLOSED_LOOP, header, netlist, with_top=True))
        noise_log = run_ngspice(folder, write_deck(folder, "noise", NOISE, header, netlist, with_top=True))

        # Build the model from the block runs alone
        photodiode = model.Photodiode()
        channel, current_squared, grid = build_channel(folder, temperature, photodiode)
        amplifier, feedback, follower = channel.amplifier, channel.feedback, channel.follower
        print(f"model: gm {amplifier.transconductance * 1e3:.3f} mS, fold pole {amplifier.fold_pole_hz / 1e9:.3f} GHz, "
              f"Ro {amplifier.output_resistance:.0f} ohm ({amplifier.output_ratio:.3f} times that "
              f"below {amplifier.output_lag_hz / 1e6:.2f} MHz, and {amplifier.damping_ratio:.3f} times that again "
              f"below {amplifier.damping_lag_hz / 1e6:.2f} MHz), VO pole {amplifier.output_pole_hz / 1e6:.1f} MHz, "
              f"Ci {amplifier.input_capacitance * 1e15:.1f} fF", flush=True)
        print(f"model: RF {feedback.resistance:.0f} ohm, CF {feedback.capacitance * 1e15:.2f} fF, "
              f"follower {follower.gain_mid:.4f} ({follower.ratio:.4f} times that below {follower.lag_hz / 1e6:.2f} MHz) "
              f"with its pole at {follower.pole_hz / 1e9:.3f} GHz and zero at {follower.zero_hz / 1e9:.3f} GHz",
              flush=True)
        at_noise = int(np.argmin(np.abs(grid - NOISE_HZ)))
        floor = 4 * model.BOLTZMANN * (temperature + model.ZERO_CELSIUS) / feedback.resistance
        if current_squared[at_noise] < -0.25 * floor:
            raise BenchError(f"the amplifier's current noise at {grid[at_noise] / 1e6:g} MHz comes out "
                             f"at {current_squared[at_noise]:.3g} A^2/Hz, well below zero: the noise runs disagree")

        # Compare with the transistors on the -3 dB bandwidth
        frequency, reference = transistor_reference(folder)
        transistor_bw = bandwidth_3db(frequency, reference, midband_hz=1e6)
        model_bw = channel.bandwidth(frequency)
        error_pct = abs(model_bw - transistor_bw) / transistor_bw * 100
        zt_model = 20 * np.log10(abs(channel.transimpedance(np.array([1e6]))[0]))
        zt_transistor = 20 * np.log10(magnitude_at(frequency, reference, 1e6))
        noise_model = float(channel.input_noise(np.array([NOISE_HZ]))[0])
        noise_transistor = printed(noise_log, "in_pa")

        # Estimate the sensitivity from the PRBS record
        print(f"model: PRBS{options.order} record at 250 Mb/s", flush=True)
        amplitude, delay, sigma, _ = model.sensitivity(channel, order=options.order, target=TARGET_BER)
        if not np.isfinite(amplitude):
            raise BenchError("the model's eye is shut at every phase")

        # Print the figures
        report("transistor_bw_mhz", transistor_bw / 1e6, "closed-loop AC of the channel")
        report("model_bw_mhz", model_bw / 1e6)
        report("bw_error_pct", error_pct)
        report("transistor_zt_dbohm", zt_transistor)
        report("model_zt_dbohm", zt_model)
        report("transistor_noise_pa", noise_transistor, f"{NOISE_HZ / 1e6:g} MHz")
        report("model_noise_pa", noise_model * 1e12, f"{NOISE_HZ / 1e6:g} MHz")
        report("noise_rms_uv", sigma * 1e6, "at OUT")
        report("sensitivity_ua", amplitude * 1e6, f"BER {TARGET_BER:g}, sampled {delay * 1e9:.2f} ns after the bit starts")
    except (BenchError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
