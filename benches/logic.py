import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in ("reset_sync.sv", "sync_flops.sv", "gray_counter.sv", "pll_ctrl.sv")]
TOP = "pll_ctrl"
BENCH_DIR = ROOT / "benches" / "logic"
BENCHES = {
    "failures": ("tb_pll_ctrl", BENCH_DIR / "tb_pll_ctrl.sv"),
    "reset_unknowns": ("tb_reset", BENCH_DIR / "tb_reset.sv"),
}
REPORTED = ("FAIL ", "UNKNOWN ")

# the latch cell types of yosys, before and after techmap
LATCHES = "t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*"


class LogicError(RuntimeError):
    pass


def read_figure(text, name):
    """The one count printed as 'name = N' in a simulator's output."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=(.*)$")
    values = []
    for line in text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        value = match.group(1).strip()
        if not re.fullmatch(r"\d+", value):
            raise LogicError(f"garbled line '{line.strip()}'")
        values.append(int(value))
    if not values:
        raise LogicError(f"no line '{name} = N' in the output")
    if len(values) > 1:
        raise LogicError(f"{len(values)} lines '{name} = N' in the output")
    return values[0]


def counted_checks(text):
    """The testbench's checks and cases. A case that checks nothing, or a run with no check, would pass
    on its failures alone, so fewer checks than cases fail the bench."""
    checks, cases = read_figure(text, "checks"), read_figure(text, "cases")
    if cases == 0:
        raise LogicError("the testbench ran no case")
    if checks < cases:
        raise LogicError(f"{checks} checks in {cases} cases")
    return checks, cases


def reported_lines(text):
    return [line.strip() for line in text.splitlines() if line.startswith(REPORTED)]


def run(command, workdir, name):
    try:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise LogicError(f"{name}: {error}") from None
    output = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-20:])
        raise LogicError(f"{name} exited with {result.returncode}:\n{tail}")
    return output


def lint(workdir):
    run(["verilator", "--lint-only", "-Wall", "--top-module", TOP, *map(str, RTL)], workdir, "lint")


def synthesis(workdir):
    script = "; ".join([
        f"read_slang {' '.join(map(str, RTL))} --top {TOP}",
        f"synth -top {TOP}",
        f"select -assert-none {LATCHES}",
        "check -assert",
        "stat",
    ])
    run(["yosys", "-p", script], workdir, "synthesis")


def simulate(workdir, top, bench):
    image = workdir / f"{top}.vvp"
    run(["iverilog", "-g2012", "-o", str(image), "-s", top, *map(str, RTL), str(bench)], workdir, f"{top}_compile")
    return run(["vvp", "-n", str(image)], workdir, top)


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        lint(workdir)
        synthesis(workdir)
        figures = {}
        for figure, (top, bench) in BENCHES.items():
            output = simulate(workdir, top, bench)
            for line in reported_lines(output):
                print(line)
            figures[figure] = read_figure(output, figure)
            if figure == "failures":
                figures["checks"], figures["cases"] = counted_checks(output)
    except LogicError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
