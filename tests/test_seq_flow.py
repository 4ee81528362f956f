"""Tests of the sequencer flow script's report parsing."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import seq_flow  # noqa: E402

TIMING = """[INFO ORD-0030] Using 1 thread(s).
Found 0 partially unannotated drivers.
                                  3.68   slack (MET)
SEQ_SLACK setup 3.6803
"""

DRC = """violation type: Metal Spacing
\tsrcs: net:clk net:VDD
\tbbox = (158.0000, 37.4800) - (158.3000, 37.7000) on Layer Metal3
violation type: Short
\tsrcs: net:_310_ net:_311_
\tbbox = (40.1000, 12.0000) - (40.3000, 12.2000) on Layer Metal2
"""

ROUTE = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 107 violations.
[INFO DRT-0199]   Number of violations = 128.
[INFO DRT-0195] Start 3rd optimization iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""


def test_slack_read():
    assert seq_flow.parse_slack(TIMING, "setup") == pytest.approx(3.6803)


def test_negative_slack_read():
    assert seq_flow.parse_slack(TIMING.replace("3.6803", "-0.0420"), "setup") == pytest.approx(-0.042)


@pytest.mark.parametrize(
    "text",
    [
        TIMING.replace("SEQ_SLACK setup 3.6803", ""),
        TIMING.replace("setup 3.6803", "hold 3.6803"),
        TIMING.replace("3.6803", "3.6803 ns"),
        TIMING.replace("3.6803", "INF"),
        TIMING.replace("3.6803", "1000000000000000019884624838656.0000"),
        TIMING + "SEQ_SLACK setup 0.5000\n",
    ],
)
def test_slack_rejects_bad_text(text):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.parse_slack(text, "setup")


def test_drc_report_counts_violations():
    assert seq_flow.parse_drc_report(DRC) == 2


def test_empty_drc_report_is_clean():
    assert seq_flow.parse_drc_report("") == 0


def test_drc_report_rejects_unread_line():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.parse_drc_report(DRC + "something else\n")


def test_route_log_gives_last_count():
    assert seq_flow.parse_route_log(ROUTE) == 0
    assert seq_flow.parse_route_log(ROUTE.replace("Number of violations = 0.", "Number of violations = 3.")) == 3


def test_route_log_without_count_fails():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.parse_route_log("[INFO DRT-0198] Complete detail routing.\n")


def test_missing_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    assert seq_flow.main() != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no OpenROAD-flow-scripts" in captured.err
