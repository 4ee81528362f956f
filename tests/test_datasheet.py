import hashlib
import json
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet as ds  # noqa: E402
import vref_measure as vm  # noqa: E402

CORNERS = {"tt": (0.5955, 8), "slow_cold": (0.5946, 7), "fast_hot": (0.5970, 9)}

CONFIG = """
[[corner]]
name = "tt"

[[corner]]
name = "slow_cold"

[[corner]]
name = "fast_hot"

[[spec]]
name = "vref_27c"
about = "Mean VREF at 27 C"
figure = "top_tc.vref_27_v"
min = 0.582
max = 0.618
unit = "V"

[[spec]]
name = "box_tc"
about = "Box temperature coefficient"
figure = "top_tc.box_tc_ppm"
max = 60
unit = "ppm/C"

[[spec]]
name = "line_sensitivity"
about = "Line sensitivity"
figure = "top_line.line_mv_per_v"
max = 5
unit = "mV/V"

[[spec]]
name = "enable_to_valid"
about = "Enable to valid"
figure = "top_run.valid_time_us"
max = 5
unit = "us"

[[spec]]
name = "function_tt"
about = "Whole circuit, mean VREF at the typical corner"
figure = "top_run.vref_mean_v"
min = 0.582
max = 0.618
unit = "V"

[[spec]]
name = "a0_db"
about = "OTA open-loop DC gain"
figure = "ota_loop.a0_db"
min = 70
unit = "dB"

[[spec]]
name = "box_tc_mismatch"
about = "Box temperature coefficient under mismatch"
figure = "top_tc.box_tc_ppm"
max = 60
unit = "ppm/C"

[[spec]]
name = "ripple"
about = "VREF ripple"
figure = "top_modes.ripple_mv"
max = 0.3
unit = "mV"

[[spec]]
name = "seq_setup_slack"
about = "Sequencer setup slack"
figure = "seq_flow.setup_slack_ns"
min = 0
unit = "ns"

[[spec]]
name = "best_code_spread"
about = "Best trim code over the mismatch run"
figure = "trim_model.best_code"
min = 2
max = 13
stretch = true
"""


# synthetic run folder

