import numpy as np

from measure import MeasureError


def _check(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape:
        raise MeasureError("frequency and gain differ in shape")
    if frequency.size < 3:
        raise MeasureError("too few frequency points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise MeasureError("frequency or gain holds a non-finite value")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not positive and increasing")
    return frequency, gain


def open_loop(frequency, transimpedance, icp, kvco_hz, divide, delay):
    """Loop gain of a charge-pump PLL, pump current into the filter's transimpedance.

    The phase detector gives icp / 2 pi per radian and the oscillator 2 pi kvco_hz per volt,
    so the two factors of 2 pi cancel."""
    frequency, transimpedance = _check(frequency, transimpedance)
    s = 2j * np.pi * frequency
    return icp * kvco_hz * transimpedance / (divide * s) * np.exp(-s * delay)


def _falling_crossing(frequency, level_db, threshold_db):
    below = level_db < threshold_db
    index = np.nonzero(~below[:-1] & below[1:])[0]
    if index.size == 0:
        raise MeasureError(f"the response never falls through {threshold_db:g} dB")
    i = index[0]
    x0, x1 = np.log(frequency[i]), np.log(frequency[i + 1])
    y0, y1 = level_db[i], level_db[i + 1]
    return float(np.exp(x0 + (threshold_db - y0) * (x1 - x0) / (y1 - y0))), i


def _unwrapped_phase(gain):
    phase = np.unwrap(np.angle(gain))
    # integrators give a phase between -360 and 0 degrees at the lowest frequency
    if phase[0] > 0:
        phase -= 2 * np.pi
    return np.degrees(phase)


def crossover(frequency, gain):
    """Unity-gain frequency and phase margin in degrees at it."""
    frequency, gain = _check(frequency, gain)
    magnitude_db = 20 * np.log10(np.abs(gain))
    if magnitude_db[0] <= 0:
        raise MeasureError("loop gain is below unity at the lowest frequency")
    unity, i = _falling_crossing(frequency, magnitude_db, 0.0)
    phase = _unwrapped_phase(gain)
    weight = (np.log(unity) - np.log(frequency[i])) / (np.log(frequency[i + 1]) - np.log(frequency[i]))
    phase_at_unity = phase[i] + weight * (phase[i + 1] - phase[i])
    return unity, 180.0 + phase_at_unity


def closed_loop(gain):
    gain = np.asarray(gain, dtype=complex)
    return gain / (1 + gain)


def bandwidth(frequency, gain):
    """Closed-loop half-power (-3 dB) frequency, the response taken as unity at low frequency."""
    frequency, gain = _check(frequency, gain)
    response_db = 20 * np.log10(np.abs(closed_loop(gain)))
    if abs(response_db[0]) > 0.1:
        raise MeasureError("closed-loop response is not unity at the lowest frequency")
    return _falling_crossing(frequency, response_db, -10 * np.log10(2))[0]


def peaking(frequency, gain):
    """Largest closed-loop gain in dB, 0 for a response that never rises above unity."""
    frequency, gain = _check(frequency, gain)
    response_db = 20 * np.log10(np.abs(closed_loop(gain)))
    return max(float(response_db.max()), 0.0)
