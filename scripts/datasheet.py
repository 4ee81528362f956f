#!/usr/bin/env python3
"""Curves and results table of the datasheet, from the output folder of one `signoff run signoff/vref.toml`."""

import argparse
import csv
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import vref_measure as vm  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# benches without a transistor netlist
KINDS = {
    "trim_model": "model",
    "seq_sim": "RTL",
    "seq_flow": "layout flow",
}

# rows judging the model
AGAINST_MODEL = ("trim_code", "model_agreement", "trim_code_mismatch", "model_agreement_mismatch", "model_drift",
                 "model_agreement_run", "code_agreement")

# footer words for each source
SOURCE_NOTES = {
    "model": "the model",
    "extracted": "capacitor array extracted, other blocks schematic",
    "schematic": "schematic",
    "RTL": "RTL simulation",
    "layout flow": "the sequencer's layout flow",
}

# typical corner and check tolerance
TYPICAL = "tt"
CHECK_TOLERANCE = 1e-5


class DatasheetError(Exception):
    pass


# sign-off configuration

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_config(path):
    """Corner names and [[spec]] rows of a sign-off configuration, the included file's first."""
    config = read_toml(path)
    corners, rows = [], []
    if "include" in config:
        # The include is named from the project root, one folder above the configuration.
        folder = os.path.dirname(os.path.abspath(path))
        candidates = [os.path.join(base, config["include"]) for base in (folder, os.path.dirname(folder))]
        found = [each for each in candidates if os.path.isfile(each)]
        if not found:
            raise DatasheetError(f"{path}: the included {config['include']} is not there")
        corners, rows = load_config(found[0])
    corners = corners + [corner["name"] for corner in config.get("corner", [])]
    rows = rows + config.get("spec", [])
    for row in rows:
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"{path}: row {row.get('name')} has no limit")
        if "." not in row.get("figure", ""):
            raise DatasheetError(f"{path}: row {row.get('name')} has no bench.figure")
    return corners, rows


# rows and limits
def bench_of(row):
    return row["figure"].split(".")[0]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def margin(row, value):
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


# the run's own files

def read_report(folder):
    path = os.path.join(folder, "report.json")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file; is {folder} the output folder of `signoff run`?")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path}: unreadable ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict) or "spec" not in report["checks"]:
        raise DatasheetError(f"{path}: no spec check in the report")
    spec = report["checks"]["spec"]
    for key, holder in (("verdict", report), ("figures", report), ("items", spec), ("notes", spec)):
        if key not in holder:
            raise DatasheetError(f"{path}: no {key} in the report")
    return report


def read_values(folder):
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    values = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value"} - set(reader.fieldnames or [])
        if missing:
            raise DatasheetError(f"{path}: no column {', '.join(sorted(missing))}")
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: {value} is not finite")
            values.append({"row": record["row"], "where": record["where"], "value": value})
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


# commit of the run
def git(folder, *arguments):
    try:
        result = subprocess.run(["git", "-C", folder, *arguments], capture_output=True, text=True)
    except OSError:
        return None
    return result.stdout.strip() if result.returncode == 0 else None


def check_inputs(top, commit, report):
    """The run's hashed inputs must be the files of the commit, unless git ignores them (build products)."""
    for path, digest in report.get("inputs", {}).items():
        blob = subprocess.run(["git", "-C", top, "show", f"{commit}:{path}"], capture_output=True)
        if blob.returncode != 0:
            if git(top, "check-ignore", "-q", path) is not None:
                continue
            raise DatasheetError(f"{path}, an input of the run, is not in commit {commit}")
        if hashlib.sha256(blob.stdout).hexdigest() != digest:
            raise DatasheetError(f"{path} differs from the run's input at commit {commit}; "
                                 f"pass --commit with the commit the run was made from")


def run_label(folder, report, commit=None):
    """The run's folder (from the root of its clone when there is one) and its commit."""
    top = git(os.path.abspath(folder), "rev-parse", "--show-toplevel")
    if top is None:
        if commit is None:
            raise DatasheetError(f"{folder} is not inside a git clone; pass --commit with the commit "
                                 f"the run was made from")
        return f"{folder} at commit {commit}"
    if commit is None:
        if git(top, "status", "--porcelain", "--untracked-files=no"):
            raise DatasheetError(f"{top} has uncommitted changes, so the run's commit is not known; "
                                 f"pass --commit with the commit the run was made from")
        commit = "HEAD"
    resolved = git(top, "rev-parse", "--short", f"{commit}^{{commit}}")
    if resolved is None:
        raise DatasheetError(f"{top} has no commit {commit}")
    check_inputs(top, resolved, report)
    return f"{os.path.relpath(os.path.abspath(folder), top)} at commit {resolved}"