def write_wave(path, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.12e")


def frames(time, stop=None):
    """Levels of p1, p1e, p2 and hold for 1 us frames from 0.5 us, and the rises of enable and valid."""
    offset = np.mod(time - 0.5e-6, 1e-6)
    running = time >= 0.5e-6
    high = 1.2
    return {
        "v(dvdd)": np.full_like(time, high),
        "v(enable)": np.where(time >= 0.3e-6, high, 0.0),
        "v(valid)": np.where(time >= 4.45e-6, high, 0.0),
        "v(xtop.p1)": np.where(running & (offset < 0.45e-6), high, 0.0),
        "v(xtop.p1e)": np.where(running & (offset < 0.4e-6), high, 0.0),
        "v(xtop.p2)": np.where(running & (offset >= 0.5e-6) & (offset < 0.95e-6), high, 0.0),
        "v(xtop.hold)": np.where(running & (offset >= 0.8e-6) & (offset < 0.9e-6), high, 0.0),
    }


def timeline(stop):
    return np.round(np.arange(0, stop + 1e-9, 10e-9), 12)


def vref_at(base, temperature, vdd=1.2):
    """A bow that peaks at 56 C and 2.5 mV/V of line."""
    return base + 0.8e-3 * (1 - ((temperature - 56) / 56) ** 2) + 2.5e-3 * (vdd - 1.2)


def write_top_tc(folder, base, code):
    time = timeline(10.5e-6)
    records = [(t, 0) for t in vm.TC_TEMPERATURES] + [(t, o) for t in (0, 85) for o in (-1, 1)]
    for temperature, offset in records:
        columns = {"time": time, **frames(time)}
        columns["v(vref)"] = np.full_like(time, vref_at(base, temperature) + 0.2e-3 * offset * temperature / 85)
        for bit in range(4):
            columns[f"v(trim_in{bit})"] = np.full_like(time, 1.2 * ((code + offset) >> bit & 1))
        write_wave(os.path.join(folder, f"top_tc_{temperature}c_{offset}.txt"), columns)


def write_top_line(folder, base):
    time = timeline(20.5e-6)
    vdd = np.select([time < 8e-6, time < 14e-6], [1.08, 1.2], 1.32)
    columns = {"time": time, **frames(time), "v(vdd)": vdd, "v(vref)": vref_at(base, 27, vdd)}
    write_wave(os.path.join(folder, "top_line.txt"), columns)


def write_top_run(folder, base, code):
    time = timeline(7.6e-6)
    columns = {"time": time, **frames(time)}
    columns["v(vref)"] = vref_at(base, 27) * (1 - np.exp(-np.clip(time - 1.4e-6, 0, None) / 0.5e-6))
    columns["v(xtop.xcore.xbody.vbe)"] = np.full_like(time, 0.72)
    columns["v(xtop.xcore.xbody.x)"] = np.full_like(time, 0.401)
    columns["v(xtop.xcore.xbody.y)"] = np.full_like(time, 0.4)
    columns["v(xtop.bias_ok)"] = np.full_like(time, 1.2)
    columns["i(vdd)"] = np.full_like(time, -87e-6)
    for bit in range(4):
        columns[f"v(trim_in{bit})"] = np.full_like(time, 1.2 * ((code >> bit) & 1))
    write_wave(os.path.join(folder, "top_run.txt"), columns)
    with open(os.path.join(folder, "model_prediction.json"), "w") as handle:
        json.dump({"code": code, "blocks_code": code, "corner_temp_c": 27, "sample": False,
                   "model_vref_v": vref_at(base, 27), "blocks_vref_v": vref_at(base, 27)}, handle)


EXTRACTED_ARRAY = ".subckt cap_array x y vbe ca cf tp0 tp1 tp2 tp3 vss\nX0 x ca cap_cmim l=2.3u w=2.3u\nC1 x vss 1.2f\n.ends\n"
SCHEMATIC_ARRAY = ".subckt cap_array x y vbe ca cf tp0 tp1 tp2 tp3 vss\nXA1 x ca cap_quad\n.ends cap_array\n"


def write_cells(folder, bench, text=EXTRACTED_ARRAY):
    path = os.path.join(folder, "spec", bench, "tt")
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, "cells.spice"), "w") as handle:
        handle.write(text)


