"""Frequency response tests"""

import numpy as np
import pytest

from hemlock.response import bandwidth_3db, fit_single_pole, magnitude_at

FREQUENCY = np.logspace(5, 11, 121)


def single_pole(gain, pole, frequency=FREQUENCY):
    return gain / (1 + 1j * frequency / pole)


def test_single_pole_fit():
    gain, pole = fit_single_pole(FREQUENCY, single_pole(5000, 300e6))
    print(f"fit: gain {gain:.2f}, pole {pole / 1e6:.3f} MHz against 5000 and 300 MHz")
    assert abs(pole / 300e6 - 1) < 0.01
    assert abs(gain / 5000 - 1) < 0.01

    # Check that a pole twice as high fails
    _, doubled = fit_single_pole(FREQUENCY, single_pole(5000, 600e6))
    assert abs(doubled / 300e6 - 1) > 0.01


def test_single_pole_fit_inverting():
    gain, pole = fit_single_pole(FREQUENCY, single_pole(-12.5, 40e6))
    assert gain == pytest.approx(-12.5, rel=1e-3)
    assert pole == pytest.approx(40e6, rel=1e-3)


def test_single_pole_fit_range():
    # Spoil the points above 1 GHz, which max_hz must leave out
    response = single_pole(5000, 300e6) * np.where(FREQUENCY > 1e9, 10, 1)
    _, pole = fit_single_pole(FREQUENCY, response, max_hz=1e9)
    print(f"fit up to 1 GHz: {pole / 1e6:.3f} MHz")
    assert abs(pole / 300e6 - 1) < 0.01
    _, spoiled = fit_single_pole(FREQUENCY, response)
    assert abs(spoiled / 300e6 - 1) > 0.01


def test_midband_magnitude():
    response = single_pole(4000, 300e6)
    assert magnitude_at(FREQUENCY, response, 1e6) == pytest.approx(4000, rel=1e-3)
    expected = 4000 / np.sqrt(1 + (123e6 / 300e6) ** 2)
    assert magnitude_at(FREQUENCY, response, 123e6) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(ValueError):
        magnitude_at(FREQUENCY, response, 1e3)


def test_bandwidth_single_pole():
    bandwidth = bandwidth_3db(FREQUENCY, single_pole(4000, 250e6), 1e6)
    # The 1 MHz reference sits slightly below DC gain, so solve for the exact crossing
    reference = 1 / (1 + (1e6 / 250e6) ** 2)
    expected = 250e6 * np.sqrt(2 / reference - 1)
    print(f"single pole: {bandwidth / 1e6:.3f} MHz against {expected / 1e6:.3f} MHz")
    assert abs(bandwidth / expected - 1) < 0.002


def test_bandwidth_two_poles():
    first, second = 200e6, 500e6
    response = 4000 / ((1 + 1j * FREQUENCY / first) * (1 + 1j * FREQUENCY / second))

    # Solve (1 + x / first^2)(1 + x / second^2) = 2 for x = f^2
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    x = (-b + np.sqrt(b * b + 4 * a)) / (2 * a)
    expected = np.sqrt(x)

    bandwidth = bandwidth_3db(FREQUENCY, response)
    print(f"two poles: {bandwidth / 1e6:.3f} MHz against {expected / 1e6:.3f} MHz")
    assert abs(bandwidth / expected - 1) < 0.002
    assert bandwidth < first


def test_bandwidth_with_peaking():
    # Make a second order with Q = 1, which peaks before it falls
    f0, quality = 300e6, 1.0
    s = 1j * FREQUENCY / f0
    response = 1 / (1 + s / quality + s * s)
    u2 = ((2 - 1 / quality ** 2) + np.sqrt((2 - 1 / quality ** 2) ** 2 + 4)) / 2
    expected = f0 * np.sqrt(u2)
    bandwidth = bandwidth_3db(FREQUENCY, response, 1e6)
    print(f"peaking response: {bandwidth / 1e6:.3f} MHz against {expected / 1e6:.3f} MHz")
    assert abs(bandwidth / expected - 1) < 0.005


def test_bandwidth_never_crossed():
    frequency = np.logspace(5, 7, 21)
    with pytest.raises(ValueError, match="never falls"):
        bandwidth_3db(frequency, single_pole(4000, 300e6, frequency))


def test_bad_input():
    with pytest.raises(ValueError):
        bandwidth_3db(FREQUENCY[::-1], single_pole(1, 1e8))
    with pytest.raises(ValueError):
        fit_single_pole(FREQUENCY, np.full(len(FREQUENCY), np.nan))