# one sign-off run
class Run:
    def __init__(self, folder, config, commit=None):
        if not os.path.isdir(folder):
            raise DatasheetError(f"{folder}: no such folder")
        self.folder = folder
        self.corners, self.rows = load_config(config)
        self.report = read_report(folder)
        self.values = read_values(folder)
        self.label = run_label(folder, self.report, commit)
        names = {row["name"] for row in self.rows}
        unknown = sorted({each["row"] for each in self.values} - names)
        if unknown:
            raise DatasheetError(f"values.csv has rows that {config} lacks: {', '.join(unknown)}")
        if TYPICAL not in self.corners:
            raise DatasheetError(f"{config} has no corner {TYPICAL}")

    def values_of(self, name):
        return [each for each in self.values if each["row"] == name]

    def figure_at(self, figure, where):
        rows = {row["name"] for row in self.rows if row["figure"] == figure}
        return [each["value"] for each in self.values if each["row"] in rows and each["where"] == where]

    def netlist_of(self, bench):
        """extracted or schematic: what the bench's run at the typical corner simulated of the array."""
        path = os.path.join(self.typical_folder(bench), "cells.spice")
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise DatasheetError(f"{path}: {error}") from error
        body = re.search(r"^\.subckt cap_array\b.*?^\.ends", text, re.S | re.M | re.I)
        if body and re.search(r"^C\S*\s", body.group(0), re.M | re.I):
            return "extracted"
        return "schematic"

    def typical_folder(self, bench):
        """The bench's run at the typical corner, or its first run there at a swept point (core_start's ramps)."""
        base = os.path.join(self.folder, "spec", bench)
        if os.path.isdir(os.path.join(base, TYPICAL)):
            return os.path.join(base, TYPICAL)
        swept = sorted(name for name in (os.listdir(base) if os.path.isdir(base) else [])
                       if name.startswith(TYPICAL + "_") and "sample" not in name)
        if not swept:
            raise DatasheetError(f"{base}: the run has no {bench} at {TYPICAL}")
        return os.path.join(base, swept[0])

    def bench_folder(self, bench, corner):
        path = os.path.join(self.folder, "spec", bench, corner)
        if not os.path.isdir(path):
            raise DatasheetError(f"{path}: no such folder; the run has no {bench} at {corner}")
        return path


# results table

def stretch_notes(report):
    found = {}
    for note in report["checks"]["spec"]["notes"]:
        match = re.match(r"stretch row (\w+), ([^:]+)", note)
        if match:
            found[match.group(1)] = match.group(2)
    return found


def row_status(row, item, values):
    """pass, fail, or open (missed but listed as pending, or a stretch row not met)."""
    if row.get("stretch"):
        met = values and all(margin(row, each["value"]) >= 0 for each in values)
        return ("pass" if met else "open") + " (stretch)"
    if item["status"] == "pass":
        return "pass"
    if item["status"] == "fail":
        return "open" if item.get("pending") else "fail"
    raise DatasheetError(f"report.json: row {row['name']} has status {item['status']!r}")


def results(run):
    items = {item["name"]: item for item in run.report["checks"]["spec"]["items"]}
    stretch = stretch_notes(run.report)
    table = []
    for row in run.rows:
        name = row["name"]
        if name not in items and name not in stretch:
            raise DatasheetError(f"report.json says nothing of row {name}")
        bench = bench_of(row)
        source = KINDS.get(bench) or run.netlist_of(bench)
        if name in AGAINST_MODEL:
            source = f"model against {source}"
        item = items.get(name)
        # limit the run stated
        stated = re.search(r"\(((?:at least|at most)[^)]*)\)", item["text"]) if item else None
        if stated and stated.group(1) != limit_text(row):
            raise DatasheetError(f"row {name}: the run's limit is {stated.group(1)}, the configuration's "
                                 f"{limit_text(row)}")

        # worst value, checked against report.json
        values = run.values_of(name)
        worst = min(values, key=lambda each: margin(row, each["value"])) if values else None
        reported = run.report["figures"].get(f"spec.{name}")
        if reported is not None and not (worst and math.isclose(worst["value"], reported, rel_tol=CHECK_TOLERANCE,
                                                                abs_tol=1e-12)):
            shown = f"{worst['value']:g}" if worst else "missing"
            raise DatasheetError(f"row {name}: values.csv's worst is {shown}, report.json's {reported:g}")
        if item and item["status"] == "pass" and not worst:
            raise DatasheetError(f"row {name} passed with no value in values.csv")

        table.append({
            "name": name,
            "about": row.get("about", name),
            "limit": limit_text(row),
            "worst": worst["value"] if worst else None,
            "unit": row.get("unit", ""),
            "where": worst["where"] if worst else "",
            "status": row_status(row, item, values),
            "source": source,
        })
    return table


