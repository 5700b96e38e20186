from dataclasses import dataclass

import numpy as np

import core_op
from measure import MeasureError, check_waveform
from spice import corner_value, write_vectors

TAPS = 4
NETS = tuple(f"var_tap{k}" for k in range(TAPS))

# the band search opens its first count window about 9.2 us after the bias comes on (64 and 512 control
# cycles of 16 ns); the taps must be within 1 mV of their settled level by then
WINDOW_OPENS = 9.2e-6

# the bias steps on at the start with the tail dac off, so the core does not oscillate and the time step
# is set by the taps alone; the run goes on to about 25 filter time constants for the settled level
BIAS_RISE = 1e-9
STOP = 30e-6
MAX_STEP = 20e-9
SETTLED_SPAN = 1e-6

# the time constant is read between these shares of a tap's own rise still to go
TAU_FROM = 0.1
TAU_TO = 0.01


@dataclass
class Settling:
    tau_s: float
    error_mv: float
    worst_tap: int
    errors_mv: list
    taus_s: list
    settled_v: list
    cpu_s: float


def settled_level(time, values, span=SETTLED_SPAN):
    """Mean over the last span of the run, which must hold within 0.1 mV over it."""
    time, values = check_waveform(time, values)
    tail = values[time >= time[-1] - span]
    if tail.size < 2:
        raise MeasureError("too few samples in the settled span")
    if np.ptp(tail) > 1e-4:
        raise MeasureError(f"the tap still moves {np.ptp(tail) * 1e3:.2f} mV over the last {span * 1e6:g} us")
    return float(np.mean(tail))


def error_at(time, values, settled, when):
    """Distance of the waveform from its settled level at `when`, interpolated."""
    time, values = check_waveform(time, values)
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when * 1e6:g} us lies outside the run")
    return float(abs(np.interp(when, time, values) - settled))


def time_constant(time, values, settled, first=TAU_FROM, last=TAU_TO):
    """First-order time constant of a rise to its settled level, from the times at which the share still
    to go last falls through `first` and through `last`."""
    time, values = check_waveform(time, values)
    if settled <= 0:
        raise MeasureError("a tap rises to a positive level")
    remaining = (settled - values) / settled
    times = []
    for share in (first, last):
        below = np.nonzero(remaining <= share)[0]
        if below.size == 0 or below[0] == 0:
            raise MeasureError(f"the tap never comes within {share * 100:g} % of its settled level after the start")
        k = below[0]
        times.append(time[k - 1] + (share - remaining[k - 1]) * (time[k] - time[k - 1])
                     / (remaining[k] - remaining[k - 1]))
    return float((times[1] - times[0]) / np.log(first / last))


def summary(time, columns, cpu_s=0.0):
    """Settling of the taps from their waveforms, one column a tap in tap order."""
    if len(columns) != TAPS:
        raise MeasureError(f"{len(columns)} tap waveforms, not {TAPS}")
    levels, errors, taus = [], [], []
    for k, values in enumerate(columns):
        try:
            level = settled_level(time, values)
            errors.append(error_at(time, values, level, WINDOW_OPENS) * 1e3)
            taus.append(time_constant(time, values, level))
        except MeasureError as error:
            raise MeasureError(f"tap {k}: {error}") from None
        levels.append(level)
    worst = int(np.argmax(errors))
    return Settling(max(taus), errors[worst], worst, errors, taus, levels, cpu_s)


def settling(core="xcore"):
    """Transient of the core from bias off at the corner: each tap's time constant and its error at
    WINDOW_OPENS, the worst of them and the slowest time constant."""
    from core import netlist

    circuit = netlist(corner_value("vcc"), corner_value("vdd"), bias_rise=BIAS_RISE)
    vectors = [f"v({core}.{net})" for net in NETS]
    control = [f"tran {MAX_STEP:g} {STOP:g} 0 {MAX_STEP:g}", write_vectors("taps_settling.txt", vectors)]
    result = core_op.simulate("taps_settling", circuit, "\n".join(control))
    waves = result.waves("taps_settling.txt")
    return summary(waves["time"], [waves[vector] for vector in vectors], result.cpu_s)
