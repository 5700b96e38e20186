import argparse
import math
import re
import sys
from pathlib import Path

CPU_LINE = re.compile(r"^cpu_s = (.*)$", re.MULTILINE)
NUMBER = re.compile(r"[+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class TimeError(ValueError):
    pass


def read_cpu(text):
    """CPU seconds of the one `cpu_s = N` line of a bench's log."""
    values = CPU_LINE.findall(text)
    if not values:
        raise TimeError("no cpu_s line")
    if len(values) > 1:
        raise TimeError(f"{len(values)} cpu_s lines")
    value = values[0].strip()
    if not NUMBER.fullmatch(value):
        raise TimeError(f"garbled cpu_s line: cpu_s = {value}")
    seconds = float(value)
    if not math.isfinite(seconds):
        raise TimeError(f"cpu_s is not finite: {value}")
    return seconds


def bench_runs(root):
    """(name, CPU seconds or the reason there is none) of every command.log under root, by name."""
    root = Path(root)
    if not root.is_dir():
        raise TimeError(f"{root} is not a folder")
    runs = []
    for log in sorted(root.rglob("command.log")):
        name = "/".join(part for part in log.parent.relative_to(root).parts if part != "spec")
        try:
            runs.append((name, read_cpu(log.read_text(errors="replace"))))
        except TimeError as error:
            runs.append((name, error))
    return runs


def clock(seconds):
    """Seconds as hours, minutes and seconds."""
    if not math.isfinite(seconds) or seconds < 0:
        raise TimeError(f"not a duration: {seconds}")
    whole = round(seconds)
    hours, rest = divmod(whole, 3600)
    minutes, secs = divmod(rest, 60)
    return f"{hours} h {minutes:02d} min {secs:02d} s" if hours else f"{minutes} min {secs:02d} s"


def table(runs, wall=None, longest=5):
    """Lines of the time table, and the runs whose CPU could not be read."""
    timed = [(name, cpu) for name, cpu in runs if not isinstance(cpu, Exception)]
    unread = [(name, error) for name, error in runs if isinstance(error, Exception)]
    lines = []
    if wall is not None:
        lines.append(f"wall time of the whole run: {clock(wall)} ({wall:.0f} s)")
    total = sum(cpu for _, cpu in timed)
    lines.append(f"CPU of every bench run: {clock(total)} ({total:.0f} s) over {len(timed)} runs")
    if timed:
        lines.append(f"the {min(longest, len(timed))} longest bench runs by CPU:")
        for name, cpu in sorted(timed, key=lambda run: (-run[1], run[0]))[:longest]:
            lines.append(f"  {cpu:9.1f} s  {name}")
    for name, error in unread:
        lines.append(f"no CPU time: {name}: {error}")
    return lines, unread


def main(argv=None):
    parser = argparse.ArgumentParser(description="wall time, CPU of every bench run and the longest runs of a sign-off run")
    parser.add_argument("root", help="folder of the sign-off runs, such as build/signoff")
    parser.add_argument("--wall", type=float, help="wall time of the whole run, in seconds")
    parser.add_argument("--longest", type=int, default=5, help="how many of the longest runs to list")
    args = parser.parse_args(argv)
    try:
        runs = bench_runs(args.root)
        if not runs:
            raise TimeError(f"no command.log under {args.root}")
        lines, unread = table(runs, args.wall, args.longest)
    except TimeError as error:
        print(f"run_times: {error}")
        return 1
    print("\n".join(lines))
    return 1 if unread else 0


if __name__ == "__main__":
    sys.exit(main())