def format_table(table, label, verdict):
    lines = [f"Results of the sign-off run {label}, verdict SIGNOFF {verdict}.", "",
             "| Row | Limit | Worst | Unit | Where | Status | Figure from |",
             "|---|---|---|---|---|---|---|"]
    for each in table:
        worst = "not measured" if each["worst"] is None else f"{each['worst']:.5g}"
        lines.append(f"| {each['about']} | {each['limit']} | {worst} | {each['unit']} | {each['where']} "
                     f"| {each['status']} | {each['source']} |")
    return "\n".join(lines) + "\n"


# curves

def temperature_curve(folder):
    """The code and the settled VREF (V) at each of top_tc's temperatures, offset 0 only."""
    codes, means = set(), []
    for temperature in vm.TC_TEMPERATURES:
        code, mean = vm.tc_record(folder, temperature, 0)
        codes.add(code)
        means.append(mean)
    if len(codes) != 1:
        raise DatasheetError(f"{folder}: the temperatures ran codes {sorted(codes)}, not one code")
    return codes.pop(), np.array(means)


def supply_curve(folder):
    """Mean vdd and settled VREF (V) at each supply step of top_line."""
    waves, time, _, _, valid_time = vm.open_record(folder, "top_line.txt")
    vdd = vm.column(waves, "v(vdd)")
    vref = vm.column(waves, "v(vref)")
    starts, holds = vm.edges(waves)

    # The steps and windows repeat vref_measure.measure_top_line, which returns only the slope, and the
    # caller checks the slope against the run's line_sensitivity.
    low = float(np.interp(valid_time, time, vdd))
    high = float(vdd[-1])
    steps = [vm.first_crossing(time, vdd, low + (high - low) * share, after=valid_time) for share in (0.25, 0.75)]
    bounds = [valid_time, *steps, time[-1]]
    supplies, values = [], []
    for index, (start, stop) in enumerate(zip(bounds[:-1], bounds[1:])):
        if index == 0:
            window = vm.frame_window(starts, start, stop, frames=2)
            values.append(vm.time_average(time, vref, *window))
        else:
            window = vm.settled_window(starts, holds, start, stop, frames=2, holds_before=3)
            values.append(vm.settled_mean(time, vref, starts, holds, start, stop, frames=2, holds_before=3))
        supplies.append(vm.time_average(time, vdd, *window))
    return np.array(supplies), np.array(values)


def start_record(folder):
    figures = vm.measure_top_run(folder)
    waves, time, half, enable_time, valid_time = vm.open_record(folder, "top_run.txt")
    return {"waves": waves, "time": time, "half": half, "enable": enable_time, "valid": valid_time, **figures}


# checks against the run
def check_figure(run, figure, where, value, what):
    recorded = run.figure_at(figure, where)
    if not recorded:
        raise DatasheetError(f"the run's values.csv has no {figure} at {where} to check the {what} against")
    for each in recorded:
        if not math.isclose(value, each, rel_tol=CHECK_TOLERANCE):
            raise DatasheetError(f"{what} at {where}: the records give {value:.6g}, the run's values.csv {each:.6g} "
                                 f"({figure}); has scripts/vref_measure.py changed since the run?")


def curves(run):
    temperature, supply = {}, {}
    for corner in run.corners:
        code, means = temperature_curve(run.bench_folder("top_tc", corner))
        check_figure(run, "top_tc.vref_27_v", corner, means[vm.TC_TEMPERATURES.index(27)], "VREF at 27 C")
        check_figure(run, "top_tc.box_tc_ppm", corner, vm.box_tc_ppm(vm.TC_TEMPERATURES, means), "box TC")
        temperature[corner] = (code, means)

        supplies, values = supply_curve(run.bench_folder("top_line", corner))
        check_figure(run, "top_line.line_mv_per_v", corner, vm.line_mv_per_v(supplies, values), "line sensitivity")
        supply[corner] = (supplies, values)

    start = start_record(run.bench_folder("top_run", TYPICAL))
    check_figure(run, "top_run.valid_time_us", TYPICAL, start["valid_time_us"], "enable to valid")
    check_figure(run, "top_run.vref_mean_v", TYPICAL, start["vref_mean_v"], "final VREF")
    return temperature, supply, start


# plots

def footer(figure, run, bench):
    source = KINDS.get(bench) or run.netlist_of(bench)
    figure.text(0.01, 0.01, f"signoff run {run.label}; {SOURCE_NOTES[source]}", fontsize=7, color="0.3")


