import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run.sh"
FIGURES = "figures.rpt"
ROUTE_METRICS = Path("logs") / "ihp-sg13g2" / "pll_ctrl" / "base" / "5_2_route.json"
LOG = "flow.log"
CORNERS = ("slow", "fast")
HEADINGS = tuple(f"{check} {corner}" for corner in CORNERS for check in ("setup", "hold")) + ("power typ", "cells")


class FlowError(RuntimeError):
    pass


def number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise FlowError(f"garbled {what}: '{word}'") from None
    if not math.isfinite(value):
        raise FlowError(f"garbled {what}: '{word}'")
    return value


def sections(text):
    """The lines under each heading that the figures script prints."""
    found = {}
    current = None
    for line in text.splitlines():
        if line.strip() in HEADINGS:
            current = line.strip()
            if current in found:
                raise FlowError(f"section '{current}' printed twice")
            found[current] = []
        elif current:
            found[current].append(line)
    if missing := [heading for heading in HEADINGS if heading not in found]:
        raise FlowError(f"no section {', '.join(repr(name) for name in missing)} in the report")
    return found


def worst_slack(lines, heading):
    """Least slack over the path groups of one slack_only table."""
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 2 or rows[0] != ["Group", "Slack"] or not re.fullmatch(r"-+", rows[1][0]):
        raise FlowError(f"section '{heading}' is not a slack table")
    slacks = []
    for row in rows[2:]:
        if len(row) != 2:
            raise FlowError(f"garbled line '{' '.join(row)}' in section '{heading}'")
        slacks.append(number(row[1], f"slack in section '{heading}'"))
    if not slacks:
        raise FlowError(f"no path group in section '{heading}'")
    return min(slacks)


def total_power_mw(lines):
    if not any("(Watts)" in line for line in lines):
        raise FlowError("power table without its unit (Watts)")
    totals = [line.split() for line in lines if line.startswith("Total")]
    if len(totals) != 1:
        raise FlowError(f"{len(totals)} Total lines in the power table")
    row = totals[0]
    if len(row) != 6 or not row[5].endswith("%"):
        raise FlowError(f"garbled power line '{' '.join(row)}'")
    return 1e3 * number(row[4], "total power")


def cell_usage(lines):
    """Cell count and area without the fillers."""
    rows = {}
    for line in lines:
        match = re.fullmatch(r"\s*(\S.*?)\s+(\S+)\s+(\S+)\s*", line)
        if not match or line.startswith("Cell type report"):
            continue
        label, count, area = match.groups()
        if not count.isdigit():
            raise FlowError(f"garbled count of {label}: '{count}'")
        rows[label] = (int(count), number(area, f"area of {label}"))
    if "Total" not in rows:
        raise FlowError("no Total line in the cell report")
    total = rows.pop("Total")
    fill = rows.pop("Fill cell", (0, 0.0))
    cells = total[0] - fill[0]
    area = total[1] - fill[1]
    if not rows or sum(count for count, _ in rows.values()) != cells or cells <= 0:
        raise FlowError("cell counts do not add up to the Total line")
    if not math.isclose(sum(part for _, part in rows.values()), area, rel_tol=1e-4):
        raise FlowError("cell areas do not add up to the Total line")
    return cells, area


def read_report(text):
    parts = sections(text)
    slack = {heading: worst_slack(parts[heading], heading) for heading in HEADINGS[:4]}
    figures = {
        "setup_slack_ns": min(slack[f"setup {corner}"] for corner in CORNERS),
        "hold_slack_ns": min(slack[f"hold {corner}"] for corner in CORNERS),
    }
    for heading, value in slack.items():
        check, corner = heading.split()
        figures[f"{check}_slack_{corner}_ns"] = value
    figures["power_mw"] = total_power_mw(parts["power typ"])
    figures["cells"], figures["area_um2"] = cell_usage(parts["cells"])
    return figures


def drc_violations(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"garbled route metrics: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if value is None:
        raise FlowError("no detailedroute__route__drc_errors in the route metrics")
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"garbled violation count {value!r}")
    return value


def read_file(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def run_flow(work):
    process = subprocess.run(["sh", str(SCRIPT), str(work)], cwd=ROOT, capture_output=True, text=True)
    if process.returncode != 0:
        log = (work / LOG).read_text(errors="replace") if (work / LOG).exists() else ""
        report = (work / FIGURES).read_text(errors="replace") if (work / FIGURES).exists() else ""
        tail = "\n".join((process.stdout + process.stderr + log + report).splitlines()[-30:])
        raise FlowError(f"the flow exited with {process.returncode}:\n{tail}")


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    work = workdir / "flow"
    work.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        run_flow(work)
        figures = read_report(read_file(work / FIGURES))
        figures["drc_violations"] = drc_violations(read_file(work / ROUTE_METRICS))
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"wall_s = {wall:.1f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
