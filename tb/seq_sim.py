#!/usr/bin/env python3
"""Run the vref_seq testbench in Icarus and print its figures."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("failures", "min_dead_clocks")


class BenchError(Exception):
    pass


def parse_figures(text):
    """Return the bench's figures from its log; a missing, garbled or repeated line raises."""
    figures = {}
    for name in FIGURES:
        lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
        if not lines:
            raise BenchError(f"no '{name}' line in the bench output")
        if len(lines) > 1:
            raise BenchError(f"'{name}' printed {len(lines)} times")
        match = re.fullmatch(rf"{name} = (\d+)", lines[0])
        if not match:
            raise BenchError(f"garbled line: {lines[0]!r}")
        figures[name] = int(match.group(1))
    return figures


def run(command, what):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"{what} failed with exit code {result.returncode}")
    return result.stdout


def simulate(rtl, bench, build):
    # simulators present
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")

    # compile afresh
    build.mkdir(parents=True, exist_ok=True)
    image = build / "vref_seq_tb.vvp"
    if image.exists():
        image.unlink()
    run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(rtl), str(bench)], "iverilog")

    # run and keep the log
    log = run(["vvp", "-n", str(image)], "vvp")
    (build / "vref_seq_tb.log").write_text(log)
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "vref_seq.sv")
    parser.add_argument("--bench", type=Path, default=ROOT / "tb" / "vref_seq_tb.sv")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "rtl")
    args = parser.parse_args(argv)

    try:
        log = simulate(args.rtl.resolve(), args.bench.resolve(), args.build.resolve())
        figures = parse_figures(log)
    except BenchError as error:
        print(f"seq_sim: {error}", file=sys.stderr)
        return 1

    # bench messages to stderr
    for line in log.splitlines():
        if line.strip() and not any(line.startswith(name) for name in FIGURES):
            print(line, file=sys.stderr)

    # figures alone on stdout
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
