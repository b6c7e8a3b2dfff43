"""Reading the controller's reset test log"""

import pytest

from jorum_spark import ctrl_reset


def reset_log(unknown="3", finished=True, checks="9164"):
    lines = ["asserting reset with clk, start and hit unknown",
             "unknown output bits 01111000 (inj trim busy done underrange) right after rst_n fell at 0.021 us",
             f"checks = {checks}", "reset_value_errors = 4", "false_starts = 0", f"unknown_outputs = {unknown}"]
    if finished:
        lines.append(ctrl_reset.FINISHED)
    lines.append("benches/ctrl_reset_tb.sv:168: $finish called at 711571000 (1ps)")
    return "\n".join(lines)


def test_figures_of_a_finished_run():
    print("reading a finished reset test")
    figures = ctrl_reset.parse(reset_log())
    assert figures["unknown_outputs"] == 3
    assert figures["reset_value_errors"] == 4
    assert figures["false_starts"] == 0
    assert figures["checks"] == 9164


def test_clean_run_reads_zero():
    assert ctrl_reset.parse(reset_log(unknown="0"))["unknown_outputs"] == 0


def test_unfinished_run_fails():
    with pytest.raises(ctrl_reset.ResetTestError):
        ctrl_reset.parse(reset_log(finished=False))


def test_garbled_figure_fails():
    with pytest.raises(ctrl_reset.ResetTestError):
        ctrl_reset.parse(reset_log(unknown="x"))


def test_missing_figure_fails():
    log = "\n".join(line for line in reset_log().splitlines() if not line.startswith("unknown_outputs"))
    with pytest.raises(ctrl_reset.ResetTestError):
        ctrl_reset.parse(log)


def test_empty_log_fails():
    with pytest.raises(ctrl_reset.ResetTestError):
        ctrl_reset.parse("")


def test_run_that_checked_nothing_fails():
    with pytest.raises(ctrl_reset.ResetTestError):
        ctrl_reset.parse(reset_log(checks="0"))
