from pathlib import Path

import numpy as np
import pytest

import noise
from measure import MeasureError, crossings

CASES = Path(__file__).resolve().parent / "cases"
CARRIER = 8e9
PERIOD = 1 / CARRIER


def approx(value, rel=1e-6):
    return pytest.approx(value, rel=rel, abs=0)


def kicked_sine(isf, step=0.02, kicks=24, spacing=3, start=2.5e-9, steps=200):
    """Samples of sin(w t + phi), phi stepping by step * isf(x) at each kick, x the phase at the kick, and
    the zero crossings of the result as the bench finds them."""
    times = start + np.arange(kicks) * (spacing + 1 / kicks) * PERIOD
    stop = times[-1] + spacing * PERIOD
    time = np.arange(0, stop, PERIOD / steps)
    phase = 2 * np.pi * CARRIER * time
    expected = []
    offset = 0.0
    for kick in times:
        x = np.mod(2 * np.pi * CARRIER * kick + offset, 2 * np.pi)
        shift = step * isf(x)
        expected.append((x, shift))
        offset += shift
        phase[time > kick] += shift
    values = np.sin(phase)
    rises = crossings(time, values, 0.0, "rise")
    falls = crossings(time, values, 0.0, "fall")
    edges = np.concatenate([rises, falls])
    order = np.argsort(edges)
    rising = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])[order]
    settled = edges[order] > start / 2
    return edges[order][settled], rising[settled], times, stop, np.array(expected)


@pytest.mark.parametrize("isf, rms, dc", [
    (np.cos, 1 / np.sqrt(2), 0.0),
    (lambda x: 0.3 - 0.8 * np.sin(x), np.sqrt(0.09 + 0.32), 0.3),
])
def test_isf_of_a_kicked_sine(isf, rms, dc):
    edges, rising, kicks, stop, expected = kicked_sine(isf)
    phases, steps = noise.kick_shifts(edges, rising, kicks, noise.ISF_WAIT, stop)
    assert np.allclose(np.angle(np.exp(1j * (phases - expected[:, 0]))), 0.0, atol=0.01)
    assert np.allclose(steps, expected[:, 1], atol=0.02 * 0.02)
    _, gamma = noise.on_grid(phases, steps / 0.02)
    measured_rms, measured_dc = noise.rms_and_dc(gamma)
    assert measured_rms == approx(rms, rel=0.02)
    assert measured_dc == pytest.approx(dc, abs=0.01)


def test_isf_sign_follows_the_kick():
    edges, rising, kicks, stop, _ = kicked_sine(lambda x: np.ones_like(x))
    _, steps = noise.kick_shifts(edges, rising, kicks, noise.ISF_WAIT, stop)
    assert np.all(steps == approx(0.02, rel=0.02))


def test_kick_shifts_fail_without_crossings():
    with pytest.raises(MeasureError):
        noise.kick_shifts([], [], [1e-9], noise.ISF_WAIT)
    edges, rising, kicks, stop, _ = kicked_sine(np.cos)
    garbled = edges.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        noise.kick_shifts(garbled, rising, kicks, noise.ISF_WAIT, stop)
    with pytest.raises(MeasureError):
        noise.kick_shifts(np.delete(edges, 40), np.delete(rising, 40), kicks, noise.ISF_WAIT, stop)


def test_pair_and_tail_weights():
    assert noise.pair_weight([1e-3], [1e-3], rest=1e-3) == approx([1.0])
    assert noise.pair_weight([2e-3], [0.0], rest=1e-3) == approx([0.0])
    assert noise.tail_weight([2e-3], [0.0]) == approx([-0.5])
    assert noise.tail_weight([0.0], [2e-3]) == approx([0.5])
    with pytest.raises(MeasureError):
        noise.pair_weight([0.0], [0.0], rest=1e-3)


def test_pushing_from_two_codes():
    points = {(9, 13, 0.6): (7.990e9, 0.7, -0.01), (9, 14, 0.6): (7.993e9, 0.72, 0.01)}
    assert noise.pushing(points, 9, 14, 3e-3) == approx(3e6 / (3e-3 / 14), rel=1e-6)
    swapped = {(9, 13, 0.6): points[(9, 14, 0.6)], (9, 14, 0.6): points[(9, 13, 0.6)]}
    assert noise.pushing(swapped, 9, 14, 3e-3) == approx(-3e6 / (3e-3 / 14), rel=1e-6)
    with pytest.raises(MeasureError):
        noise.pushing({(9, 14, 0.6): points[(9, 14, 0.6)]}, 9, 14, 3e-3)
    with pytest.raises(MeasureError):
        noise.pushing(points, 9, 14, float("nan"))


OFFSET = np.logspace(4, 8, 801)


def test_white_source_into_the_tank():
    white = 4e-22
    ssb = noise.oscillator_noise(OFFSET, white, np.zeros_like(OFFSET), 0.5, 0.1, 2e-13)
    expected = white * 0.25 / (2 * 4e-26 * (2 * np.pi * OFFSET) ** 2)
    assert ssb == approx(expected, rel=1e-9)


def test_flicker_source_into_the_tank_goes_through_the_dc_term():
    flicker = 1e-18 / OFFSET
    ssb = noise.oscillator_noise(OFFSET, 0.0, flicker, 0.7, 0.2, 2e-13)
    expected = flicker * 0.04 / (2 * 4e-26 * (2 * np.pi * OFFSET) ** 2)
    assert ssb == approx(expected, rel=1e-9)
    assert noise.oscillator_noise(OFFSET, 0.0, flicker, 0.7, 0.0, 2e-13) == approx(0.0 * OFFSET)


