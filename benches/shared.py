import fcntl
import hashlib
import os
import pickle
from pathlib import Path

from spice import environment

BENCHES = Path(__file__).resolve().parent


def netlist_text(path):
    """The netlist without its comment lines, which name the bench that it was written for."""
    return "\n".join(line for line in Path(path).read_text().splitlines() if not line.lstrip().startswith("*"))


def digest(loop, stage, settings):
    """Hash of all that a stage of the start depends on: the corner's header, the cells, the loop's
    files, every bench source, the solver and the settings that the stage names."""
    env = environment()
    texts = [env["header"].read_text(), netlist_text(env["netlist"])]
    texts += [Path(path).read_text() for path in loop.includes]
    texts += [path.read_text() for path in sorted(BENCHES.glob("*.py"))]
    settings = (stage, os.environ.get("SPICE_SOLVER", ""), settings)
    hashed = hashlib.sha256()
    for text in [*texts, repr(settings)]:
        hashed.update(text.encode())
        hashed.update(b"\0")
    return hashed.hexdigest()[:16]


def once(loop, stage, names, compute, settings=()):
    """compute() in the first loop bench of a sign-off run to reach this stage at its corner with the
    same settings; every later one takes its result and the loop attributes `names` from that run.

    signoff runs the benches side by side, so a bench that finds the stage under way waits for it. A
    stage that fails leaves nothing, and the next bench simulates it again."""
    env = environment()
    folder = env["workdir"].parents[1] / "shared_start"
    folder.mkdir(parents=True, exist_ok=True)
    stem = f"{env['corner']}-{stage}-{digest(loop, stage, settings)}"
    path = folder / f"{stem}.pickle"
    with open(folder / f"{stem}.lock", "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        if path.exists():
            state, result, origin = pickle.loads(path.read_bytes())
            for name, value in state.items():
                setattr(loop, name, value)
            print(f"{stage.replace('_', ' ')} taken from the run in {origin}")
            return result
        result = compute()
        state = {name: getattr(loop, name) for name in names}
        partial = path.with_suffix(".partial")
        partial.write_bytes(pickle.dumps((state, result, str(env["workdir"]))))
        partial.replace(path)
        return result
