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


# each band is swept coarsely at the first code to find its resonance, and every code is then swept over
# that coarse step alone, on the points of the whole grid. Every figure reads a sweep only beside the
# resonance, so the figures are those of the whole sweep.
GRID_HZ = (AC_STOP_HZ - AC_START_HZ) / (AC_POINTS - 1)
COARSE_STRIDE = 9
INJECT = "iinject tank_n tank_p dc 0 ac 1\n"


def grid_hz(index):
    return AC_START_HZ + index * GRID_HZ


def sweeps(circuit, vdd, spans, name, temp=None, vctrl=GAIN_VCTRL):
    """Differential admittance between the tank nodes at each (band, code) of spans, over its grid indices
    (first, last, stride), with a unit current between the tank nodes and the loop closed."""
    points = list(spans)
    control = temperature_line(temp)
    for index, (band, code) in enumerate(points):
        first, last, stride = spans[band, code]
        control += settings(band, code, vctrl, vdd)
        control += [
            f"ac lin {(last - first) // stride + 1} {grid_hz(first):.0f} {grid_hz(last):.0f}",
            "let y = 1/(v(tank_p) - v(tank_n))",
            "let yr = real(y)",
            "let yi = imag(y)",
            write_vectors(f"{name}_{index}.txt", ["yr", "yi"]),
            "destroy all",
        ]
    result = core_op.simulate(name, circuit + INJECT, "\n".join(control), analysis="ac")
    found = {}
    for index, point in enumerate(points):
        waves = result.waves(f"{name}_{index}.txt")
        found[point] = (waves["frequency"], waves["yr"] + 1j * waves["yi"])
    return found


def resonance_span(freq, y, stride=COARSE_STRIDE, last=AC_POINTS - 1):
    """Grid indices (first, last, 1) of the coarse step of a coarse sweep over the whole grid in which the
    susceptance rises through zero, once."""
    if stride < 1 or last % stride or np.size(freq) != last // stride + 1:
        raise MeasureError("the coarse sweep does not span the grid")
    resonance(freq, y)
    susceptance = np.imag(np.asarray(y, dtype=complex))
    step = int(np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0][0])
    return step * stride, (step + 1) * stride, 1


def admittances(circuit, vdd, codes=(SAFE_CODE, 0), temp=None, name="vco_gain", vctrl=GAIN_VCTRL):
    """Differential admittance between the tank nodes of every band at the given codes and vctrl, each band
    over the coarse step of the grid that holds its resonance at the first code."""
    coarse = {(band, codes[0]): (0, AC_POINTS - 1, COARSE_STRIDE) for band in range(BANDS)}
    found = sweeps(circuit, vdd, coarse, f"{name}_coarse", temp, vctrl)
    spans = {}
    for band in range(BANDS):
        try:
            span = resonance_span(*found[band, codes[0]])
        except MeasureError as error:
            raise MeasureError(f"band {band}: {error}") from None
        spans.update({(band, code): span for code in codes})
    return sweeps(circuit, vdd, spans, name, temp, vctrl)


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
