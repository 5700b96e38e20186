import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import MeasureError  # noqa: E402
from startup import band_survey, loop_gain, settings, weakest_band  # noqa: E402

FREQ = np.linspace(6e9, 10.5e9, 226)


def pair_admittance(freq, gm, coupling, rp, inductance=0.8e-9, capacitance=0.5e-12):
    """Differential admittance of a tank and a cross-coupled pair, solved node by node.

    Each side holds half the tank to an AC ground (2 rp, inductance / 2, 2 capacitance) and a collector
    that sinks gm times coupling times the opposite side's voltage."""
    admittances = []
    for f in freq:
        omega = 2 * np.pi * f
        side = 1 / (rp / 2) + 1j * omega * 2 * capacitance + 1 / (1j * omega * inductance / 2)
        g = gm * coupling
        nodes = np.array([[side, g], [g, side]], dtype=complex)
        vp, vn = np.linalg.solve(nodes, np.array([1.0, -1.0], dtype=complex))
        admittances.append(1 / (vp - vn))
    return np.array(admittances)


# loop gain

def test_loop_gain_of_a_cross_coupled_pair_worked_by_hand():
    # 16 mS per device, 0.75 of the swing at the bases and Rp = 300 ohm differential: the pair's
    # effective gm is 12 mS and gm * Rp = 3.6
    y_on = pair_admittance(FREQ, 16e-3, 0.75, 300.0)
    y_off = pair_admittance(FREQ, 0.0, 0.75, 300.0)
    gain, f0 = loop_gain(FREQ, y_on, y_off)
    assert gain == pytest.approx(3.6, rel=1e-6)
    assert f0 == pytest.approx(1 / (2 * np.pi * np.sqrt(0.8e-9 * 0.5e-12)), rel=1e-3)


def test_loop_gain_of_a_lossy_pair_is_below_one():
    gain, _ = loop_gain(FREQ, pair_admittance(FREQ, 2e-3, 0.75, 300.0), pair_admittance(FREQ, 0.0, 0.75, 300.0))
    assert gain == pytest.approx(2e-3 * 0.75 * 300.0)
    assert gain < 1


def test_loop_gain_needs_one_resonance_and_a_lossy_tank():
    flat = pair_admittance(FREQ, 0.0, 0.75, 300.0, capacitance=0.1e-12)
    with pytest.raises(MeasureError):
        loop_gain(FREQ, flat, flat)
    with pytest.raises(MeasureError):
        loop_gain(FREQ, pair_admittance(FREQ, 0.0, 0.75, -300.0), pair_admittance(FREQ, 0.0, 0.75, -300.0))
    y = pair_admittance(FREQ, 0.0, 0.75, 300.0)
    with pytest.raises(MeasureError):
        loop_gain(FREQ, y[:-1], y)
    bad = y.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        loop_gain(FREQ, bad, y)


# band survey

def sweeps_of(bands):
    """Sweeps at the safe code 10 and with the tail off, band to (gm, Rp, capacitance)."""
    sweeps = {}
    for band, (gm, rp, capacitance) in bands.items():
        sweeps[band, 10] = (FREQ, pair_admittance(FREQ, gm, 0.75, rp, capacitance=capacitance))
        sweeps[band, 0] = (FREQ, pair_admittance(FREQ, 0.0, 0.75, rp, capacitance=capacitance))
    return sweeps


def test_survey_gives_gain_resonance_and_differential_rp_of_each_band():
    gain, resonance, rp = band_survey(sweeps_of({0: (16e-3, 300.0, 0.55e-12), 1: (16e-3, 450.0, 0.45e-12)}))
    assert gain[0] == pytest.approx(3.6, rel=1e-6)
    assert gain[1] == pytest.approx(5.4, rel=1e-6)
    assert rp[0] == pytest.approx(300.0, rel=1e-3)
    assert rp[1] == pytest.approx(450.0, rel=1e-3)
    assert resonance[0] < resonance[1]
    assert resonance[1] == pytest.approx(1 / (2 * np.pi * np.sqrt(0.8e-9 * 0.45e-12)), rel=1e-3)


def test_survey_reads_the_code_asked_for():
    sweeps = sweeps_of({0: (16e-3, 300.0, 0.5e-12)})
    sweeps[0, 20] = (FREQ, pair_admittance(FREQ, 32e-3, 0.75, 300.0))
    assert band_survey(sweeps, code=20)[0][0] == pytest.approx(7.2, rel=1e-6)


def test_survey_needs_both_codes_of_every_band():
    sweeps = sweeps_of({0: (16e-3, 300.0, 0.5e-12), 1: (16e-3, 300.0, 0.5e-12)})
    del sweeps[1, 0]
    with pytest.raises(MeasureError, match="band 1"):
        band_survey(sweeps)
    with pytest.raises(MeasureError):
        band_survey({})


def test_survey_names_the_band_of_a_garbled_sweep():
    sweeps = sweeps_of({0: (16e-3, 300.0, 0.5e-12), 3: (16e-3, 300.0, 0.5e-12)})
    freq, y = sweeps[3, 10]
    y = y.copy()
    y[7] = np.inf
    sweeps[3, 10] = (freq, y)
    with pytest.raises(MeasureError, match="band 3"):
        band_survey(sweeps)


# weakest band

def test_weakest_band_in_either_order():
    assert weakest_band({0: 3.1, 1: 4.5}) == 0
    assert weakest_band({0: 4.5, 1: 3.1}) == 1
    assert weakest_band({5: 6.0, 2: 2.9, 9: 3.0}) == 2


def test_weakest_band_rejects_an_empty_or_garbled_survey():
    with pytest.raises(MeasureError):
        weakest_band({})
    with pytest.raises(MeasureError):
        weakest_band({0: 3.1, 1: float("nan")})


# deck settings

def test_settings_set_the_bits_of_band_and_code():
    lines = settings(0b1010, 0b10011, 0.35, 1.2)
    assert lines[:4] == [f"alter vband{k} dc = {v}" for k, v in enumerate((0.0, 1.2, 0.0, 1.2))]
    assert lines[4:9] == [f"alter vcode{k} dc = {v}" for k, v in enumerate((1.2, 1.2, 0.0, 0.0, 1.2))]
    assert lines[9] == "alter vcp dc = 0.35"
