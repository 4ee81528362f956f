"""Tests of the sequencer bench runner."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import seq_sim  # noqa: E402

GOOD = """fast start: valid after 5 frames at 4070 ns
least dead time: 2 clocks p1 to p2, 3 clocks p2 to p1
failures = 7
min_dead_clocks = 2
vref_seq_tb.sv:463: $finish called at 122870000 (1ps)
"""


def test_parser_reads_known_text():
    assert seq_sim.parse_figures(GOOD) == {"failures": 7, "min_dead_clocks": 2}


def test_parser_keeps_order_of_unequal_values():
    text = GOOD.replace("failures = 7", "failures = 2").replace("min_dead_clocks = 2", "min_dead_clocks = 7")
    assert seq_sim.parse_figures(text) == {"failures": 2, "min_dead_clocks": 7}


@pytest.mark.parametrize(
    "text",
    [
        GOOD.replace("failures = 7", "failures = seven"),
        GOOD.replace("min_dead_clocks = 2", "min_dead_clocks = -2"),
        GOOD.replace("min_dead_clocks = 2", "min_dead_clocks = 2.5"),
        GOOD.replace("failures = 7", "failures = 7 ns"),
        GOOD.replace("failures = 7", "failures = 7\nfailures = 0"),
    ],
)
def test_parser_rejects_garbled_text(text):
    with pytest.raises(seq_sim.BenchError):
        seq_sim.parse_figures(text)


@pytest.mark.parametrize("name", ["failures", "min_dead_clocks"])
def test_parser_rejects_missing_line(name):
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith(name))
    with pytest.raises(seq_sim.BenchError):
        seq_sim.parse_figures(text)


def test_broken_rtl_fails(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog not installed")
    broken = tmp_path / "vref_seq.sv"
    broken.write_text((ROOT / "rtl" / "vref_seq.sv").read_text().replace("endmodule", ""))
    assert seq_sim.main(["--rtl", str(broken), "--build", str(tmp_path)]) != 0


def test_real_run():
    result = subprocess.run(
        [sys.executable, "tb/seq_sim.py"], cwd=ROOT, capture_output=True, text=True, timeout=600
    )
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "min_dead_clocks = 2"]


def test_missing_simulator_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    assert seq_sim.main([]) != 0