def test_white_and_flicker_split_in_either_order():
    spectrum = 1e-20 + 1e-16 / OFFSET
    floor, flicker = noise.white_and_flicker(OFFSET, spectrum)
    assert floor == approx(1e-20 + 1e-24)
    assert flicker[0] == approx(1e-20 - 1e-24, rel=1e-6)
    floor, flicker = noise.white_and_flicker(OFFSET[::-1], spectrum[::-1])
    assert floor == approx(1e-20 + 1e-24)
    assert flicker[-1] == approx(1e-20 - 1e-24, rel=1e-6)


def test_white_and_flicker_fail_on_bad_spectra():
    with pytest.raises(MeasureError):
        noise.white_and_flicker(OFFSET, np.full_like(OFFSET, np.nan))
    with pytest.raises(MeasureError):
        noise.white_and_flicker([], [])
    with pytest.raises(MeasureError):
        noise.white_and_flicker(OFFSET, -np.ones_like(OFFSET))


def test_fm_of_a_control_voltage():
    ssb = noise.fm_noise(OFFSET, np.full_like(OFFSET, 1e-14), 300e6)
    assert ssb == approx(9e16 * 1e-14 / OFFSET ** 2 / 2, rel=1e-9)


def test_pump_noise_through_a_first_order_loop():
    corner = 5e6
    closed = 1 / (1 + 1j * OFFSET / corner)
    ssb = noise.in_loop_noise(np.full_like(OFFSET, 1e-22), closed, 250e-6, 32)
    in_band = 1e-22 * (2 * np.pi * 32 / 250e-6) ** 2 / 2
    assert ssb[0] == approx(in_band, rel=1e-5)
    assert np.interp(corner, OFFSET, ssb) == approx(in_band / 2, rel=1e-3)
    assert ssb[-1] == approx(in_band / (1 + 400), rel=1e-3)


def test_jitter_of_a_known_spectrum():
    level = 1e-12
    expected = np.sqrt(2 * level * (1e8 - 1e4)) / (2 * np.pi * CARRIER)
    assert noise.integrated_jitter(OFFSET, np.full_like(OFFSET, level), CARRIER) == approx(expected, rel=1e-9)
    falling = 1e-2 / OFFSET ** 2
    expected = np.sqrt(2 * 1e-2 * (1e-4 - 1e-8)) / (2 * np.pi * CARRIER)
    assert noise.integrated_jitter(OFFSET, falling, CARRIER) == approx(expected, rel=1e-3)


def test_jitter_needs_the_whole_band_and_finite_values():
    with pytest.raises(MeasureError):
        noise.integrated_jitter(OFFSET[OFFSET < 5e7], np.ones(np.count_nonzero(OFFSET < 5e7)), CARRIER)
    bad = np.ones_like(OFFSET)
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        noise.integrated_jitter(OFFSET, bad, CARRIER)
    with pytest.raises(MeasureError):
        noise.integrated_jitter([], [], CARRIER)


def test_noise_plot_is_read_and_referred():
    vectors = noise.read_raw(CASES / "noise_plot.raw")
    assert vectors["frequency"] == approx([1e4, 1e5])
    totals = noise.device_totals(vectors)
    assert sorted(totals) == ["n.xtop.xpump.xm1.nsg13_lv_nmos", "r.xtop.xfilter.r1"]
    assert noise.referred(vectors) == approx([2e-12 / 5e-9, 1e-12 / 3e-9])
    instances = {"xtop.xpump.xm1": ("sg13_lv_nmos", ["xtop.cp", "xtop.dn", "xtop.x", "0"]),
                 "xtop.xfilter.r1": ("r", ["xtop.cp", "xtop.xfilter.zero"])}
    sums = noise.grouped(totals, instances, ("pump", "filter"), noise.referred(vectors))
    assert sums["pump"] == approx([(4e-9 * 2e-12 / 5e-9) ** 2, 0.0])
    assert sums["filter"] == approx([(3e-9 * 2e-12 / 5e-9) ** 2, (3e-9 * 1e-12 / 3e-9) ** 2])


@pytest.mark.parametrize("name", ["noise_empty.raw", "noise_truncated.raw", "noise_nan.raw", "noise_missing.raw"])
def test_bad_noise_plot_fails(name):
    with pytest.raises(MeasureError):
        noise.read_raw(CASES / name)


def test_core_devices_fall_in_their_groups():
    core = "xtop.xtank.xcore."
    assert noise.source_of(core + "xq1", "npn13g2", ["xtop.tank_p", core + "base_p", core + "tail", "0"]) == "pair"
    assert noise.source_of(core + "x51", "sg13_lv_nmos", ["vctrl", core + "var_p0", "vctrl", "vctrl"]) == "varactor"
    assert noise.source_of(core + "x7", "sg13_lv_pmos", [core + "str_gate", core + "str_gate", "vcc", "vcc"]) == "taps"
    assert noise.source_of(core + "x1", "sg13_lv_nmos", [core + "tail", core + "gate4", "0", "0"]) == "tail"
    assert noise.source_of(core + "x112", "sg13_lv_nmos", [core + "bank_n2", core + "band_n2", core + "bank_p2",
                                                           "0"]) == "bank"
    assert noise.source_of("xtop.xtank.xcoil.r1", "r", ["xtop.xtank.xcoil.wind_p", "vcc"]) == "tank"
    assert noise.source_of("xtop.xbias.xmvv", "sg13_lv_pmos", ["xtop.vvar", "xtop.xbias.pg", "vcc", "vcc"]) == "bias"
    assert noise.source_of("r_band0", "r", ["band0_drive", "band0"]) is None
    assert noise.element_path("n.xtop.xtank.xcore.x1.nsg13_lv_nmos", {core + "x1": None}) == core + "x1"
    assert noise.element_path("rl", {core + "x1": None}) is None
