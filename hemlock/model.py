"""Channel model: transfer, noise and bit errors

The small-signal model follows the shunt-feedback amplifier of "Folded-Cascode
Transimpedance Amplifiers Employing a CMOS Inverter as Input Stage", section
II.A (transimpedance, input impedance and input pole, equations 1 to 3), with
the inverter's two transconductances added, and its noise follows section II.C
(equations 8 and 9), taken at every frequency instead of at DC.
"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq
from scipy.signal import bessel, freqs
from scipy.special import log_ndtr, ndtri

from hemlock import prbs
from hemlock.response import bandwidth_3db, fit_lag_pole, fit_single_pole, lag_pole

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
MAX_DELAY_BITS = 3


def laplace(frequency):
    return 2j * np.pi * np.asarray(frequency, dtype=float)


@dataclass(frozen=True)
class Photodiode:
    """Junction capacitance behind a series resistance."""

    capacitance: float = 0.5e-12
    resistance: float = 50.0

    def current_gain(self, frequency):
        """Share of the junction current that reaches IN."""
        s = laplace(frequency)
        return 1 / (1 + s * self.resistance * self.capacitance)

    def admittance(self, frequency):
        s = laplace(frequency)
        return s * self.capacitance / (1 + s * self.resistance * self.capacitance)


@dataclass(frozen=True)
class Amplifier:
    """Inverter, fold and cascode, seen from IN to VO."""

    transconductance: float      # gm1 + gm2 into a shorted VO, A/V
    fold_pole_hz: float
    output_resistance: float     # at VO above the lag, ohm
    output_pole_hz: float
    output_ratio: float          # VO's resistance at DC over that above the lag
    output_lag_hz: float         # where the sink gate line stops following VO
    input_capacitance: float     # at IN, with the input capacitor, F
    damping_ratio: float = 1.0   # VO's resistance below the damping network's corner over that above it
    damping_lag_hz: float = 1.0  # the damping network's corner

    def transadmittance(self, frequency):
        """Short-circuit current out of VO for 1 V on IN (inverting)."""
        return -self.transconductance / (1 + laplace(frequency) / (2 * np.pi * self.fold_pole_hz))

    def output_impedance(self, frequency):
        return lag_pole(frequency, self.output_resistance, self.output_pole_hz,
                        self.output_ratio, self.output_lag_hz, np.inf, self.damping_ratio, self.damping_lag_hz)

    def gain(self, frequency):
        """Open-circuit voltage gain, IN to VO."""
        return self.transadmittance(frequency) * self.output_impedance(frequency)

    def input_admittance(self, frequency):
        return laplace(frequency) * self.input_capacitance


@dataclass(frozen=True)
class Feedback:
    """RF and CF from VO to IN."""

    resistance: float
    capacitance: float

    def admittance(self, frequency):
        return 1 / self.resistance + laplace(frequency) * self.capacitance


@dataclass(frozen=True)
class Follower:
    """Source follower into the next stage.

    Its gate-source capacitance feeds VO through above the output pole (the
    zero), and its sink's gate line gives it the same lag as VO.
    """

    gain_mid: float
    pole_hz: float
    ratio: float
    lag_hz: float
    zero_hz: float

    def gain(self, frequency):
        return lag_pole(frequency, self.gain_mid, self.pole_hz, self.ratio, self.lag_hz, self.zero_hz)


@dataclass(frozen=True)
class NoiseSources:
    """Amplifier noise densities on a frequency grid, interpolated in log-log.

    voltage is the amplifier's input-referred voltage noise (V/rtHz) with IN at
    AC ground, current its input-referred current noise (A/rtHz), and follower
    the follower's own noise at OUT (V/rtHz). Below the grid each density is
    carried on with the slope of its lowest decade.
    """

    frequency: np.ndarray
    voltage: np.ndarray
    current: np.ndarray
    follower: np.ndarray

    def _density(self, values, frequency):
        frequency = np.asarray(frequency, dtype=float)
        grid = np.log10(self.frequency)
        logs = np.log10(np.maximum(values, 1e-300))
        result = np.interp(np.log10(frequency), grid, logs)
        decade = grid <= grid[0] + 1
        if decade.sum() >= 2:
            slope = np.polyfit(grid[decade], logs[decade], 1)[0]
            below = frequency < self.frequency[0]
            result[below] = logs[0] + slope * (np.log10(frequency[below]) - grid[0])
        return np.where(np.asarray(values).max() > 0, 10 ** result, 0.0)

    def voltage_at(self, frequency):
        return self._density(self.voltage, frequency)

    def current_at(self, frequency):
        return self._density(self.current, frequency)

    def follower_at(self, frequency):
        return self._density(self.follower, frequency)


@dataclass(frozen=True)
class Channel:
    photodiode: Photodiode
    amplifier: Amplifier
    feedback: Feedback
    follower: Follower
    noise: NoiseSources
    temperature_c: float

    def _loop(self, frequency):
        """Closed-loop gain G from IN to VO, and the total admittance at IN."""
        gain = self.amplifier.gain(frequency)
        zo = self.amplifier.output_impedance(frequency)
        yf = self.feedback.admittance(frequency)
        total = self.photodiode.admittance(frequency) + self.amplifier.input_admittance(frequency) + yf

        # VO = A vin - Zo Yf (VO - vin), loaded by the feedback network
        closed = (gain + zo * yf) / (1 + zo * yf)
        return gain, zo, yf, total, closed

    def transimpedance_vo(self, frequency):
        """VO per unit junction current (ohm, inverting)."""
        _, _, yf, total, closed = self._loop(frequency)

        # KCL at IN: H iph + Yf (VO - vin) = (Ypd + Yi) vin
        return closed * self.photodiode.current_gain(frequency) / (total - yf * closed)

    def transimpedance(self, frequency):
        """OUT per unit junction current (ohm, inverting)."""
        return self.follower.gain(frequency) * self.transimpedance_vo(frequency)

    def input_noise(self, frequency):
        """Input-referred current noise density at the junction (A/rtHz)."""
        frequency = np.asarray(frequency, dtype=float)
        gain, zo, yf, total, _ = self._loop(frequency)
        kt4 = 4 * BOLTZMANN * (self.temperature_c + ZERO_CELSIUS)
        share = np.abs(self.photodiode.current_gain(frequency)) ** 2

        # Currents at IN: RF's thermal noise, the amplifier's own, the series resistance's
        at_input = (
            kt4 * np.real(yf)
            + self.noise.current_at(frequency) ** 2
            + kt4 * self.photodiode.resistance * np.abs(self.photodiode.admittance(frequency)) ** 2
        )

        # Voltage noise across the whole input admittance
        voltage = self.noise.voltage_at(frequency) * np.abs(total * gain / (gain + zo * yf))
        follower = self.noise.follower_at(frequency) / np.abs(self.transimpedance(frequency))
        return np.sqrt((at_input + voltage ** 2) / share + follower ** 2)

    def output_noise(self, frequency):
        return self.input_noise(frequency) * np.abs(self.transimpedance(frequency))

    def output_noise_rms(self, low_hz, high_hz=20e9, receiver=None, points=4000):
        """Noise at OUT, through receiver if given, integrated from low_hz to high_hz (V rms)."""
        frequency = np.logspace(np.log10(low_hz), np.log10(high_hz), points)
        density = self.output_noise(frequency)
        if receiver is not None:
            density = density * np.abs(receiver(frequency))
        return float(np.sqrt(np.trapezoid(density ** 2, frequency)))

    def bandwidth(self, frequency=None, midband_hz=1e6):
        if frequency is None:
            frequency = np.logspace(5, np.log10(2e10), 1201)
        return bandwidth_3db(frequency, self.transimpedance(frequency), midband_hz)


# Parameters from block runs

def fit_amplifier(frequency, gain, output_impedance, input_admittance, band_hz=(10e6, 5e9)):
    """Amplifier from its open-loop runs with FB at AC ground.

    The transadmittance A / Zo is fitted with one pole over band_hz, the output
    impedance with two lags (the sink gate line, then the output-node damping
    network) and a pole up to the band's upper end, and the input
    capacitance from the imaginary part of the input admittance up to the
    upper end of the closed-loop band (500 MHz).
    """
    low, high = band_hz
    transadmittance = np.asarray(gain) / np.asarray(output_impedance)
    gm, fold_pole = fit_single_pole(frequency, transadmittance, min_hz=low, max_hz=high)
    ro, output_pole, ratio, lag, _, damping_ratio, damping_lag = fit_lag_pole(
        frequency, output_impedance, max_hz=high, second_lag=True)
    # Name the lower lag the sink line's and the upper one the damping network's
    if damping_lag < lag:
        ratio, lag, damping_ratio, damping_lag = damping_ratio, damping_lag, ratio, lag
    if gm >= 0 or ro <= 0:
        raise ValueError(f"amplifier fit gives gm {gm:.4g} A/V and Ro {ro:.4g} ohm, not an inverting stage")

    keep = (frequency >= 1e6) & (frequency <= 500e6)
    omega = 2 * np.pi * frequency[keep]
    capacitance = float(np.linalg.lstsq(omega[:, None], np.imag(input_admittance)[keep], rcond=None)[0][0])
    if capacitance <= 0:
        raise ValueError(f"input capacitance fit gives {capacitance:.4g} F")
    return Amplifier(-gm, fold_pole, ro, output_pole, ratio, lag, capacitance, damping_ratio, damping_lag)


def fit_feedback(frequency, admittance, band_hz=(1e6, 2e9)):
    """RF from the conductance and CF from the susceptance, least squares over band_hz."""
    keep = (frequency >= band_hz[0]) & (frequency <= band_hz[1])
    conductance = float(np.mean(np.real(admittance)[keep & (frequency <= 10e6)]))
    omega = 2 * np.pi * frequency[keep]
    capacitance = float(np.linalg.lstsq(omega[:, None], np.imag(admittance)[keep], rcond=None)[0][0])
    if conductance <= 0 or capacitance <= 0:
        raise ValueError(f"feedback fit gives {conductance:.4g} S and {capacitance:.4g} F")
    return Feedback(1 / conductance, capacitance)


def fit_follower(frequency, gain, max_hz=2e10):
    gain_mid, pole, ratio, lag, zero = fit_lag_pole(frequency, gain, max_hz=max_hz, with_zero=True)
    if gain_mid <= 0:
        raise ValueError(f"follower fit gives a gain of {gain_mid:.4g}")
    return Follower(gain_mid, pole, ratio, lag, zero)


def noise_sources(frequency, vo_held, vo_free, out_vo_held, gain,
                  feedback_admittance, input_admittance, temperature_c):
    """Input-referred noise of the amplifier from three open-loop .noise runs.

    vo_held is the output noise at VO with IN at AC ground, vo_free that with
    IN loaded only by the feedback network and its own admittance, and
    out_vo_held the noise at OUT with VO at AC ground, which is the follower's
    own; the other arrays are on the same grid. A current noise that comes out
    below zero (the difference of two runs) is taken as zero.
    """
    kt4 = 4 * BOLTZMANN * (temperature_c + ZERO_CELSIUS)
    voltage = np.abs(vo_held) / np.abs(gain)
    follower = np.abs(out_vo_held)

    # IN free: VO = A (en + (in + iRF) / (Yf + Yi)), sources uncorrelated
    at_input = (np.abs(vo_free) ** 2 / np.abs(gain) ** 2 - voltage ** 2) \
        * np.abs(feedback_admittance + input_admittance) ** 2
    current_squared = at_input - kt4 * np.real(feedback_admittance)
    return NoiseSources(np.asarray(frequency, dtype=float), voltage,
                        np.sqrt(np.maximum(current_squared, 0)), follower), current_squared


# Bit errors from a PRBS record

def reference_receiver(bit_rate):
    """Fourth-order Bessel-Thomson low pass at 0.75 times the bit rate.

    This is the customary reference receiver of optical links, and stands
    for the next stage's bandwidth ahead of the decision.
    """
    numerator, denominator = bessel(4, 2 * np.pi * 0.75 * bit_rate, analog=True, norm="mag")

    def response(frequency):
        return freqs(numerator, denominator, 2 * np.pi * np.asarray(frequency, dtype=float))[1]

    return response


def unit_record(channel, order=15, bit_rate=250e6, samples_per_bit=16, edge=prbs.EDGE):
    """Decision input for a 1 A NRZ photocurrent of one PRBS period, and its bits.

    OUT passes through the reference receiver. The record is periodic, so the
    transfer is applied in the frequency domain and the result is the steady
    state. Linear edges of length edge are a moving average of the held bits.
    """
    bits = np.array(prbs.prbs(order), dtype=float)
    held = np.repeat(bits, samples_per_bit)
    step = 1 / (bit_rate * samples_per_bit)
    frequency = np.fft.rfftfreq(len(held), step)
    ramp = np.sinc(frequency * edge) * np.exp(-1j * np.pi * frequency * edge)
    response = channel.transimpedance(frequency) * reference_receiver(bit_rate)(frequency)
    out = np.fft.irfft(np.fft.rfft(held) * ramp * response, len(held))
    return out.reshape(len(bits), samples_per_bit), bits.astype(int)


def _margins(samples, bits):
    """Signed distance of each bit to the mid threshold at one phase, per unit amplitude."""
    ones, zeros = samples[bits == 1], samples[bits == 0]
    threshold = (ones.mean() + zeros.mean()) / 2
    sense = np.sign(ones.mean() - zeros.mean())
    return np.where(bits == 1, samples - threshold, threshold - samples) * sense


def error_ratio(margins, sigma):
    """Mean Gaussian tail beyond each bit's own distance to the threshold."""
    return float(np.mean(np.exp(log_ndtr(-np.asarray(margins) / sigma))))


