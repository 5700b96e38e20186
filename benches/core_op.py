import math
import os
import re
from dataclasses import dataclass

from spice import SimulationError, nodeset
from spice import simulate as spice_simulate

# transients run on KLU, about twice as fast as the default solver on the extracted core's dense coupling
# capacitors, with the same frequency within 1 ppm
KLU = ".options klu"

# 1 TOhm from every node to ground, 1.5 pA at vcc against a tank of about 3 mS and the pump's 10 nA leakage
# budget. It gives every node a path where a gmin step leaves one without: the extracted core's .ac stalled
# in gmin stepping for over ten minutes at some bands and codes without it, and the pump's deck at its quiet
# code and the static pump deck lost their operating point at ss_hot. It in turn stalled the static pump
# deck's operating point at tt and ff_cold, so it is the first try only where a deck needs it every time.
SHUNT = ".options rshunt=1e12"

# the varactor tap string hangs between current sources, so a gmin step can leave it without a path and
# stop on a singular matrix (var_tap1, var_tap2 at ss_hot); the bank plates sit at 0.6 V with their
# switch open and nearer 0.1 V with it closed, and gmin stepping stalled from one start or another
VVAR_V = 0.5
PLATE_V = 0.6
PLATES = 4

# the first Newton pass of an operating point can meet a singular matrix at an inner node, an rppd
# segment of the drawn core or an internal node of a device model, after which ngspice goes on with gmin
# stepping. Only that warning is allowed; an operating point that fails for good prints its own error,
# which still stops the run.
SINGULAR_STEP = (r"singular matrix:\s+check nodes?\b",)


def solver():
    """Linear solver of the transients of decks with the core: klu, unless SPICE_SOLVER says sparse."""
    name = os.environ.get("SPICE_SOLVER", "klu")
    if name not in ("klu", "sparse"):
        raise SimulationError(f"SPICE_SOLVER must be klu or sparse, not {name}")
    return name


@dataclass(frozen=True)
class Start:
    """One try at a deck with the core: its solver and whether every node has the shunt."""
    klu: bool = False
    shunt: bool = False

    def lines(self):
        return ([KLU] if self.klu else []) + ([SHUNT] if self.shunt else [])

    def describe(self):
        return ("klu" if self.klu else "default solver") + (" with the shunt" if self.shunt else "")


ANALYSES = ("tran", "op", "ac")


def starts(analysis="tran", shunt=False, klu=True):
    """Tries in turn for a deck whose longest analysis is `analysis`: a transient on KLU, unless klu is false,
    and then on the default solver, an op on the default solver, each with the shunt where the deck needs it
    and one more try with it where it does not; an .ac on the default solver with the shunt, since its gmin
    stepping stalls rather than fails without it."""
    if analysis not in ANALYSES:
        raise SimulationError(f"analysis must be one of {', '.join(ANALYSES)}, not {analysis}")
    shunt = shunt or analysis == "ac"
    klus = (True, False) if analysis == "tran" and klu and solver() == "klu" else (False,)
    tries = [Start(klu, shunt) for klu in klus]
    if not shunt:
        tries.append(Start(False, True))
    return tuple(tries)


def guesses(core="xcore", vvar="vvar"):
    """Starting values of the core instance at the path `core` whose varactor bias comes on net `vvar`."""
    return [f"v({vvar})={VVAR_V:g}"] + [f"v({core}.plate{k})={PLATE_V:g}" for k in range(PLATES)]


def start_line(core="xcore", vvar="vvar", extra=()):
    """The .nodeset line of a deck with the core, with the deck's own guesses after the core's."""
    return nodeset(*guesses(core, vvar), *extra)


# errors of the deck itself, which no other solver or shunt mends, so the next try is not made
DECK_ERROR = re.compile(r"no such vector|could not find|unknown subckt|too few parameters|checkvalid|"
                        r"not available|unknown (?:device|model|parameter)|undefined", re.IGNORECASE)


def first_run(attempt, tries):
    """attempt(start) for each start in turn until one runs without a SimulationError, or until one
    fails on an error of the deck itself (DECK_ERROR).

    Returns its result, the number of tries that failed and the CPU seconds that they took. Where every
    try fails, the error names each."""
    if not tries:
        raise SimulationError("no try to run")
    lost = 0.0
    errors = []
    for index, start in enumerate(tries):
        try:
            return attempt(start), index, lost
        except SimulationError as error:
            lost += error.cpu_s
            errors.append(f"{start.describe()}: {error}")
            if DECK_ERROR.search(str(error)):
                break
    raise SimulationError("; then ".join(errors))


def simulate(name, circuit, control, analysis="tran", shunt=False, may_fail=(), workdir=None, klu_guesses="",
             klu=True):
    """spice.simulate of a deck with the core through its tries (see starts, and klu there); the result's
    cpu_s holds the failed tries too, and its fallbacks counts them. klu_guesses, a .nodeset line, goes into
    the KLU tries alone, so that the default solver's try is the deck as it stands."""
    def attempt(start):
        guesses = [klu_guesses] if start.klu and klu_guesses else []
        deck = "\n".join([circuit.rstrip(), *guesses, *start.lines()])
        return spice_simulate(name, deck, control, may_fail=(*SINGULAR_STEP, *may_fail), workdir=workdir)

    result, failed, lost = first_run(attempt, starts(analysis, shunt, klu))
    result.cpu_s += lost
    result.fallbacks = failed
    return result


# a line of ngspice's wrnodev
SAVED_NODE = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*$")


def saved_nodeset(text, held=()):
    """The .nodeset line of the node voltages that ngspice's wrnodev wrote, but for the nodes held."""
    guesses = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = SAVED_NODE.match(line)
        if not match:
            raise SimulationError(f"saved operating point: cannot read '{line}'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise SimulationError(f"saved operating point: '{match.group(2)}' is not a voltage") from None
        if not math.isfinite(value):
            raise SimulationError(f"saved operating point: v({match.group(1)}) is not finite")
        if match.group(1) not in held:
            guesses.append(f"v({match.group(1)})={value:.9g}")
    if not guesses:
        raise SimulationError("saved operating point holds no node")
    return nodeset(*guesses)


# a transient this short ends at its own operating point
START_STOP = 1e-13


def operating_point(name, circuit, shunt=False, workdir=None, held=()):
    """The operating point that the deck's transients start from, through the op tries, as a .nodeset
    line of every node but those held, and the result.

    It is taken from a transient of START_STOP rather than an op, which ignores the deck's .ic and lost
    the pump deck's operating point at ss_hot and at tt, mismatch sample 5. Later transients of the same
    deck take it on KLU (simulate's klu_guesses), which takes a .nodeset only where every node has a
    diagonal entry, so they need the shunt as well. A guess on a node that the deck's .ic already holds,
    or that a source ties to one, can stop the operating point; such nodes are held."""
    name = name.lower()
    control = f"tran {START_STOP:g} {START_STOP:g}\nwrnodev {name}.ic"
    result = simulate(name, circuit, control, analysis="op", shunt=shunt, workdir=workdir)
    path = result.workdir / f"{name}.ic"
    if not path.exists():
        raise SimulationError(f"{name}: the operating point was not written")
    return saved_nodeset(path.read_text(), held), result
