import numpy as np

import loopgain
from measure import MeasureError
from spice import simulate, write_vectors

ICP = 360e-6
KVCO_HZ = 280e6
DIVIDE = 32
REFERENCE_HZ = 250e6

CIRCUIT = """
xfilter cp vctrl 0 loop_filter

* test current and a dc level for cp
iin 0 cp dc 0 ac 1
rhold cp hold 1e12
vhold hold 0 0.6
"""

CONTROL = """
ac dec 200 1e4 1e9
let zr = real(v(vctrl))
let zi = imag(v(vctrl))
"""


def transimpedance(waves):
    """Frequency and complex vctrl per ampere into cp from the written AC vectors."""
    for name in ("frequency", "zr", "zi"):
        if name not in waves:
            raise MeasureError(f"AC data has no column '{name}'")
    frequency = np.asarray(waves["frequency"], dtype=float)
    impedance = np.asarray(waves["zr"], dtype=float) + 1j * np.asarray(waves["zi"], dtype=float)
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("AC frequencies are too few or not increasing")
    if not np.all(np.isfinite(impedance)) or np.any(np.abs(impedance) == 0):
        raise MeasureError("AC transimpedance holds a zero or non-finite value")
    return frequency, impedance


def main():
    result = simulate("filter", CIRCUIT, CONTROL + write_vectors("filter_ac.txt", ["zr", "zi"]))
    frequency, impedance = transimpedance(result.waves("filter_ac.txt"))

    # the PFD samples once a reference period, which acts as half a period of delay
    gain = loopgain.open_loop(frequency, impedance, ICP, KVCO_HZ, DIVIDE, 0.5 / REFERENCE_HZ)
    unity, margin = loopgain.crossover(frequency, gain)

    print(f"bandwidth_mhz = {loopgain.bandwidth(frequency, gain) / 1e6:.4f}")
    print(f"crossover_mhz = {unity / 1e6:.4f}")
    print(f"phase_margin_deg = {margin:.3f}")
    print(f"peaking_db = {loopgain.peaking(frequency, gain):.4f}")
    print(f"cpu_s = {result.cpu_s:.3f}")


if __name__ == "__main__":
    main()