def make_run(root):
    """A run folder with the records of every corner, and its values and report as signoff writes them."""
    folder = os.path.join(root, "run")
    values = []
    for corner, (base, code) in CORNERS.items():
        for bench, write in (("top_tc", write_top_tc), ("top_line", write_top_line), ("top_run", write_top_run)):
            path = os.path.join(folder, "spec", bench, corner)
            os.makedirs(path)
            if bench == "top_tc":
                write(path, base, code)
                with open(os.path.join(path, "model_prediction.json"), "w") as handle:
                    drift = {str(code + offset): float(offset) for offset in (-1, 0, 1)}
                    json.dump({"code": code, "blocks_code": code, "corner_temp_c": 27, "sample": False,
                               "model_vref_v": vref_at(base, 27),
                               "blocks_vref_v": vref_at(base, 27), "model_drift_mv": drift,
                               "blocks_drift_mv": drift}, handle)
            elif bench == "top_run":
                write(path, base, code)
            else:
                write(path, base)
        tc = vm.measure_top_tc(os.path.join(folder, "spec", "top_tc", corner))
        line = vm.measure_top_line(os.path.join(folder, "spec", "top_line", corner))
        run = vm.measure_top_run(os.path.join(folder, "spec", "top_run", corner))
        values += [("vref_27c", corner, tc["vref_27_v"]), ("box_tc", corner, tc["box_tc_ppm"]),
                   ("line_sensitivity", corner, line["line_mv_per_v"]),
                   ("enable_to_valid", corner, run["valid_time_us"]),
                   ("ripple", corner, {"tt": 1.6, "slow_cold": 1.4, "fast_hot": 1.8}[corner])]
        if corner == "tt":
            values.append(("function_tt", corner, run["vref_mean_v"]))
    values += [("a0_db", "tt", 75.7), ("a0_db", "tt", 84.7), ("a0_db", "slow_cold", 76.8),
               ("a0_db", "fast_hot", 72.8), ("a0_db", "fast_hot", 72.4)]
    values += [("box_tc_mismatch", f"tt sample {n}", ppm) for n, ppm in ((1, 15.5), (2, 5.4), (3, 8.7))]
    for bench in ("top_tc", "top_line", "top_run", "top_modes", "ota_loop"):
        write_cells(folder, bench)
    with open(os.path.join(folder, "spec", "values.csv"), "w") as handle:
        handle.write("row,where,value,unit,netlist\n")
        handle.writelines(f"{row},{where},{value:.6g},,schematic\n" for row, where, value in values)

    def item(name, status, limit, **extra):
        return {"name": name, "status": status, "text": f"1 ({limit}) at tt", **extra}

    worst = {"box_tc_mismatch": 15.5, "a0_db": 72.4, "ripple": 1.8}
    report = {
        "verdict": "OPEN",
        "figures": {f"spec.{name}": value for name, value in worst.items()},
        "checks": {"spec": {
            "status": "open",
            "items": [
                item("vref_27c", "pass", "at least 0.582, at most 0.618"),
                item("box_tc", "pass", "at most 60"),
                item("line_sensitivity", "pass", "at most 5"),
                item("enable_to_valid", "pass", "at most 5"),
                item("function_tt", "pass", "at least 0.582, at most 0.618"),
                item("a0_db", "pass", "at least 70"),
                item("box_tc_mismatch", "pass", "at most 60"),
                item("ripple", "fail", "at most 0.3", pending="the edge spikes of S6"),
                {"name": "seq_setup_slack", "status": "fail", "text": "there is no [[bench]] named seq_flow yet",
                 "pending": "no flow yet"},
            ],
            "notes": ["stretch row best_code_spread, not measured: there is no [[bench]] named trim_model yet"],
        }},
    }
    with open(os.path.join(folder, "report.json"), "w") as handle:
        json.dump(report, handle)

    config = os.path.join(root, "vref.toml")
    with open(config, "w") as handle:
        handle.write(CONFIG)
    return folder, config


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("datasheet")
    folder, config = make_run(str(root))
    return folder, config


def open_text(path):
    with open(path) as handle:
        return handle.read()


def run_main(folder, config, images, *extra):
    return ds.main([folder, images, "--config", config, "--commit", "abc1234", *extra])


def table_line(text, about):
    lines = [line for line in text.splitlines() if line.startswith(f"| {about} |")]
    assert len(lines) == 1, text
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


# whole script on the synthetic run

def test_curves_and_table(built, tmp_path):
    folder, config = built
    images = tmp_path / "img"
    assert run_main(folder, config, str(images), "--table", str(tmp_path / "table.md")) == 0
    for name in ("vref_temperature.png", "vref_supply.png", "enable_to_valid.png"):
        size = (images / name).stat().st_size
        assert 10_000 < size < 150_000
    text = (tmp_path / "table.md").read_text()
    assert text.startswith(f"Results of the sign-off run {folder} at commit abc1234, verdict SIGNOFF OPEN.")
    assert table_line(text, "OTA open-loop DC gain") == ["OTA open-loop DC gain", "at least 70", "72.4", "dB",
                                                         "fast_hot", "pass", "extracted"]
    assert table_line(text, "VREF ripple")[2:6] == ["1.8", "mV", "fast_hot", "open"]
    assert table_line(text, "Box temperature coefficient under mismatch")[2:5] == ["15.5", "ppm/C", "tt sample 1"]
    assert table_line(text, "Sequencer setup slack")[2:] == ["not measured", "ns", "", "open", "layout flow"]
    assert table_line(text, "Best trim code over the mismatch run")[5:] == ["open (stretch)", "model"]


def test_table_is_printed_without_a_file(built, tmp_path, capsys):
    folder, config = built
    assert run_main(folder, config, str(tmp_path)) == 0
    assert "| Line sensitivity | at most 5 |" in capsys.readouterr().out


