import numpy as np

from measure import MeasureError
import core_op
from spice import write_vectors

SAFE_CODE = 10
BANDS = 16
CODES = 32

# the varactors are most lossy in inversion, at the low end of vctrl
GAIN_VCTRL = 0.35
AC_POINTS = 226
AC_START_HZ = 6e9
AC_STOP_HZ = 10.5e9

def settings(band, code, vctrl, vdd):
    """Alter lines for the bit sources vband0..3 and vcode0..4 and the vctrl level source vcp."""
    lines = [f"alter vband{k} dc = {vdd * ((band >> k) & 1)}" for k in range(4)]
    lines += [f"alter vcode{k} dc = {vdd * ((code >> k) & 1)}" for k in range(5)]
    lines.append(f"alter vcp dc = {vctrl}")
    return lines


def temperature_line(temp):
    return [] if temp is None else [f"option temp={temp:g}"]


def admittances(circuit, vdd, codes=(SAFE_CODE, 0), temp=None, name="vco_gain", vctrl=GAIN_VCTRL):
    """Differential admittance between the tank nodes of every band at the given codes and vctrl."""
    points = [(band, code) for band in range(BANDS) for code in codes]
    control = temperature_line(temp)
    for index, (band, code) in enumerate(points):
        control += settings(band, code, vctrl, vdd)
        control += [
            f"ac lin {AC_POINTS} {AC_START_HZ} {AC_STOP_HZ}",
            "let y = 1/(v(tank_p) - v(tank_n))",
            "let yr = real(y)",
            "let yi = imag(y)",
            write_vectors(f"{name}_{index}.txt", ["yr", "yi"]),
            "destroy all",
        ]
    # unit current between the tank nodes, the loop stays closed
    inject = "iinject tank_n tank_p dc 0 ac 1\n"
    result = core_op.simulate(name, circuit + inject, "\n".join(control), analysis="ac")
    sweeps = {}
    for index, point in enumerate(points):
        waves = result.waves(f"{name}_{index}.txt")
        sweeps[point] = (waves["frequency"], waves["yr"] + 1j * waves["yi"])
    return sweeps


def resonance(freq, y):
    """Frequency at which the susceptance of an admittance sweep rises through zero, linear between points.

    The sweep must hold exactly one such crossing."""
    freq = np.asarray(freq, dtype=float)
    y = np.asarray(y, dtype=complex)
    if freq.ndim != 1 or freq.size < 2 or freq.shape != y.shape:
        raise MeasureError("admittance sweep is missing or differs in length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(y))):
        raise MeasureError("an admittance is not finite")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("the sweep's frequency does not rise")
    susceptance = y.imag
    rise = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if rise.size != 1:
        raise MeasureError(f"{rise.size} resonances in the sweep, expected one")
    i = rise[0]
    return float(freq[i] - susceptance[i] * (freq[i + 1] - freq[i]) / (susceptance[i + 1] - susceptance[i]))


def loop_gain(freq, y_on, y_off):
    """gm times differential Rp at the resonance of the biased tank, and that frequency.

    y_on is the differential admittance between the tank nodes with the pair biased, y_off with the tail
    off. Their real parts differ by gm/2 of the pair seen through the coupling capacitors, and 1/Re(y_off)
    is Rp with every load attached."""
    freq = np.asarray(freq, dtype=float)
    y_on = np.asarray(y_on, dtype=complex)
    y_off = np.asarray(y_off, dtype=complex)
    if freq.size < 2 or freq.shape != y_on.shape or freq.shape != y_off.shape:
        raise MeasureError("admittance sweeps are missing or differ in length")
    if not (np.all(np.isfinite(y_on)) and np.all(np.isfinite(y_off))):
        raise MeasureError("an admittance is not finite")
    f0 = resonance(freq, y_on)
    g_on = np.interp(f0, freq, y_on.real)
    g_off = np.interp(f0, freq, y_off.real)
    if g_off <= 0:
        raise MeasureError("the tank with the tail off is not lossy")
    return float(2 * (g_off - g_on) / g_off), float(f0)


def band_survey(sweeps, code=SAFE_CODE, off=0):
    """Start-up gain, resonance and differential Rp of every band in the sweeps, at the given code.

    sweeps maps (band, code) to (frequency, admittance), as admittances() returns it, and must hold the
    code and the tail-off code of each band."""
    bands = sorted({band for band, _ in sweeps})
    if not bands:
        raise MeasureError("no admittance sweep")
    gain, resonance, rp = {}, {}, {}
    for band in bands:
        if (band, code) not in sweeps or (band, off) not in sweeps:
            raise MeasureError(f"band {band} lacks the sweep at code {code} or {off}")
        freq, y_on = sweeps[band, code]
        y_off = sweeps[band, off][1]
        try:
            gain[band], resonance[band] = loop_gain(freq, y_on, y_off)
        except MeasureError as error:
            raise MeasureError(f"band {band}: {error}") from None
        rp[band] = 1 / float(np.interp(resonance[band], freq, np.real(y_off)))
    return gain, resonance, rp


def weakest_band(gain):
    """Band of least start-up gain."""
    if not gain:
        raise MeasureError("no band to judge")
    if not all(np.isfinite(value) for value in gain.values()):
        raise MeasureError("a start-up gain is not finite")
    return min(gain, key=lambda band: gain[band])
