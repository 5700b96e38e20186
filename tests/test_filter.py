from pathlib import Path

import numpy as np
import pytest

from filter import transimpedance
from measure import MeasureError
from spice import SimulationError, read_waves

CASES = Path(__file__).resolve().parent / "cases"


def test_parallel_rc_is_read_as_complex():
    # 1 kOhm in parallel with 1 pF, the pole at 159 MHz
    frequency, impedance = transimpedance(read_waves(CASES / "filter_rc.txt"))
    assert frequency[2] == pytest.approx(159.154943e6)
    assert impedance[0] == pytest.approx(1e3 / (1 + 2j * np.pi * 1e6 * 1e-9), rel=1e-6)
    assert abs(impedance[2]) == pytest.approx(1e3 / np.sqrt(2), rel=1e-6)
    assert np.degrees(np.angle(impedance[2])) == pytest.approx(-45, abs=1e-3)


def test_missing_imaginary_part_fails():
    with pytest.raises(MeasureError):
        transimpedance(read_waves(CASES / "filter_no_imaginary.txt"))


def test_garbled_file_fails():
    with pytest.raises(SimulationError):
        read_waves(CASES / "filter_garbled.txt")


def test_zero_or_reversed_data_fails():
    waves = read_waves(CASES / "filter_rc.txt")
    reversed_waves = {name: values[::-1] for name, values in waves.items()}
    with pytest.raises(MeasureError):
        transimpedance(reversed_waves)
    zero = dict(waves, zr=np.zeros(4), zi=np.zeros(4))
    with pytest.raises(MeasureError):
        transimpedance(zero)