def test_curves_follow_the_records(built):
    folder, _ = built
    code, means = ds.temperature_curve(os.path.join(folder, "spec", "top_tc", "slow_cold"))
    assert code == 7
    assert means == pytest.approx([vref_at(0.5946, t) for t in vm.TC_TEMPERATURES], abs=1e-9)
    supplies, values = ds.supply_curve(os.path.join(folder, "spec", "top_line", "tt"))
    assert supplies == pytest.approx([1.08, 1.2, 1.32])
    assert values == pytest.approx([vref_at(0.5955, 27, v) for v in (1.08, 1.2, 1.32)], abs=1e-9)


# worst value and status

def test_worst_value_by_the_limit():
    both = {"min": 0.582, "max": 0.618}
    values = [0.5946, 0.6100, 0.5990]
    assert min(values, key=lambda v: ds.margin(both, v)) == 0.6100
    assert min(values, key=lambda v: ds.margin({"min": 0.5}, v)) == 0.5946
    assert min(values, key=lambda v: ds.margin({"max": 1}, v)) == 0.6100
    assert ds.limit_text({"min": 0.5, "max": 2.0}) == "at least 0.5, at most 2"


@pytest.mark.parametrize("item, status", [
    ({"status": "pass"}, "pass"),
    ({"status": "fail"}, "fail"),
    ({"status": "fail", "pending": "listed"}, "open"),
])
def test_status(item, status):
    assert ds.row_status({"name": "row", "max": 1}, item, [{"value": 0.5}]) == status


def test_stretch_status():
    row = {"name": "noise", "max": 1, "stretch": True}
    assert ds.row_status(row, None, [{"value": 0.5}]) == "pass (stretch)"
    assert ds.row_status(row, None, [{"value": 0.5}, {"value": 3.8}]) == "open (stretch)"
    assert ds.row_status(row, None, []) == "open (stretch)"


# failures

def copy_run(built, tmp_path):
    folder, config = built
    subprocess.run(["cp", "-r", folder, str(tmp_path / "run")], check=True)
    return str(tmp_path / "run"), config


def test_missing_record_fails_and_draws_nothing(built, tmp_path, capsys):
    folder, config = copy_run(built, tmp_path)
    os.remove(os.path.join(folder, "spec", "top_tc", "fast_hot", "top_tc_42c_0.txt"))
    images = tmp_path / "img"
    assert run_main(folder, config, str(images)) == 1
    assert "top_tc_42c_0.txt: no such file" in capsys.readouterr().err
    assert not images.exists()


def test_missing_corner_fails(built, tmp_path, capsys):
    folder, config = copy_run(built, tmp_path)
    subprocess.run(["rm", "-r", os.path.join(folder, "spec", "top_line", "slow_cold")], check=True)
    assert run_main(folder, config, str(tmp_path / "img")) == 1
    assert "no top_line at slow_cold" in capsys.readouterr().err


@pytest.mark.parametrize("content, message", [
    (None, "report.json: no such file"),
    ("{", "unreadable"),
    ('{"verdict": "OPEN"}', "no spec check in the report"),
    ('{"verdict": "OPEN", "checks": {"spec": {"items": [], "notes": []}}}', "no figures in the report"),
])
def test_bad_report_fails(built, tmp_path, capsys, content, message):
    folder, config = copy_run(built, tmp_path)
    path = os.path.join(folder, "report.json")
    os.remove(path)
    if content is not None:
        with open(path, "w") as handle:
            handle.write(content)
    assert run_main(folder, config, str(tmp_path / "img")) == 1
    assert message in capsys.readouterr().err


def test_blank_value_fails(built, tmp_path, capsys):
    folder, config = copy_run(built, tmp_path)
    path = os.path.join(folder, "spec", "values.csv")
    with open(path, "a") as handle:
        handle.write("a0_db,slow_cold,,dB,schematic\n")
    assert run_main(folder, config, str(tmp_path / "img")) == 1
    assert "'' is not a number" in capsys.readouterr().err


def test_curve_that_disagrees_with_the_run_fails(built, tmp_path, capsys):
    folder, config = copy_run(built, tmp_path)
    path = os.path.join(folder, "spec", "values.csv")
    with open(path) as handle:
        lines = handle.readlines()
    lines = [line.replace("line_sensitivity,fast_hot,2.5,", "line_sensitivity,fast_hot,2.6,") for line in lines]
    with open(path, "w") as handle:
        handle.writelines(lines)
    assert run_main(folder, config, str(tmp_path / "img")) == 1
    assert "line sensitivity at fast_hot" in capsys.readouterr().err


