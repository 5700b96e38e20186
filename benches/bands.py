import resource
import sys

import numpy as np

from core import netlist
from measure import MeasureError
from spice import corner_value
from startup import BANDS, SAFE_CODE, admittances, resonance

# the band search counts at the safe code with vctrl at the preset, and its binary search needs every band
# above the one below it. A bank whose bit weights are wrong shows here, in two short .ac runs a corner.
BAND_CODE = SAFE_CODE
BAND_VCTRL = 0.6


def band_steps(table):
    """Least and greatest step between adjacent bands as shares of the mean step, and their lower bands.

    table maps every band from 0 up to its highest without a gap to its resonance, in any order. The mean
    step is the span from the lowest to the highest band over the number of steps, and must be positive:
    the bank raises the frequency as the band code rises."""
    bands = sorted(table)
    if len(bands) < 2 or bands != list(range(bands[-1] + 1)):
        raise MeasureError(f"the band table must hold bands 0 to its highest without a gap, not {bands}")
    freq = np.array([table[band] for band in bands], dtype=float)
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise MeasureError("a band's resonance is not a positive finite frequency")
    steps = np.diff(freq)
    mean = (freq[-1] - freq[0]) / steps.size
    if mean <= 0:
        raise MeasureError("the highest band does not resonate above the lowest")
    least, most = int(np.argmin(steps)), int(np.argmax(steps))
    return float(steps[least] / mean), least, float(steps[most] / mean), most


def main():
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    vdd = corner_value("vdd")
    sweeps = admittances(netlist(corner_value("vcc"), vdd), vdd, codes=(BAND_CODE,), vctrl=BAND_VCTRL,
                         name="bands")
    table = {}
    for band in range(BANDS):
        try:
            table[band] = resonance(*sweeps[band, BAND_CODE])
        except MeasureError as error:
            raise MeasureError(f"band {band}: {error}") from None
    least, least_band, most, most_band = band_steps(table)
    span = table[BANDS - 1] - table[0]
    print(f"step_share = {least:.3f}")
    print(f"step_share_band = {least_band}")
    print(f"step_share_max = {most:.3f}")
    print(f"step_share_max_band = {most_band}")
    print(f"mean_step_mhz = {span / (BANDS - 1) / 1e6:.2f}")
    print(f"span_mhz = {span / 1e6:.1f}")
    for band in range(BANDS):
        print(f"f{band:02d}_ghz = {table[band] / 1e9:.4f}")
    print(f"resonance of the biased tank at code {BAND_CODE} and vctrl {BAND_VCTRL} V, "
          "bias, loads and vctrl as modelled in benches/core.py")
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {(end.ru_utime - start.ru_utime) + (end.ru_stime - start.ru_stime):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, RuntimeError) as error:
        sys.exit(f"bands: {error}")
