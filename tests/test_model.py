"""Channel model tests"""

import numpy as np
import pytest
from scipy.optimize import brentq

from hemlock import model
from hemlock.model_bench import main as bench_main, build_channel
from hemlock.prbs import prbs
from hemlock.rawfile import RawFileError

RF = 6.4e3
CF = 60e-15
CPD = 0.5e-12
A0 = 30.0
AMPLIFIER_POLE = 600e6
EN = 2e-9
TEMPERATURE = 27.0
GRID = np.logspace(3, 11, 161)


def single_pole_channel(en=EN, feedback=None):
    """A single-pole amplifier of gain -A0 with a tiny output resistance, ideal follower."""
    ro = 1.0
    amplifier = model.Amplifier(
        transconductance=A0 / ro, fold_pole_hz=1e18, output_resistance=ro,
        output_pole_hz=AMPLIFIER_POLE, output_ratio=1.0, output_lag_hz=1e3, input_capacitance=0.0)
    noise = model.NoiseSources(GRID, np.full(len(GRID), en), np.zeros(len(GRID)), np.zeros(len(GRID)))
    return model.Channel(
        model.Photodiode(CPD, 1e-9), amplifier, feedback or model.Feedback(RF, CF),
        model.Follower(1.0, 1e18, 1.0, 1e3, np.inf), noise, TEMPERATURE)


def closed_loop_denominator(frequency):
    """D(s) = s Cpd (1 + s tau) + (1/RF + s CF)(1 + A0 + s tau), from the node equations by hand."""
    s = 2j * np.pi * frequency
    tau = 1 / (2 * np.pi * AMPLIFIER_POLE)
    return s * CPD * (1 + s * tau) + (1 / RF + s * CF) * (1 + A0 + s * tau)


def test_closed_loop_pole():
    channel = single_pole_channel()
    frequency = np.logspace(5, 10, 2001)
    dc = abs(closed_loop_denominator(0.0))
    expected = brentq(lambda f: abs(closed_loop_denominator(f)) - np.sqrt(2) * dc, 1e6, 5e9)
    bandwidth = channel.bandwidth(frequency)
    print(f"closed-loop bandwidth {bandwidth / 1e6:.2f} MHz against {expected / 1e6:.2f} MHz by hand")
    assert bandwidth == pytest.approx(expected, rel=0.01)

    # Check the level and its sign at low frequency
    zt = channel.transimpedance(np.array([1e3]))[0]
    assert np.real(zt) < 0
    assert abs(zt) == pytest.approx(RF * A0 / (1 + A0), rel=1e-3)

    # Check that half the feedback capacitance is seen
    halved = single_pole_channel(feedback=model.Feedback(RF, CF / 2)).bandwidth(frequency)
    assert abs(halved / expected - 1) > 0.2


def test_input_noise():
    kt4 = 4 * model.BOLTZMANN * (TEMPERATURE + model.ZERO_CELSIUS)
    frequency = np.array([1e4, 50e6, 500e6])
    s = 2j * np.pi * frequency
    tau = 1 / (2 * np.pi * AMPLIFIER_POLE)
    gain = -A0 / (1 + s * tau)
    feedback = 1 / RF + s * CF

    # RF's thermal noise and en across the whole input admittance
    def by_hand(en):
        return np.sqrt(kt4 / RF + (en * np.abs((s * CPD + feedback) * gain / (gain + 1.0 * feedback))) ** 2)

    noise = single_pole_channel().input_noise(frequency)
    print(f"input noise {noise[1] * 1e12:.3f} pA/rtHz at 50 MHz against {by_hand(EN)[1] * 1e12:.3f} by hand")
    assert noise == pytest.approx(by_hand(EN), rel=0.01)

    # At low frequency this is if^2 + vn^2 / RF^2
    assert noise[0] == pytest.approx(np.sqrt(kt4 / RF + (EN / RF) ** 2), rel=0.01)

    # Check that twice the voltage noise is seen where it rules
    doubled = single_pole_channel(en=2 * EN).input_noise(frequency)
    assert doubled == pytest.approx(by_hand(2 * EN), rel=0.01)
    assert doubled[2] / noise[2] > 1.5


