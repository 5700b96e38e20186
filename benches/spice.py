import os
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np

MEASURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
FAILURE = re.compile(
    r"^\s*(error\b|.*\bfailed!|.*timestep too small|.*simulation\(s\) aborted|.*no such vector|"
    r".*singular matrix|.*could not find|.*unknown subckt|.*too few parameters|warning from checkvalid)",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    """A run that failed; cpu_s holds what its ngspice spent, where one ran."""

    def __init__(self, message, cpu_s=0.0):
        super().__init__(message)
        self.cpu_s = cpu_s


# the core's own starting values, solver and shunt are in core_op.py

# the peak detector's nodes below the followers reach the rest only through rppd resistors, whose
# conductance falls at the large voltages of a gmin step (xpeak.rect, th_lo, th_hi at ss_hot); the values
# are the detector's at rest, at ss_hot, below vcc
DETECTOR_REST_BELOW_VCC = {"rect": 0.744, "hold": 0.744, "pk": 0.744, "ref": 0.823, "th_lo": 0.596,
                           "th_hi": 0.534}


# the detector's ports, which the benches wire to nets of the same name; the other nodes are internal
DETECTOR_PORTS = ("pk", "th_lo", "th_hi")


def detector_guesses(instance, vcc):
    """Starting values for the nodes of a peak detector instance."""
    return [f"v({node if node in DETECTOR_PORTS else f'{instance}.{node}'})={vcc - below:.3f}"
            for node, below in DETECTOR_REST_BELOW_VCC.items()]


def nodeset(*guesses):
    return ".nodeset " + " ".join(guesses)


def environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{' and '.join(missing)} not set; run the bench through signoff sim")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        "workdir": Path(os.environ.get("SIGNOFF_DIR", ".")).resolve(),
        "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
    }


def corner_value(name):
    key = f"SIGNOFF_{name.upper()}"
    if key not in os.environ:
        raise SimulationError(f"{key} is not set")
    return float(os.environ[key])


class Result:
    def __init__(self, name, log, measures, cpu_s, workdir):
        self.name = name
        self.log = log
        self.measures = measures
        self.cpu_s = cpu_s
        self.workdir = workdir

    def __getitem__(self, key):
        if key not in self.measures:
            raise SimulationError(f"{self.name}: no measure '{key}' in the log")
        return self.measures[key]

    def waves(self, filename):
        return read_waves(self.workdir / filename)


def parse_measures(text):
    measures = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match:
            measures[match.group(1).lower()] = float(match.group(2))
    return measures


def check_log(name, text, may_fail=()):
    allowed = [re.compile(pattern, re.IGNORECASE) for pattern in may_fail]
    for line in text.splitlines():
        if FAILURE.match(line) and not any(pattern.search(line) for pattern in allowed):
            raise SimulationError(f"{name}: {line.strip()}")


def simulate(name, circuit, control, may_fail=(), workdir=None):
    env = environment()
    workdir = Path(workdir) if workdir else env["workdir"]
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    deck.write_text(
        f"* {name}\n"
        f".include {env['header']}\n"
        f".include {env['netlist']}\n"
        f"{circuit.strip()}\n"
        ".control\n"
        "set num_threads=1\n"
        f"{control.strip()}\n"
        "quit\n"
        ".endc\n"
        ".end\n"
    )

    code, stdout, stderr, cpu_s = run_alone(["ngspice", "-b", deck.name], workdir)
    log = stdout + stderr
    (workdir / f"{name}.log").write_text(log)
    try:
        if code != 0:
            raise SimulationError(f"{name}: ngspice exited with {code}, see {name}.log")
        check_log(name, log, may_fail)
    except SimulationError as error:
        error.cpu_s = cpu_s
        raise
    return Result(name, log, parse_measures(stdout), cpu_s, workdir)


def cpu_of(usage):
    return usage.ru_utime + usage.ru_stime


def run_alone(argv, workdir):
    """argv run to its end in workdir: its exit code, its two streams and the CPU seconds of that process
    alone, which stay right when a bench runs several at once."""
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        process = subprocess.Popen(argv, cwd=workdir, stdin=subprocess.DEVNULL, stdout=out, stderr=err, text=True)
        code, cpu_s = wait_alone(process)
        out.seek(0)
        err.seek(0)
        return code, out.read(), err.read(), cpu_s


def wait_alone(process):
    """Waits for a Popen process to end: its exit code and the CPU seconds of that process alone."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, cpu_of(usage)


def read_waves(path):
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"waveform file {path.name} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"waveform file {path.name} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SimulationError(f"waveform file {path.name} is garbled: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise SimulationError(f"waveform file {path.name} is garbled")
    return {name: data[:, index] for index, name in enumerate(names)}


def write_vectors(filename, vectors):
    return f"set wr_singlescale\nset wr_vecnames\nwrdata {filename} {' '.join(vectors)}"