def save(figure, path):
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


def draw_lines(run, bench, lines, xlabel, title, path):
    """One curve a corner, VREF in mV against xlabel, with the run named at the foot."""
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for x, values, label in lines:
        axes.plot(x, values * 1e3, marker="o", label=label)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("VREF (mV)")
    axes.set_title(title)
    axes.grid(alpha=0.3)
    axes.legend(fontsize="small")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, run, bench)
    save(figure, path)


def draw_temperature(run, temperature, path):
    lines = [(vm.TC_TEMPERATURES, means,
              f"{corner}, code {code}, {vm.box_tc_ppm(vm.TC_TEMPERATURES, means):.1f} ppm/°C")
             for corner, (code, means) in temperature.items()]
    draw_lines(run, "top_tc", lines, "temperature (°C)",
               "Settled VREF against temperature, fast mode, at the code found", path)


def draw_supply(run, supply, path):
    lines = [(supplies, values, f"{corner}, {vm.line_mv_per_v(supplies, values):.2f} mV/V")
             for corner, (supplies, values) in supply.items()]
    draw_lines(run, "top_line", lines, "vdd (V)", "Settled VREF against the analog supply, fast mode", path)


def draw_start(run, start, path):
    waves, time, half = start["waves"], start["time"], start["half"]
    micro = (time - start["enable"]) * 1e6
    vref = vm.column(waves, "v(vref)")
    final = start["vref_mean_v"]
    valid_at = (start["valid"] - start["enable"]) * 1e6

    # vref and its error band
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 6), gridspec_kw={"height_ratios": [2, 1.4, 1.6]})
    axes[0].plot(micro, vref)
    axes[0].axhline(final, color="grey", lw=0.6)
    axes[0].set_ylabel("vref (V)")

    axes[1].plot(micro, (vref - final) * 1e3)
    axes[1].axhspan(-1, 1, color="0.9")
    axes[1].set_ylim(-5, 5)
    axes[1].set_ylabel("vref − final (mV)")

    # phases
    names = ("v(enable)", "v(xtop.p1)", "v(xtop.p2)", "v(xtop.hold)", "v(valid)")
    for offset, name in enumerate(names):
        axes[2].plot(micro, vm.column(waves, name) / (2 * half) + 1.3 * offset, lw=0.8)
    axes[2].set_yticks([1.3 * offset + 0.5 for offset in range(len(names))], [name[2:-1] for name in names])
    axes[2].set_xlabel("time from enable (µs)")

    # valid marker
    for each in axes:
        each.axvline(valid_at, color="C3", lw=0.8, ls="--")
    axes[0].annotate(f"valid {start['valid_time_us']:.2f} µs after enable,\n"
                     f"{start['valid_error_mv']:.2f} mV from the final {final * 1e3:.1f} mV",
                     xy=(valid_at, final), xytext=(0.03, 0.55), textcoords="axes fraction", fontsize="small",
                     arrowprops={"arrowstyle": "->", "color": "C3"})
    axes[0].set_title(f"Enable to valid at {TYPICAL}, fast mode")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, run, "top_run")
    save(figure, path)


def build(folder, images, table_path=None, commit=None, config=None):
    run = Run(folder, config or os.path.join(ROOT, "signoff", "vref.toml"), commit)
    table = format_table(results(run), run.label, run.report["verdict"])
    temperature, supply, start = curves(run)

    # curves and table
    os.makedirs(images, exist_ok=True)
    draw_temperature(run, temperature, os.path.join(images, "vref_temperature.png"))
    draw_supply(run, supply, os.path.join(images, "vref_supply.png"))
    draw_start(run, start, os.path.join(images, "enable_to_valid.png"))
    if table_path:
        os.makedirs(os.path.dirname(os.path.abspath(table_path)), exist_ok=True)
        with open(table_path, "w") as handle:
            handle.write(table)
        print(f"wrote {table_path}")
    else:
        print(table, end="")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.strip())
    parser.add_argument("run", help="output folder of the sign-off run, for example build/signoff/vref")
    parser.add_argument("images", help="folder for the curves, for example doc/img")
    parser.add_argument("--table", help="write the results table to this file instead of printing it")
    parser.add_argument("--commit", help="the commit the run was made from, when git cannot tell")
    parser.add_argument("--config", help="the run's configuration (default: this project's signoff/vref.toml)")
    arguments = parser.parse_args(argv)
    try:
        build(arguments.run, arguments.images, arguments.table, arguments.commit, arguments.config)
    except (DatasheetError, vm.MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
