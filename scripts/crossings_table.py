#!/usr/bin/env python3
"""Print the crossings run's main figures as a Markdown table, from the log of `make crossings`."""

import re
import sys

# figures shown for each bench
FIGURES = {
    "unit_row": ["vbe8_27c_v", "dvbe_27c_mv", "unit_error_pct"],
    "ota_loop": ["a0_fast_db", "a0_slow_db", "pm_deg"],
    "core_start": ["unit_current_late_ua", "unit_current_ramp_ua", "ok_vdd_vs_unit90_pct", "qualify_margin_pct"],
    "top_run": ["vref_mean_v", "valid_time_us", "valid_error_mv", "ripple_mv", "model_error_mv"],
    "top_modes": ["mode_delta_mv", "idd_fast_ua", "idd_slow_ua", "ripple_mv"],
    "top_tc": ["code", "vref_27_v", "box_tc_ppm", "code_margin_mv", "model_error_mv", "model_drift_error_mv",
               "zero_drift_code", "code_offset"],
}


def parse(text):
    """{(bench, corner, ramp): {name: value text}} or {...: "failure text"} from the log lines."""
    found = {}
    pattern = re.compile(r"^(\w+) (\w+)( ramp_us=\d+)?: (.*)$")
    for line in text.splitlines():
        match = pattern.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        bench, corner, at, rest = match.groups()
        key = (bench, corner, (at or "").strip())
        # a failed run, as printed
        if "=" not in rest:
            found[key] = rest.strip()
            continue
        # A figure printed more than once (pm_deg, once for each loop) keeps its least value.
        figures = {}
        for name, value in re.findall(r"(\w+)=([^,]+)", rest):
            value = value.strip()
            if name in figures and float(figures[name]) <= float(value):
                continue
            figures[name] = value
        found[key] = figures
    return found


def table(found):
    lines = ["| Bench | Corner | Figures |", "|---|---|---|"]
    for (bench, corner, at), figures in sorted(found.items()):
        where = f"{corner} {at}".strip()
        # failure text or figures
        if isinstance(figures, str):
            text = f"no figures: {figures}"
        else:
            text = ", ".join(f"{name} {figures[name]}" for name in FIGURES[bench] if name in figures)
            missing = [name for name in FIGURES[bench] if name not in figures]
            if missing:
                text += f" (not printed: {', '.join(missing)})"
        lines.append(f"| {bench} | {where} | {text} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: crossings_table.py LOG", file=sys.stderr)
        return 2
    with open(argv[1]) as handle:
        found = parse(handle.read())
    if not found:
        print(f"crossings_table: no bench lines in {argv[1]}", file=sys.stderr)
        return 1
    print(table(found))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