def test_worst_that_disagrees_with_the_report_fails(built, tmp_path, capsys):
    folder, config = copy_run(built, tmp_path)
    path = os.path.join(folder, "report.json")
    with open(path) as handle:
        report = json.load(handle)
    report["figures"]["spec.a0_db"] = 72.8
    with open(path, "w") as handle:
        json.dump(report, handle)
    assert run_main(folder, config, str(tmp_path / "img")) == 1
    assert "row a0_db" in capsys.readouterr().err


def test_unknown_bench_fails(built, tmp_path, capsys):
    folder, config = built
    changed = tmp_path / "vref.toml"
    changed.write_text(open_text(config).replace("ota_loop.a0_db", "ota_new.a0_db"))
    assert run_main(folder, str(changed), str(tmp_path / "img")) == 1
    assert "the run has no ota_new" in capsys.readouterr().err


def test_figure_from_follows_the_netlist_that_ran(tmp_path):
    folder, config = make_run(str(tmp_path))
    run = ds.Run(folder, config, commit="abc1234")
    assert run.netlist_of("top_run") == "extracted"
    write_cells(folder, "top_run", SCHEMATIC_ARRAY)
    assert run.netlist_of("top_run") == "schematic"
    os.remove(os.path.join(folder, "spec", "top_run", "tt", "cells.spice"))
    with pytest.raises(ds.DatasheetError):
        run.netlist_of("top_run")


def test_changed_limit_fails(built, tmp_path, capsys):
    folder, config = built
    changed = tmp_path / "vref.toml"
    changed.write_text(open_text(config).replace("min = 70", "min = 72"))
    assert run_main(folder, str(changed), str(tmp_path / "img")) == 1
    assert "the run's limit is at least 70" in capsys.readouterr().err


# the run's commit

def git(folder, *arguments):
    subprocess.run(["git", "-C", str(folder), *arguments], check=True, capture_output=True)


@pytest.mark.skipif(shutil.which("git") is None, reason="needs git")
def test_commit_from_the_clone(built, tmp_path, capsys):
    folder, config = built
    clone = tmp_path / "clone"
    (clone / "benches").mkdir(parents=True)
    (clone / "benches" / "top_run.sp").write_text("* top_run\n")
    (clone / ".gitignore").write_text("build/\n")
    git(clone, "init", "-q")
    git(clone, "add", ".")
    git(clone, "-c", "user.name=test", "-c", "user.email=test@example.com", "commit", "-q", "-m", "Add top_run")
    subprocess.run(["cp", "-r", folder, str(clone / "build")], check=True)
    run = str(clone / "build")
    report = json.loads(open_text(os.path.join(run, "report.json")))

    head = subprocess.run(["git", "-C", str(clone), "rev-parse", "--short", "HEAD"], capture_output=True,
                          text=True).stdout.strip()
    report["inputs"] = {"benches/top_run.sp": "0" * 64}
    with pytest.raises(ds.DatasheetError, match="differs from the run's input"):
        ds.run_label(run, report)
    report["inputs"] = {"benches/top_run.sp": hashlib.sha256(b"* top_run\n").hexdigest(),
                        "build/gds/cap_array.gds": "0" * 64}
    assert ds.run_label(run, report) == f"build at commit {head}"

    (clone / "benches" / "top_run.sp").write_text("* changed\n")
    with pytest.raises(ds.DatasheetError, match="uncommitted changes"):
        ds.run_label(run, report)


def test_no_clone_needs_a_commit(built, tmp_path):
    folder, _ = built
    report = json.loads(open_text(os.path.join(folder, "report.json")))
    if ds.git(folder, "rev-parse", "--show-toplevel") is not None:
        pytest.skip("the temporary folder lies inside a git clone")
    with pytest.raises(ds.DatasheetError, match="pass --commit"):
        ds.run_label(folder, report)
    assert ds.run_label(folder, report, "abc1234") == f"{folder} at commit abc1234"
