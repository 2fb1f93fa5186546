"""Frequency response figures"""

import numpy as np
from scipy.optimize import least_squares


def _checked(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response)
    if frequency.ndim != 1 or response.shape != frequency.shape:
        raise ValueError("frequency and response must be 1-D arrays of one length")
    if len(frequency) < 2:
        raise ValueError("a response needs at least two frequency points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ValueError("frequency or response holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and strictly increasing")
    return frequency, response


def _interpolate_db(frequency, magnitude_db, at_hz):
    return float(np.interp(np.log10(at_hz), np.log10(frequency), magnitude_db))


def magnitude_at(frequency, response, at_hz):
    """|response| at at_hz, interpolated in dB against log frequency."""
    frequency, response = _checked(frequency, response)
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise ValueError(
            f"{at_hz:g} Hz is outside the swept range {frequency[0]:g} to {frequency[-1]:g} Hz"
        )

    magnitude_db = 20 * np.log10(np.abs(response))
    return 10 ** (_interpolate_db(frequency, magnitude_db, at_hz) / 20)


def bandwidth_3db(frequency, response, midband_hz=None):
    """First frequency above midband_hz where |response| falls below midband / sqrt(2)."""
    frequency, response = _checked(frequency, response)
    if midband_hz is None:
        midband_hz = frequency[0]
    midband = magnitude_at(frequency, response, midband_hz)
    threshold = midband / np.sqrt(2)
    magnitude = np.abs(response)

    # Find the first point below the threshold
    start = int(np.searchsorted(frequency, midband_hz))
    below = np.nonzero(magnitude[start:] < threshold)[0]
    if len(below) == 0:
        raise ValueError(
            f"response never falls 3 dB below {midband:.6g} up to {frequency[-1]:g} Hz"
        )
    index = start + int(below[0])

    # Interpolate the crossing in dB against log frequency
    if index == start:
        left_hz, left = midband_hz, midband
    else:
        left_hz, left = frequency[index - 1], magnitude[index - 1]
    right_hz, right = frequency[index], magnitude[index]
    fraction = (20 * np.log10(left / threshold)) / (20 * np.log10(left / right))
    return float(10 ** (np.log10(left_hz) + fraction * np.log10(right_hz / left_hz)))


def fit_single_pole(frequency, response, max_hz=None, min_hz=None):
    """DC gain and pole frequency of gain / (1 + j f / pole), least squares on complex data."""
    frequency, response = _checked(frequency, response)
    if max_hz is not None or min_hz is not None:
        keep = (frequency <= (np.inf if max_hz is None else max_hz)) & (frequency >= (min_hz or 0))
        frequency, response = frequency[keep], response[keep]
        if len(frequency) < 2:
            raise ValueError(f"fewer than two points from {min_hz or 0:g} to {max_hz or np.inf:g} Hz")
    response = response.astype(complex)

    # Start from the linearized fit, response * (1 + j f / pole) = gain
    rows = np.concatenate([
        np.column_stack([np.ones_like(frequency), frequency * response.imag]),
        np.column_stack([np.zeros_like(frequency), -frequency * response.real]),
    ])
    targets = np.concatenate([response.real, response.imag])
    (gain, inverse_pole), *_ = np.linalg.lstsq(rows, targets, rcond=None)
    if inverse_pole <= 0 or gain == 0:
        raise ValueError("response does not fall like a single pole")

    # Refine on the complex error itself
    def error(parameters):
        model = parameters[0] / (1 + 1j * frequency / np.exp(parameters[1]))
        difference = model - response
        return np.concatenate([difference.real, difference.imag])

    start = np.array([gain, np.log(1 / inverse_pole)])
    result = least_squares(error, start, x_scale=np.array([abs(gain), 1.0]), xtol=1e-14, ftol=1e-14)
    if not result.success:
        raise ValueError(f"single-pole fit did not converge: {result.message}")
    return float(result.x[0]), float(np.exp(result.x[1]))



def lag_pole(frequency, gain, pole, ratio, lag, zero=np.inf, ratio2=1.0, lag2=1.0):
    """gain (1 + (ratio - 1) / (1 + j f / lag)) (1 + (ratio2 - 1) / (1 + j f / lag2)) (1 + j f / zero) / (1 + j f / pole)."""
    frequency = np.asarray(frequency, dtype=float)
    return (gain * (1 + (ratio - 1) / (1 + 1j * frequency / lag)) * (1 + (ratio2 - 1) / (1 + 1j * frequency / lag2))
            * (1 + 1j * frequency / zero) / (1 + 1j * frequency / pole))


def fit_lag_pole(frequency, response, max_hz=None, with_zero=False, second_lag=False):
    """Gain, pole, low-frequency ratio, lag frequency and zero of lag_pole, least squares on relative error.

    ratio is the response at DC over gain, the level above the lag, so a
    response that falls by half between kHz and MHz before its pole has
    ratio 2. ratio is held between 0.1 and 10, and the lag two decades under
    the top of the band, where it can't stand in for the pole. with_zero adds
    a zero above the pole, for a stage with feedthrough; without it the zero
    returned is inf. second_lag adds a second lag, returned as ratio2 and
    lag2 after the zero, held a decade under the top of the band, and fitted
    from several starts, keeping the best.
    """
    frequency, response = _checked(frequency, response)
    if max_hz is not None:
        keep = frequency <= max_hz
        frequency, response = frequency[keep], response[keep]
    if len(frequency) < 6:
        raise ValueError("a lag and a pole need at least six points")
    response = response.astype(complex)
    lowest, highest = np.log(frequency[0]), np.log(frequency[-1] / 100)
    if highest <= lowest:
        raise ValueError("a lag and a pole need a band of more than two decades")

    # Start from one pole above the lag and the lowest point for the ratio
    upper = frequency >= np.sqrt(frequency[0] * frequency[-1])
    gain, pole = fit_single_pole(frequency[upper], response[upper])
    ratio = float(np.real(response[0] / gain))
    middle = np.abs(response) <= abs(gain) * (1 + ratio) / 2
    lag = float(frequency[np.argmax(middle)]) if middle.any() else float(frequency[0])
    floor = min(max(abs(response[-1] / gain), 1e-3), 0.5)

    def unpack(parameters):
        zero = parameters[1] + parameters[4] if with_zero else np.inf
        values = (parameters[0], np.exp(parameters[1]), parameters[2], np.exp(parameters[3]), np.exp(zero))
        if second_lag:
            values += (parameters[5], np.exp(parameters[6]))
        return values

    def error(parameters):
        difference = lag_pole(frequency, *unpack(parameters)) / response - 1
        return np.concatenate([difference.real, difference.imag])

    start = np.array([gain, np.log(pole), min(max(ratio, 0.2), 5.0), np.clip(np.log(lag), lowest, highest),
                      -np.log(floor)])
    bounds = ([-np.inf, -np.inf, 0.1, lowest, 0.0], [np.inf, np.inf, 10.0, highest, np.inf])
    scale = [abs(gain), 1.0, 1.0, 1.0, 1.0]
    starts = [start]
    if second_lag:
        # Start the second lag at each decade of the band, the first one where it was
        upper = np.log(frequency[-1] / 10)
        bounds = (bounds[0] + [0.1, lowest], bounds[1] + [10.0, upper])
        scale += [1.0, 1.0]
        starts = [np.concatenate([start, [1.5, position]])
                  for position in np.arange(lowest + 1.0, upper, np.log(10))]
    best = None
    for guess in starts:
        result = least_squares(error, guess, bounds=bounds, x_scale=np.array(scale),
                               xtol=1e-12, ftol=1e-12, max_nfev=4000)
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise ValueError(f"lag and pole fit did not converge: {result.message}")
    return tuple(float(value) for value in unpack(best.x))
