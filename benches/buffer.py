import math
import sys

import numpy as np

from measure import MeasureError, average, check_waveform, duty_pct
from spice import simulate, write_vectors

WCK_CASES = [(7.84e9, 0.35), (8.16e9, 0.35), (8.16e9, 0.45), (7.84e9, 0.65), (8.16e9, 0.65)]
CALIBRATED = 0.45
IQ_CASES = [3.92e9, 4.08e9]
IQ_AMPLITUDE = 0.15
SOURCE_OHM = 100
LOAD = "150f"
START = 3e-9
STOP = 5e-9
AC_AMPLITUDE = 0.5


def swing(time, values, start, stop):
    """Peak-to-peak value inside [start, stop]."""
    time, values = check_waveform(time, values)
    inside = values[(time >= start) & (time <= stop)]
    if inside.size < 10:
        raise MeasureError("too few samples in the swing window")
    return float(inside.max() - inside.min())


def worst_duty(values):
    """The duty cycle farthest from 50 %."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no duty cycle to judge")
    return float(values[np.argmax(np.abs(values - 50.0))])


def input_capacitance(frequency, susceptance_current, amplitude):
    """Capacitance from the imaginary input current at a sine of the given amplitude."""
    if frequency <= 0 or amplitude <= 0:
        raise MeasureError("frequency and amplitude must be positive")
    if not math.isfinite(susceptance_current):
        raise MeasureError("input current is not finite")
    return susceptance_current / (2 * math.pi * frequency * amplitude)


def instance(name, frequency, amplitude, common, itail):
    return f"""
vsup_{name} vcc vcc_{name} 0
ib_{name} vcc ib_{name} 20u
vsp_{name} src_p_{name} 0 dc {{{common}}} sin({{{common}}} {amplitude} {frequency} 0 0 0)
vsn_{name} src_n_{name} 0 dc {{{common}}} sin({{{common}}} {amplitude} {frequency} 0 0 180)
rsp_{name} src_p_{name} in_p_{name} {SOURCE_OHM}
rsn_{name} src_n_{name} in_n_{name} {SOURCE_OHM}
x{name} in_p_{name} in_n_{name} out_p_{name} out_n_{name} ib_{name} vcc_{name} 0 cml_buffer itail={itail}
cl_p_{name} out_p_{name} 0 {LOAD}
cl_n_{name} out_n_{name} 0 {LOAD}
"""


def circuit():
    parts = ["vcc vcc 0 {vcc}"]

    for index, (frequency, amplitude) in enumerate(WCK_CASES):
        parts.append(instance(f"w{index}", frequency, amplitude, "vcc", "4m"))
    for index, frequency in enumerate(IQ_CASES):
        parts.append(instance(f"q{index}", frequency, IQ_AMPLITUDE, "vcc-0.15", "2.5m"))

    parts.append(f"""
ib_ac vcc ib_ac 20u
vac_p in_p_ac 0 dc {{vcc}} ac {AC_AMPLITUDE}
vac_n in_n_ac 0 dc {{vcc}} ac {AC_AMPLITUDE} 180
xac in_p_ac in_n_ac out_p_ac out_n_ac ib_ac vcc 0 cml_buffer itail=4m
cl_p_ac out_p_ac 0 {LOAD}
cl_n_ac out_n_ac 0 {LOAD}
""")
    return "\n".join(parts)


def control():
    names = [f"w{index}" for index in range(len(WCK_CASES))] + [f"q{index}" for index in range(len(IQ_CASES))]
    vectors = []
    for name in names:
        vectors += [f"v(out_p_{name})", f"v(out_n_{name})", f"i(vsup_{name})"]
    for name in names[:len(WCK_CASES)]:
        vectors.append(f"v(x{name}.tail)")

    lines = [f"tran 0.5p {STOP} 0 1p", write_vectors("buffer.txt", vectors)]
    for label, (frequency, _) in zip(("lo", "hi"), (WCK_CASES[0], WCK_CASES[1])):
        lines += [
            f"ac lin 1 {frequency} {frequency}",
            f"let in_current_{label} = imag(-i(vac_p))",
            f"print in_current_{label}",
        ]
    return "\n".join(lines)


def main():
    result = simulate("buffer", circuit(), control())
    waves = result.waves("buffer.txt")
    time = waves["time"]

    def wave(vector):
        if vector not in waves:
            raise MeasureError(f"vector {vector} missing from buffer.txt")
        return waves[vector]

    def output_swing(name):
        return min(swing(time, wave(f"v(out_p_{name})"), START, STOP),
                   swing(time, wave(f"v(out_n_{name})"), START, STOP))

    def supply(name):
        return average(time, wave(f"i(vsup_{name})"), START, STOP)

    wck = [f"w{index}" for index in range(len(WCK_CASES))]
    iq = [f"q{index}" for index in range(len(IQ_CASES))]

    wck_swing = min(output_swing(name) for name in wck)
    iq_swing = min(output_swing(name) for name in iq)
    duties = [duty_pct(time, wave(f"v(out_p_{name})") - wave(f"v(out_n_{name})"), 0.0, START, STOP)
              for name in wck]
    vce = min(float(np.min(np.minimum(wave(f"v(out_p_{name})"), wave(f"v(out_n_{name})"))[time >= START]
                           - wave(f"v(x{name}.tail)")[time >= START])) for name in wck)
    capacitance = max(input_capacitance(frequency, result[f"in_current_{label}"], AC_AMPLITUDE)
                      for label, (frequency, _) in zip(("lo", "hi"), WCK_CASES[:2]))

    print(f"wck_swing_mv = {wck_swing * 1e3:.1f}")
    print(f"iq_swing_mv = {iq_swing * 1e3:.1f}")
    print(f"wck_duty_pct = {worst_duty(duties):.2f}")
    print(f"wck_vce_min_mv = {vce * 1e3:.1f}")
    print(f"input_ff = {capacitance * 1e15:.2f}")
    calibrated = [name for name, (_, amplitude) in zip(wck, WCK_CASES) if amplitude <= CALIBRATED]
    print(f"supply_ma_wck = {max(supply(name) for name in calibrated) * 1e3:.3f}")
    print(f"supply_ma_iq = {max(supply(name) for name in iq) * 1e3:.3f}")
    print(f"cpu_s = {result.cpu_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"buffer: {error}")
