from pathlib import Path

import pytest

import flow
from flow import FlowError, drc_violations, read_file, read_report

CASES = Path(__file__).resolve().parent / "cases"
REPORT = (CASES / "flow_figures.rpt").read_text()
ROUTE = (CASES / "flow_route.json").read_text()


def slack_table(**groups):
    rows = "".join(f"{name:<24}{value:>22}\n" for name, value in groups.items())
    return f"Group                                    Slack\n{'-' * 46}\n{rows}\n"


def with_slacks(setup_slow, setup_fast, hold_slow, hold_fast):
    """The case report with the clk_ctl slack of each table replaced."""
    tail = REPORT[REPORT.index("power typ"):]
    parts = []
    for heading, value in (("setup slow", setup_slow), ("hold slow", hold_slow),
                           ("setup fast", setup_fast), ("hold fast", hold_fast)):
        parts.append(f"{heading}\n" + slack_table(asynchronous="7.0000", clk_ctl=value))
    return "".join(parts) + tail


def without_section(text, heading):
    lines = text.splitlines(keepends=True)
    start = lines.index(heading + "\n")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].strip() in flow.HEADINGS), len(lines))
    return "".join(lines[:start] + lines[end:])


def test_known_report():
    figures = read_report(REPORT)
    assert figures["setup_slack_ns"] == 1.5
    assert figures["hold_slack_ns"] == 0.06
    assert figures["setup_slack_slow_ns"] == 1.5
    assert figures["setup_slack_fast_ns"] == 2.75
    assert figures["hold_slack_slow_ns"] == 0.12
    assert figures["hold_slack_fast_ns"] == 0.06
    assert figures["power_mw"] == pytest.approx(2.2909)
    assert figures["cells"] == 3400
    assert figures["area_um2"] == pytest.approx(50300.8)


def test_known_violation_count():
    assert drc_violations(ROUTE) == 3
    assert drc_violations('{"detailedroute__route__drc_errors": 0}') == 0


@pytest.mark.parametrize("slow, fast", [("0.8000", "2.1000"), ("2.1000", "0.8000")])
def test_worst_setup_of_either_corner(slow, fast):
    figures = read_report(with_slacks(slow, fast, "0.5000", "0.5000"))
    assert figures["setup_slack_ns"] == 0.8
    assert figures["hold_slack_ns"] == 0.5


@pytest.mark.parametrize("slow, fast", [("-0.0300", "0.0900"), ("0.0900", "-0.0300")])
def test_worst_hold_of_either_corner(slow, fast):
    figures = read_report(with_slacks("3.0000", "3.0000", slow, fast))
    assert figures["hold_slack_ns"] == -0.03
    assert figures["setup_slack_ns"] == 3.0


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        read_file(tmp_path / "figures.rpt")
    with pytest.raises(FlowError, match="no section"):
        read_report("")


@pytest.mark.parametrize("heading", flow.HEADINGS)
def test_missing_section_fails(heading):
    with pytest.raises(FlowError, match="no section"):
        read_report(without_section(REPORT, heading))


@pytest.mark.parametrize("value", ["1.2.3", "nan", "inf", "", "MET"])
def test_garbled_slack_fails(value):
    with pytest.raises(FlowError):
        read_report(with_slacks(value, "2.0000", "0.1000", "0.1000"))


def test_empty_or_repeated_slack_table_fails():
    empty = REPORT.replace("clk_ctl                                 0.0600\n", "").replace(
        "asynchronous                            0.1500\nclk_cnt                                 0.1300\n", "")
    with pytest.raises(FlowError, match="no path group"):
        read_report(empty)
    with pytest.raises(FlowError, match="not a slack table"):
        read_report(REPORT.replace("Group                                    Slack\n", "No paths found.\n", 1))
    with pytest.raises(FlowError, match="twice"):
        read_report(REPORT + "setup slow\n" + slack_table(clk_ctl="9.0000"))


@pytest.mark.parametrize("old, new", [
    ("Total                1.970000e-03 3.200000e-04 9.000000e-07 2.290900e-03 100.0%\n", ""),
    ("2.290900e-03 100.0%", "2.29.0900e-03 100.0%"),
    ("2.290900e-03 100.0%", "100.0%"),
    ("Power (Watts)", "Power"),
])
def test_garbled_power_fails(old, new):
    with pytest.raises(FlowError):
        read_report(REPORT.replace(old, new))


@pytest.mark.parametrize("old, new", [
    ("  Total                                 23400  130300.80\n", ""),
    ("Inverter                                160", "Inverter                                161"),
    ("Inverter                                160     880.00", "Inverter                                160     980.00"),
    ("Clock buffer                             80", "Clock buffer                           8.0"),
])
def test_garbled_cell_report_fails(old, new):
    with pytest.raises(FlowError):
        read_report(REPORT.replace(old, new))


@pytest.mark.parametrize("text", [
    "", "{", "[]", '{"detailedroute__route__drc_errors__iter:3": 0}', '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 1.5}', '{"detailedroute__route__drc_errors": "0"}',
    '{"detailedroute__route__drc_errors": null}', '{"detailedroute__route__drc_errors": true}',
])
def test_missing_or_garbled_violation_count_fails(text):
    with pytest.raises(FlowError):
        drc_violations(text)


def test_bench_prints_figures_only_when_every_report_reads(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(flow, "run_flow", lambda work: None)
    monkeypatch.setattr(flow, "FIGURES", CASES / "flow_figures.rpt")
    monkeypatch.setattr(flow, "ROUTE_METRICS", CASES / "flow_route.json")
    assert flow.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 1.5000" in lines
    assert "drc_violations = 3" in lines
    assert lines[-1].startswith("cpu_s = ")

    monkeypatch.setattr(flow, "ROUTE_METRICS", tmp_path / "missing.json")
    assert flow.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cannot read" in captured.err
