"""Neighbour figures tests"""

import numpy as np
import pytest

from hemlock.neighbour import excursion, figures, main, reference_filter

STEP = 0.1e-9


def grid(end=2e-6):
    return np.arange(0, end, STEP)


def test_filter_passes_dc_and_halves_power_at_its_corner():
    time = grid(1e-6)
    assert reference_filter(time, np.full(time.shape, 0.7))[-1] == pytest.approx(0.7, abs=1e-9)

    # A sine at 0.75 times the bit rate comes out 3 dB down
    corner = 0.75 * 250e6
    sine = np.sin(2 * np.pi * corner * time)
    settled = time > 200e-9
    out = reference_filter(time, sine)[settled]
    assert np.ptp(out) / 2 == pytest.approx(1 / np.sqrt(2), rel=0.02)


def test_filter_cuts_a_short_spike():
    time = grid(400e-9)
    spike = np.where((time >= 100e-9) & (time < 100.3e-9), 10e-3, 0.0)
    out = reference_filter(time, spike)
    assert out.max() < 2.5e-3
    assert out.max() > 0.5e-3


def test_filter_refuses_an_uneven_grid():
    time = np.concatenate([grid(100e-9), [100.5e-9, 101e-9]])
    with pytest.raises(ValueError, match="equal steps"):
        reference_filter(time, np.zeros(time.shape))


def test_excursion_takes_either_sign_in_both_orders():
    time = grid(100e-9)
    for first, second in ((3e-3, -5e-3), (-5e-3, 3e-3)):
        values = np.zeros(time.shape)
        values[100] = first
        values[500] = second
        assert excursion(time, values, 0, 100e-9, 0.0) == pytest.approx(5e-3)
    assert excursion(time, values, 0, 30e-9, 0.0) == pytest.approx(5e-3 if first < 0 else 3e-3)


def test_figures_refer_a_slow_step_to_the_input():
    # 4.7 mV slow shift for 4.7 kohm is 1 uA; the wake window holds the whole step
    time = grid()
    t_enable, t_fc, t_off = 300e-9, 500e-9, 1.5e-6
    signal = np.interp(time, [0, t_enable, t_enable + 100e-9, t_off, t_off + 100e-9, 2e-6],
                       [0, 0, 4.7e-3, 4.7e-3, 0, 0])
    result = figures(time, signal, t_enable, t_fc, t_off, 4.7e3)
    assert result["shift"] == pytest.approx(1.0, rel=1e-3)
    assert result["wake"] == pytest.approx(1.0, rel=1e-2)
    assert result["off"] == pytest.approx(1.0, rel=1e-2)
    assert result["fc"] < 1.01


def test_figures_take_the_cut_wake_against_its_own_start():
    # A 2.35 mV kick 100 ns into the second wake is 0.5 uA; the first wake is quiet
    time = grid(4e-6)
    kick = np.where((time >= 2.6e-6) & (time < 2.7e-6), 2.35e-3, 0.0)
    signal = 1e-3 * (time > 3.9e-6) + kick
    result = figures(time, signal, 300e-9, 500e-9, 1.5e-6, 4.7e3, 2.5e-6, 2.65e-6)
    assert result["cut"] == pytest.approx(0.5, rel=2e-2)
    assert result["wake"] == pytest.approx(0.0, abs=1e-9)


def test_figures_refuse_events_out_of_order():
    time = grid()
    with pytest.raises(ValueError, match="order"):
        figures(time, np.zeros(time.shape), 500e-9, 300e-9, 1.5e-6, 4.7e3)


def test_main_fails_on_a_raw_file_without_the_vectors(single_pole_raw, capsys):
    assert main([str(single_pole_raw)]) == 1
    assert "hemlock.neighbour" in capsys.readouterr().err


def test_main_fails_on_a_garbled_raw_file(garbled_header_raw):
    assert main([str(garbled_header_raw)]) == 1
