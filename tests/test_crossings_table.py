import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import crossings_table as ct  # noqa: E402


def test_figures_and_failures_are_both_kept():
    log = ("top_run sf: vref_mean_v=0.5951, valid_time_us=2.6, valid_error_mv=0.4, ripple_mv=1.5\n"
           "top_tc fs: the post of bench top_tc exited with 1\n"
           "row function, met: 0.59 V\n")
    found = ct.parse(log)
    assert found[("top_run", "sf", "")]["vref_mean_v"] == "0.5951"
    assert found[("top_tc", "fs", "")] == "the post of bench top_tc exited with 1"
    text = ct.table(found)
    assert "| top_run | sf | vref_mean_v 0.5951, valid_time_us 2.6" in text
    assert "| top_tc | fs | no figures: the post of bench top_tc exited with 1 |" in text


def test_a_missing_figure_is_named():
    found = ct.parse("top_modes ss_hot_low: mode_delta_mv=0.7, idd_fast_ua=80\n")
    assert "(not printed: idd_slow_ua, ripple_mv)" in ct.table(found)


def test_a_log_without_bench_lines_fails(tmp_path):
    log = tmp_path / "empty.log"
    log.write_text("nothing here\n")
    assert ct.main(["crossings_table.py", str(log)]) == 1
    assert ct.main(["crossings_table.py"]) == 2


def test_a_repeated_figure_keeps_its_least_value():
    found = ct.parse("ota_loop sf: a0_fast_db=74.7, a0_slow_db=85.3, pm_deg=79.1, pm_deg=61.2, pm_deg=70\n")
    assert found[("ota_loop", "sf", "")]["pm_deg"] == "61.2"
