import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import MeasureError  # noqa: E402
import startup  # noqa: E402
from startup import (SAFE_CODE, admittances, band_survey, grid_hz, loop_gain, resonance, resonance_span,  # noqa: E402
                     settings, weakest_band)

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


# windowed survey

def coarse_sweep(f0, start=6e9, step=180e6, points=26, conductance=2e-3):
    freq = start + step * np.arange(points)
    return freq, conductance + 1j * 1e-12 * (freq - f0)


def test_grid_is_the_whole_sweep():
    assert grid_hz(0) == pytest.approx(6e9)
    assert grid_hz(9) == pytest.approx(6.18e9)
    assert grid_hz(225) == pytest.approx(10.5e9)


def test_resonance_span_is_the_coarse_step_of_the_rise():
    assert resonance_span(*coarse_sweep(7.3e9)) == (63, 72, 1)
    assert grid_hz(63) < 7.3e9 < grid_hz(72)
    assert resonance_span(*coarse_sweep(6.1e9)) == (0, 9, 1)


def test_resonance_span_without_one_rise_fails():
    freq, y = coarse_sweep(7.3e9)
    with pytest.raises(MeasureError):
        resonance_span(freq, y.conjugate())
    with pytest.raises(MeasureError):
        resonance_span(*coarse_sweep(11e9))


def test_resonance_span_of_a_sweep_off_the_grid_fails():
    with pytest.raises(MeasureError):
        resonance_span(*coarse_sweep(7.3e9, points=25))
    with pytest.raises(MeasureError):
        resonance_span(*coarse_sweep(7.3e9), stride=10)


def tank(band, code, freq):
    f0 = 7.3e9 + 0.1e9 * band
    gm = 0.0 if code == 0 else 2e-3 + 1e-4 * band
    return (3e-3 - gm / 2 + 1e-13 * (freq - f0)) + 1j * 1e-12 * (freq - f0)


def fake_simulator(monkeypatch, codes, admittance=tank):
    """Decks that admittances() writes, answered from admittance(band, code, freq) at the swept points."""
    controls = []

    class Result:
        cpu_s = 0.0

        def __init__(self, name, control):
            self.name = name
            self.lines = [line for line in control.splitlines() if line.startswith(("alter vband", "ac lin"))]

        def waves(self, filename):
            index = int(filename.rsplit("_", 1)[1].split(".")[0])
            ac = [line for line in self.lines if line.startswith("ac lin")][index]
            alters = [line for line in self.lines if line.startswith("alter")][4 * index:4 * index + 4]
            band = sum(1 << k for k, line in enumerate(alters) if float(line.split()[-1]) > 0)
            code = codes[0] if self.name.endswith("_coarse") else codes[index % len(codes)]
            _, _, points, first, last = ac.split()
            freq = np.linspace(float(first), float(last), int(points))
            y = admittance(band, code, freq)
            return {"frequency": freq, "yr": y.real, "yi": y.imag}

    def simulate(name, circuit, control, analysis):
        assert analysis == "ac" and "iinject tank_n tank_p dc 0 ac 1" in circuit
        controls.append((name, control))
        return Result(name, control)

    monkeypatch.setattr(startup.core_op, "simulate", simulate)
    return controls


def test_windowed_sweeps_give_the_whole_sweep_survey(monkeypatch):
    controls = fake_simulator(monkeypatch, (SAFE_CODE, 0))
    windowed = admittances("* deck\n", 1.2, temp=-40, name="vco_gain_0")
    whole = {(band, code): (FREQ, tank(band, code, FREQ)) for band in range(16) for code in (SAFE_CODE, 0)}
    assert sorted(windowed) == sorted(whole)
    assert all(windowed[point][0].size == 10 for point in windowed)
    expected, found = band_survey(whole), band_survey(windowed)
    for figures, reference in zip(found, expected):
        assert figures == pytest.approx(reference)
    assert [name for name, _ in controls] == ["vco_gain_0_coarse", "vco_gain_0"]
    assert controls[0][1].count("ac lin 26 6000000000 10500000000") == 16
    for _, control in controls:
        assert control.startswith("option temp=-40")
        assert control.count("alter vcp dc = 0.35") == control.count("ac lin")


def test_windowed_resonance_of_a_single_code_is_the_whole_sweeps(monkeypatch):
    def steep(band, code, freq):
        return tank(band, code, freq) * (1 + 0.4 * ((freq - 6e9) / 4.5e9) ** 2)

    controls = fake_simulator(monkeypatch, (10,), steep)
    windowed = admittances("* deck\n", 1.2, codes=(10,), vctrl=0.6, name="bands")
    assert sorted(windowed) == [(band, 10) for band in range(16)]
    for band in range(16):
        assert resonance(*windowed[band, 10]) == pytest.approx(resonance(FREQ, steep(band, 10, FREQ)), rel=1e-12)
    assert all(control.count("alter vcp dc = 0.6") == control.count("ac lin") for _, control in controls)
    assert not controls[0][1].startswith("option temp")


def test_a_band_without_one_coarse_resonance_fails_by_name(monkeypatch):
    def shifted(band, code, freq):
        return tank(band, code, freq) if band != 6 else tank(band, code, freq) + 1j * 5

    fake_simulator(monkeypatch, (SAFE_CODE, 0), shifted)
    with pytest.raises(MeasureError, match="band 6"):
        admittances("* deck\n", 1.2)