def test_fits_give_parameters_back():
    frequency = np.logspace(5, np.log10(2e10), 213)
    truth = model.Amplifier(8.7e-3, 6.7e9, 3.6e3, 540e6, 1.96, 1.9e6, 296e-15, 3.2, 60e6)
    gain = truth.gain(frequency)
    fitted = model.fit_amplifier(frequency, gain, truth.output_impedance(frequency),
                                 truth.input_admittance(frequency))
    print(f"fitted gm {fitted.transconductance * 1e3:.4f} mS, fold pole {fitted.fold_pole_hz / 1e9:.4f} GHz, "
          f"Ro {fitted.output_resistance:.1f} ohm, lag ratio {fitted.output_ratio:.4f}")
    for name in ("transconductance", "fold_pole_hz", "output_resistance", "output_pole_hz",
                 "output_ratio", "output_lag_hz", "input_capacitance", "damping_ratio", "damping_lag_hz"):
        assert getattr(fitted, name) == pytest.approx(getattr(truth, name), rel=1e-3), name

    feedback = model.fit_feedback(frequency, model.Feedback(RF, CF).admittance(frequency))
    assert feedback.resistance == pytest.approx(RF, rel=1e-6)
    assert feedback.capacitance == pytest.approx(CF, rel=1e-6)

    follower = model.Follower(0.8, 510e6, 1.03, 3e6, 3e9)
    fitted_follower = model.fit_follower(frequency, follower.gain(frequency))
    assert fitted_follower.pole_hz == pytest.approx(510e6, rel=1e-3)
    assert fitted_follower.zero_hz == pytest.approx(3e9, rel=1e-3)


def test_error_ratio_and_amplitude():
    margins = np.full(1000, 0.5)
    sigma = 1e-4
    amplitude = model.amplitude_for(margins, sigma, 1e-12)
    z = 7.034484
    print(f"amplitude {amplitude * 1e3:.5f} mV for equal margins, {2 * z * sigma * 1e3:.5f} mV by hand")
    assert amplitude == pytest.approx(2 * z * sigma, rel=1e-4)
    assert model.error_ratio(amplitude * margins, sigma) == pytest.approx(1e-12, rel=1e-3)

    # A shut eye needs an endless amplitude
    assert model.amplitude_for(np.array([0.5, -0.1]), sigma, 1e-12) == np.inf


def test_sensitivity_of_a_wide_channel():
    # Flat transimpedance and white noise: only the reference receiver shapes the record
    class Flat:
        def transimpedance(self, frequency):
            return np.full(np.shape(frequency), -5e3 + 0j)

        def output_noise_rms(self, low_hz, high_hz=20e9, receiver=None, points=4000):
            frequency = np.logspace(np.log10(low_hz), np.log10(high_hz), points)
            density = 2e-12 * 5e3 * np.abs(receiver(frequency))
            return float(np.sqrt(np.trapezoid(density ** 2, frequency)))

    amplitude, delay, sigma, _ = model.sensitivity(Flat(), order=7)
    by_hand = 2 * 7.034484 * sigma / 5e3
    print(f"sensitivity {amplitude * 1e6:.4f} uA against {by_hand * 1e6:.4f} uA with no intersymbol interference")
    assert amplitude == pytest.approx(by_hand, rel=0.03)


def test_prbs15():
    bits = prbs(15)
    assert len(bits) == 2 ** 15 - 1
    assert sum(bits) == 2 ** 14
    assert prbs(15, 2 * len(bits))[len(bits):] == bits


def test_missing_block_run(tmp_path):
    with pytest.raises(RawFileError):
        build_channel(tmp_path, TEMPERATURE, model.Photodiode())


def test_garbled_block_run(tmp_path):
    (tmp_path / "gain.raw").write_text("Title: model\nPlotname: AC Analysis\nFlags: complex\n"
                                       "No. Variables: two\nNo. Points: 3\nVariables:\n")
    with pytest.raises(RawFileError):
        build_channel(tmp_path, TEMPERATURE, model.Photodiode())


def test_bench_fails_on_a_failed_simulation(tmp_path):
    missing = tmp_path / "missing.spice"
    status = bench_main(["--header", str(missing), "--netlist", str(missing),
                         "--folder", str(tmp_path / "run"), "--temp", "27"])
    print(f"model bench exit {status} with its corner header missing")
    assert status == 1