def amplitude_for(margins, sigma, target):
    """Smallest amplitude whose error ratio is target at one phase, or inf with the eye shut."""
    if margins.min() <= 0:
        return np.inf
    z = -ndtri(target)
    low, high = 0.999 * z * sigma / margins.max(), 1.001 * z * sigma / margins.min()

    def excess(amplitude):
        return np.log(error_ratio(amplitude * margins, sigma)) - np.log(target)

    if excess(high) > 0:
        raise ValueError("error ratio bracket failed at its upper end")
    if excess(low) < 0:
        return low
    return brentq(excess, low, high, xtol=1e-6 * low)


def sensitivity(channel, order=15, bit_rate=250e6, samples_per_bit=16, target=1e-12):
    """Least photocurrent amplitude (A, high less low) for an error ratio of target.

    The record is noiseless. The output noise through the reference receiver,
    integrated from the record's repetition frequency to 20 GHz, is taken as
    Gaussian and added to every bit, so the error ratio at a sampling instant
    is the mean over all bits of the tail probability beyond that bit's own
    distance to the mid threshold. The best instant, up to three bits after
    each bit starts, is the one that needs the least amplitude. Returns the
    amplitude, that instant after the bit's start (s), the noise (V rms) and
    the margins there per unit amplitude (V/A).
    """
    record, bits = unit_record(channel, order, bit_rate, samples_per_bit)
    sigma = channel.output_noise_rms(bit_rate / len(bits), receiver=reference_receiver(bit_rate))

    # Sample up to three bits late, because the channel and receiver delay the data
    flat = record.reshape(-1)
    starts = np.arange(len(bits)) * samples_per_bit
    best = (np.inf, 0, None)
    for delay in range(MAX_DELAY_BITS * samples_per_bit):
        margins = _margins(flat[(starts + delay) % len(flat)], bits)
        amplitude = amplitude_for(margins, sigma, target)
        if amplitude < best[0]:
            best = (amplitude, delay, margins)
    amplitude, delay, margins = best
    return float(amplitude), delay / (samples_per_bit * bit_rate), sigma, margins


@dataclass(frozen=True)
class SinglePoleChannel:
    """A channel with one pole and white input noise, for bounds."""

    transimpedance_ohm: float
    bandwidth_hz: float
    noise_density: float

    def transimpedance(self, frequency):
        return -self.transimpedance_ohm / (1 + 1j * np.asarray(frequency, dtype=float) / self.bandwidth_hz)

    def output_noise_rms(self, low_hz, high_hz=20e9, receiver=None, points=4000):
        frequency = np.logspace(np.log10(low_hz), np.log10(high_hz), points)
        density = self.noise_density * np.abs(self.transimpedance(frequency))
        if receiver is not None:
            density = density * np.abs(receiver(frequency))
        return float(np.sqrt(np.trapezoid(density ** 2, frequency)))
