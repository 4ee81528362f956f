#!/usr/bin/env python3
"""Run vref_seq through the kit's OpenROAD flow, routed, and print its slack and routing violations."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
TIMING = ROOT / "flow" / "timing.tcl"
# slack of an untimed path
NO_PATH_NS = 1e6

# The run stops at 'finish' because the flow's 'make lvs' checks nothing on this platform as installed.
# It names no LVS rule file and only writes "LVS not supported on this platform".
TARGET = "finish"


class FlowError(Exception):
    pass


def parse_slack(text, check):
    """Return the worst slack, in ns, that timing.tcl printed for check; a missing, garbled or repeated line raises."""
    lines = [line.strip() for line in text.splitlines() if line.startswith(f"SEQ_SLACK {check}")]
    if not lines:
        raise FlowError(f"no {check} slack in the timer's output")
    if len(lines) > 1:
        raise FlowError(f"{check} slack printed {len(lines)} times")
    match = re.fullmatch(rf"SEQ_SLACK {check} (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)", lines[0])
    if not match:
        raise FlowError(f"garbled line: {lines[0]!r}")
    slack = float(match.group(1))
    if abs(slack) >= NO_PATH_NS:
        raise FlowError(f"no {check} path was timed (worst slack {match.group(1)})")
    return slack


def parse_drc_report(text):
    """Return the number of violations in the detailed router's DRC report (empty when clean)."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line.startswith(("\t", " ")):
            raise FlowError(f"unread line in the DRC report: {line!r}")
    return count


def parse_route_log(text):
    """Return the violation count after the detailed router's last iteration, as its log gives it."""
    counts = re.findall(r"Number of violations = (\d+)\.?\s*$", text, re.M)
    if not counts:
        raise FlowError("no violation count in the detailed routing log")
    return int(counts[-1])


def run(command, log, what, **options):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, text=True, **options)
    if result.returncode != 0:
        raise FlowError(f"{what} failed with exit code {result.returncode}; see {log.relative_to(ROOT)}")
    return log.read_text()


def make_command(flow_home, work):
    return ["make", "--no-print-directory", f"--file={flow_home / 'Makefile'}", f"FLOW_HOME={flow_home}",
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "FLOW_VARIANT=base"]


def flow_variables(flow_home, work, names):
    """Return the flow's value of each name, as a list of words, from one make run."""
    result = subprocess.run(make_command(flow_home, work) + [f"print-{name}" for name in names], cwd=work,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"the flow's variables can't be read: {result.stderr.strip()}")
    values = {}
    for name in names:
        match = re.search(rf"^{name}: (.*)$", result.stdout, re.M)
        if not match or not match.group(1).strip():
            raise FlowError(f"the flow gives no {name}")
        values[name] = match.group(1).split()
    return values


def single(values, name):
    if len(values[name]) != 1:
        raise FlowError(f"expected one path in {name}, the flow gives {values[name]}")
    return Path(values[name][0])


def read(path, what):
    if not path.is_file():
        raise FlowError(f"no {what}: {path}")
    return path.read_text()


def main():
    work = ROOT / "build" / "flow"
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))

    try:
        # flow and tools present
        if not (flow_home / "Makefile").is_file():
            raise FlowError(f"no OpenROAD-flow-scripts at {flow_home}")
        for tool in ("make", "openroad"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} not found")

        # flow from a clean folder
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)

        # flow run, with its time
        start, before = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
        run(make_command(flow_home, work) + [TARGET], work / "flow.log", "the flow", cwd=work)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        print(f"seq_flow: flow wall {time.monotonic() - start:.0f} s, CPU {cpu:.0f} s", file=sys.stderr)

        # final database and parasitics
        values = flow_variables(flow_home, work, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES",
                                                  "FAST_LIB_FILES"])
        results, reports, logs = (single(values, name) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))
        odb, spef = results / "6_final.odb", results / "6_final.spef"
        for path, what in ((odb, "final database"), (spef, "final parasitics")):
            if not path.is_file():
                raise FlowError(f"no {what}: {path}")

        # setup slow, hold fast
        figures = {}
        for corner, check, figure in (("slow", "setup", "setup_slack_ns"), ("fast", "hold", "hold_slack_ns")):
            env = dict(os.environ, SEQ_LIB=str(single(values, f"{corner.upper()}_LIB_FILES")), SEQ_ODB=str(odb),
                       SEQ_SPEF=str(spef), SEQ_SDC_FILE=str(ROOT / "flow" / "vref_seq.sdc"), SEQ_CHECK=check)
            text = run(["openroad", "-no_init", "-threads", "1", "-exit", str(TIMING)],
                       work / f"timing_{corner}.log", f"timing at the {corner} corner", cwd=work, env=env)
            figures[figure] = parse_slack(text, check)

        # report and log must agree
        violations = parse_drc_report(read(reports / "5_route_drc.rpt", "detailed routing DRC report"))
        last = parse_route_log(read(logs / "5_2_route.log", "detailed routing log"))
        if violations != last:
            raise FlowError(f"the DRC report lists {violations} violations, the router's log {last}")
        figures["drc_violations"] = violations
    except FlowError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1

    # figures, even when failing
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"drc_violations = {figures['drc_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
