import numpy as np
import pytest

from loop import lock_figures
from measure import MeasureError

VDD = 1.2
VCC = 1.5


def loop_waves(fb_delay, divide=32, cycles=14, jitter=None, idd=-2e-3, icc=-10e-3):
    """Reference at 250 MHz, feedback delayed, tank at divide times the feedback."""
    period = 4e-9
    time = np.arange(0, cycles * period, 1e-12) + 0.3e-12
    ref = VDD / 2 * (1 + np.tanh(30 * np.sin(2 * np.pi * time / period)))
    delay = np.full(time.size, fb_delay)
    if jitter is not None:
        delay = delay + jitter(time)
    fb = VDD / 2 * (1 + np.tanh(30 * np.sin(2 * np.pi * (time - delay) / period)))
    tank = 0.4 * np.sin(2 * np.pi * divide * (time - delay) / period)
    return {
        "time": time,
        "v(ref)": ref,
        "v(fb)": fb,
        "v(xtop.tank_p)": VCC + tank,
        "v(xtop.tank_n)": VCC - tank,
        "v(vctrl)": np.full(time.size, 0.6),
        "i(vvdd)": np.full(time.size, idd),
        "i(vvcc)": np.full(time.size, icc),
    }


def test_locked_loop_with_lagging_feedback():
    figures = lock_figures(loop_waves(12e-12), stop=56e-9, vdd=VDD, vcc=VCC)
    assert figures["phase_error_ps"] == pytest.approx(12, abs=0.3)
    assert figures["mean_error_ps"] == pytest.approx(12, abs=0.3)
    assert figures["wander_ps"] == pytest.approx(0, abs=0.3)
    assert figures["ratio"] == 32
    assert figures["power_mw"] == pytest.approx(1.2 * 2 + 1.5 * 10, rel=1e-6)


def test_leading_feedback_gives_a_negative_mean_and_the_same_magnitude():
    figures = lock_figures(loop_waves(-12e-12), stop=56e-9, vdd=VDD, vcc=VCC)
    assert figures["mean_error_ps"] == pytest.approx(-12, abs=0.3)
    assert figures["phase_error_ps"] == pytest.approx(12, abs=0.3)


def test_wander_of_a_slow_phase_ramp():
    figures = lock_figures(loop_waves(0.0, jitter=lambda t: 5e-12 * t / 56e-9), stop=56e-9, vdd=VDD, vcc=VCC)
    assert figures["wander_ps"] == pytest.approx(5 * 40 / 56, abs=0.3)


def test_wrong_division_shows_in_the_ratio():
    assert lock_figures(loop_waves(0.0, divide=31), stop=56e-9, vdd=VDD, vcc=VCC)["ratio"] == 31
    assert lock_figures(loop_waves(0.0, divide=16), stop=56e-9, vdd=VDD, vcc=VCC)["ratio"] == 16


def test_missing_vectors_or_edges_fail():
    waves = loop_waves(0.0)
    del waves["v(fb)"]
    with pytest.raises(KeyError):
        lock_figures(waves, stop=56e-9, vdd=VDD, vcc=VCC)
    with pytest.raises(MeasureError):
        lock_figures(loop_waves(0.0, cycles=5), stop=20e-9, vdd=VDD, vcc=VCC)
