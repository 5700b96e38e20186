from pathlib import Path

import pytest

from logic import LogicError, counted_checks, read_figure, reported_lines

CASES = Path(__file__).resolve().parent / "cases"


def test_bench_output_is_read():
    text = (CASES / "logic_bench.log").read_text()
    assert read_figure(text, "failures") == 3
    assert read_figure(text, "checks") == 189
    assert reported_lines(text) == [
        "FAIL window_skipped: cal_fail low",
        "FAIL window_skipped: code 15, safe code 10 kept",
        "FAIL band_moves: band search gave 8, expected 9",
    ]


def test_reset_output_is_read():
    text = (CASES / "logic_reset.log").read_text()
    assert read_figure(text, "reset_unknowns") == 2
    assert len(reported_lines(text)) == 2


def test_missing_line_fails():
    with pytest.raises(LogicError, match="no line"):
        read_figure((CASES / "logic_bench_missing.log").read_text(), "failures")
    with pytest.raises(LogicError):
        read_figure((CASES / "logic_bench.log").read_text(), "reset_unknowns")


def test_garbled_line_fails():
    with pytest.raises(LogicError, match="garbled"):
        read_figure((CASES / "logic_bench_garbled.log").read_text(), "failures")
    with pytest.raises(LogicError, match="garbled"):
        read_figure("failures = -1\n", "failures")
    with pytest.raises(LogicError, match="garbled"):
        read_figure("failures =\n", "failures")


def test_repeated_line_fails():
    with pytest.raises(LogicError, match="2 lines"):
        read_figure("failures = 0\nfailures = 4\n", "failures")


def test_checks_are_counted_against_the_cases():
    assert counted_checks((CASES / "logic_bench.log").read_text()) == (189, 25)
    assert counted_checks("cases = 3\nchecks = 3\nfailures = 0\n") == (3, 3)


@pytest.mark.parametrize("text", [
    "checks = 40\nfailures = 0\n",
    "cases = 4\nfailures = 0\n",
    "cases = 4\nchecks = 0\nfailures = 0\n",
    "cases = 0\nchecks = 0\nfailures = 0\n",
    "cases = 4\nchecks = 3\nfailures = 0\n",
    "cases = 4\nchecks = four\nfailures = 0\n",
])
def test_a_bench_with_skipped_checks_fails(text):
    with pytest.raises(LogicError):
        counted_checks(text)
