import json
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import vref_measure as vm  # noqa: E402


def write_wave(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# box TC

def test_box_tc_known_answer():
    # 0.600 V and 0.601 V over 85 K: 1 mV / (0.6005 V * 85 K) = 19.59 ppm/K
    assert vm.box_tc_ppm([0, 27, 85], [0.600, 0.6005, 0.601]) == pytest.approx(19.592, rel=1e-3)


def test_box_tc_takes_the_spread_whatever_the_order():
    rising = vm.box_tc_ppm([0, 27, 85], [0.600, 0.6012, 0.6004])
    falling = vm.box_tc_ppm([0, 27, 85], [0.6004, 0.6012, 0.600])
    assert rising == pytest.approx(falling)
    assert rising == pytest.approx(1.2e-3 / (np.mean([0.600, 0.6012, 0.6004]) * 85) * 1e6)


def test_box_tc_needs_a_span():
    with pytest.raises(vm.MeasureError):
        vm.box_tc_ppm([27, 27], [0.6, 0.601])
    with pytest.raises(vm.MeasureError):
        vm.box_tc_ppm([0], [0.6])


def test_box_tc_sees_a_bow_between_the_three_points():
    # a bow that peaks at 56 C: three points miss most of it, seven catch it
    temperatures = np.array([0, 14, 27, 42, 56, 70, 85])
    values = 0.600 + 1.0e-3 * (1 - ((temperatures - 56) / 56) ** 2)
    three = vm.box_tc_ppm([0, 27, 85], values[[0, 2, 6]])
    seven = vm.box_tc_ppm(temperatures, values)
    assert seven == pytest.approx(1.0e-3 / (values.mean() * 85) * 1e6, rel=1e-6)
    assert seven > 1.3 * three


def test_settled_mean_refuses_a_moving_window():
    time = np.linspace(0, 10e-6, 10001)
    starts = np.arange(0.5e-6, 10e-6, 1e-6)
    holds = starts + 0.9e-6
    still = np.full_like(time, 0.6)
    assert vm.settled_mean(time, still, starts, holds, 1e-6, 9.9e-6, frames=2) == pytest.approx(0.6)
    for slope in (100.0, -100.0):
        moving = 0.6 + slope * time
        with pytest.raises(vm.MeasureError):
            vm.settled_mean(time, moving, starts, holds, 1e-6, 9.9e-6, frames=2)


def test_settled_window_waits_for_the_asked_hold_pulse():
    starts = np.arange(0.0, 10e-6, 1e-6)
    holds = starts[1:] + 0.9e-6
    assert vm.settled_window(starts, holds, 0.5e-6, 9.5e-6, frames=2) == pytest.approx((7e-6, 9e-6))
    assert vm.settled_window(starts, holds, 0.5e-6, 4.5e-6, frames=2) == pytest.approx((2e-6, 4e-6))
    assert vm.settled_window(starts, holds, 0.5e-6, 4.5e-6, frames=1, holds_before=2) == pytest.approx((3e-6, 4e-6))
    with pytest.raises(vm.MeasureError):
        vm.settled_window(starts, holds, 0.5e-6, 4.5e-6, frames=2, holds_before=2)


# line sensitivity

def test_line_known_answer_and_sign():
    # 0.6 mV over 0.24 V is 2.5 mV/V, for a rising or a falling output
    assert vm.line_mv_per_v([1.08, 1.2, 1.32], [0.6000, 0.6003, 0.6006]) == pytest.approx(2.5)
    assert vm.line_mv_per_v([1.08, 1.2, 1.32], [0.6006, 0.6003, 0.6000]) == pytest.approx(2.5)


def test_line_needs_two_supplies():
    with pytest.raises(vm.MeasureError):
        vm.line_mv_per_v([1.2], [0.6])


# code margin

def test_code_margin_sign():
    assert vm.code_margin_mv({7: 0.003, 8: 0.001, 9: 0.002}, 8) == pytest.approx(1.0)
    assert vm.code_margin_mv({7: 0.002, 8: 0.001, 9: 0.003}, 8) == pytest.approx(1.0)
    assert vm.code_margin_mv({7: 0.0005, 8: 0.001, 9: 0.003}, 8) == pytest.approx(-0.5)


def test_code_margin_needs_neighbours():
    with pytest.raises(vm.MeasureError):
        vm.code_margin_mv({8: 0.001, 9: 0.002}, 8)


# averages and edges

def test_time_average_of_a_sine_over_whole_periods():
    time = np.linspace(0, 4e-6, 4001)
    wave = 0.6 + 0.01 * np.sin(2 * np.pi * time / 1e-6)
    assert vm.time_average(time, wave, 1e-6, 3e-6) == pytest.approx(0.6, abs=1e-7)


def test_time_average_on_uneven_points():
    time = np.array([0, 1e-9, 2e-9, 10e-9])
    wave = np.array([0, 1e-9, 2e-9, 10e-9]) * 1e8
    assert vm.time_average(time, wave, 0, 10e-9) == pytest.approx(0.5)


def test_crossing_times_rising_and_falling():
    time = np.array([0, 1, 2, 3, 4], dtype=float)
    wave = np.array([0, 1, 1, 0, 0], dtype=float)
    assert vm.crossings(time, wave, 0.5)[0] == pytest.approx(0.5)
    assert vm.crossings(time, wave, 0.5, rising=False)[0] == pytest.approx(2.5)


def test_frame_mean_uses_whole_frames_only():
    time = np.linspace(0, 10e-6, 10001)
    starts = np.arange(0, 10e-6, 0.5e-6)
    wave = np.where(time < 9e-6, 0.5, 0.6)
    assert vm.frame_mean(time, wave, starts, 0, 9.9e-6, frames=2) == pytest.approx(0.55, abs=1e-4)
    with pytest.raises(vm.MeasureError):
        vm.frame_mean(time, wave, starts, 9e-6, 9.9e-6, frames=2)


# top_run figures from a synthetic record

def synthetic_run(path, settle_error=0.0, ripple=0.0, y_step=0.0, bias_ok_drops=(), code=7, model_vref=0.6):
    """Frames every 0.5 us from 1.6 us; VREF dips by the ripple during each hold pulse, y moves by y_step in phase 2.

    bias_ok is high from 1 us and drops for 20 ns at each of bias_ok_drops. The blocks' model chose
    code, which the pins carry, and expects model_vref.
    """
    time = np.linspace(0, 6e-6, 6001)
    dvdd = np.full_like(time, 1.2)
    enable = np.where(time > 0.1e-6, 1.2, 0.0)
    valid = np.where(time > 3.6e-6, 1.2, 0.0)
    offset = np.mod(time - 1.6e-6, 0.5e-6)
    running = time > 1.6e-6
    p1 = np.where(running & (offset < 0.23e-6), 1.2, 0.0)
    p1e = np.where(running & (offset < 0.22e-6), 1.2, 0.0)
    hold = np.where(running & (offset > 0.37e-6) & (offset < 0.47e-6), 1.2, 0.0)
    vref = 0.6 + settle_error * np.exp(-(time - 3.6e-6) / 0.2e-6) * (time > 3.6e-6)
    vref = np.where(time < 3.6e-6, 0.6 + settle_error, vref)
    vref = vref - ripple * (hold > 0.6)
    y = 0.4 + y_step * (running & (offset > 0.25e-6))
    x = 0.401 + 2 * y_step * (running & (offset > 0.25e-6))
    bias_ok = np.where(time > 1e-6, 1.2, 0.0)
    for drop in bias_ok_drops:
        bias_ok = np.where((time > drop) & (time < drop + 20e-9), 0.0, bias_ok)
    pins = [np.full_like(time, 1.2 * ((code >> bit) & 1)) for bit in range(4)]
    write_wave(path, ["time", "v(dvdd)", "v(enable)", "v(valid)", "v(xtop.p1)", "v(xtop.p1e)", "v(xtop.hold)", "v(vref)",
                      "v(xtop.xcore.xbody.x)", "v(xtop.xcore.xbody.y)", "v(xtop.bias_ok)",
                      "v(trim_in0)", "v(trim_in1)", "v(trim_in2)", "v(trim_in3)"],
               [time, dvdd, enable, valid, p1, p1e, hold, vref, x, y, bias_ok, *pins])
    Path(path).with_name("model_prediction.json").write_text(json.dumps({
        "code": code, "blocks_code": code, "corner_temp_c": 27, "sample": False,
        "model_vref_v": model_vref, "blocks_vref_v": model_vref}))


def test_top_run_known_answer(tmp_path):
    synthetic_run(tmp_path / "top_run.txt", settle_error=2e-3)
    figures = vm.measure_top_run(str(tmp_path))
    assert figures["valid_time_us"] == pytest.approx(3.5, abs=2e-3)
    assert figures["valid_error_mv"] == pytest.approx(2.0, abs=0.05)
    assert figures["vref_mean_v"] == pytest.approx(0.6, abs=1e-4)
    assert figures["model_error_mv"] == pytest.approx(0.0, abs=0.1)


@pytest.mark.parametrize("model_vref", [0.6025, 0.5975])
def test_top_run_model_error_either_side(tmp_path, model_vref):
    synthetic_run(tmp_path / "top_run.txt", model_vref=model_vref)
    assert vm.measure_top_run(str(tmp_path))["model_error_mv"] == pytest.approx(2.5, abs=0.05)


def test_top_run_refuses_a_prediction_of_another_code_or_none(tmp_path):
    synthetic_run(tmp_path / "top_run.txt", code=7)
    prediction = json.loads((tmp_path / "model_prediction.json").read_text())
    prediction["blocks_code"] = 8
    (tmp_path / "model_prediction.json").write_text(json.dumps(prediction))
    with pytest.raises(vm.MeasureError):
        vm.measure_top_run(str(tmp_path))
    (tmp_path / "model_prediction.json").unlink()
    with pytest.raises(vm.MeasureError):
        vm.measure_top_run(str(tmp_path))


@pytest.mark.parametrize("step", [0.3e-3, -0.3e-3])
def test_top_run_ripple_and_sample_shifts(tmp_path, step):
    synthetic_run(tmp_path / "top_run.txt", ripple=0.25e-3, y_step=step)
    figures = vm.measure_top_run(str(tmp_path))
    assert figures["ripple_mv"] == pytest.approx(0.25, abs=1e-3)
    assert figures["y_shift_mv"] == pytest.approx(step * 1e3, abs=1e-3)
    assert figures["x_shift_mv"] == pytest.approx(2 * step * 1e3, abs=1e-3)


@pytest.mark.parametrize("drops, falls", [((), 0), ((2.0e-6,), 0), ((4.0e-6,), 1), ((2.0e-6, 4.0e-6, 5.0e-6), 2)])
def test_top_run_counts_the_falls_of_bias_ok_after_valid(tmp_path, drops, falls):
    synthetic_run(tmp_path / "top_run.txt", bias_ok_drops=drops)
    assert vm.measure_top_run(str(tmp_path))["bias_ok_falls"] == falls


def test_peak_to_peak_needs_its_window_inside():
    time = np.linspace(0, 1e-6, 201)
    wave = np.sin(2 * np.pi * time / 0.5e-6)
    assert vm.peak_to_peak(time, wave, 0, 1e-6) == pytest.approx(2.0, abs=1e-3)
    with pytest.raises(vm.MeasureError):
        vm.peak_to_peak(time, wave, 0.5e-6, 2e-6)


def test_top_run_fails_without_a_valid_edge(tmp_path):
    time = np.linspace(0, 6e-6, 601)
    zeros = np.zeros_like(time)
    write_wave(tmp_path / "top_run.txt", ["time", "v(dvdd)", "v(enable)", "v(valid)", "v(xtop.p1)", "v(vref)"],
               [time, zeros + 1.2, zeros + 1.2 * (time > 1e-7), zeros, zeros, zeros + 0.6])
    with pytest.raises(vm.MeasureError):
        vm.measure_top_run(str(tmp_path))


def test_garbled_and_missing_records_fail(tmp_path):
    with pytest.raises(vm.MeasureError):
        vm.read_wrdata(str(tmp_path / "absent.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(vref)\n0 0.6\n1e-9 nan\n")
    with pytest.raises(vm.MeasureError):
        vm.read_wrdata(str(garbled))
    short = tmp_path / "short.txt"
    short.write_text("time v(vref)\n0 0.6\n1e-9\n")
    with pytest.raises(vm.MeasureError):
        vm.read_wrdata(str(short))
    words = tmp_path / "words.txt"
    words.write_text("time v(vref)\n0 0.6\n1e-9 ok\n")
    with pytest.raises(vm.MeasureError):
        vm.read_wrdata(str(words))


def test_missing_column_fails(tmp_path):
    write_wave(tmp_path / "top_run.txt", ["time", "v(vref)"], [np.linspace(0, 1, 5), np.zeros(5)])
    with pytest.raises(vm.MeasureError):
        vm.measure_top_run(str(tmp_path))


def test_command_line_exit_codes(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vm.main(["vref_measure.py", "top_run"]) == 1
    assert vm.main(["vref_measure.py", "nobench"]) == 2


# top_modes and top_line figures from synthetic records

def frame_signals(time, starts, hold_frames, long_frames=()):
    """p1 high for the first 46 % of each frame, hold late in phase 2 of the frames listed.

    Hold covers the last quarter of the frame's phase 2, or from its middle in the long frames.
    """
    p1 = np.zeros_like(time)
    hold = np.zeros_like(time)
    for index, (start, stop) in enumerate(zip(starts[:-1], starts[1:])):
        offset = time - start
        length = stop - start
        inside = (offset >= 0) & (offset < length)
        p1[inside & (offset < 0.46 * length)] = 1.2
        if index in hold_frames:
            begin = 0.75 if index not in long_frames else 0.5
            hold[inside & (offset > begin * length) & (offset < 0.96 * length)] = 1.2
    return p1, hold


def write_fast_record(path, level, ripple=0.0, stop=4.6e-6):
    """Fast mode from enable at 0.3 us: frames from 0.45 us, a quiet one, three with long hold pulses, valid at 2.9 us."""
    time = np.linspace(0, stop, int(stop / 1e-9) + 1)
    starts = np.arange(0.45e-6, stop + 0.5e-6, 0.5e-6)
    p1, hold = frame_signals(time, starts, range(1, len(starts)), long_frames=range(1, 4))
    enable = np.where(time > 0.3e-6, 1.2, 0.0)
    valid = np.where(time > 2.9e-6, 1.2, 0.0)
    vref = np.where(time < 2.9e-6, level + 2e-3, level) + ripple * ((time > 2.9e-6) & (hold > 0.6))
    write_wave(path, ["time", "v(dvdd)", "v(enable)", "v(valid)", "v(xtop.p1)", "v(xtop.hold)", "v(vref)", "i(vdd)"],
               [time, np.full_like(time, 1.2), enable, valid, p1, hold, vref, np.full_like(time, -100e-6)])


def write_slow_leg(path, level, ripple=0.0, stop=71e-6, supply=True):
    """Slow mode from enable at 0.3 us: frames from 0.45 us, a quiet one, then three with long hold pulses.

    VREF sits 1 mV off while the long pulses hold it and at its level once the short ones do, from 50.4 us.
    """
    time = np.linspace(0, stop, int(stop / 5e-9) + 1)
    starts = np.arange(0.45e-6, stop + 10e-6, 10e-6)
    p1, hold = frame_signals(time, starts, range(1, len(starts)), long_frames=range(1, 4))
    enable = np.where(time > 0.3e-6, 1.2, 0.0)
    valid = np.where(time > 40.4e-6, 1.2, 0.0)
    vref = np.where(time < 50.4e-6, level + 1e-3, level) + ripple * ((time > 50.4e-6) & (hold > 0.6))
    names = ["time", "v(dvdd)", "v(enable)", "v(valid)", "v(fast_mode)", "v(xtop.p1)", "v(xtop.hold)", "v(vref)"]
    columns = [time, np.full_like(time, 1.2), enable, valid, np.zeros_like(time), p1, hold, vref]
    if supply:
        names.append("i(vdd)")
        columns.append(np.full_like(time, -20e-6))
    write_wave(path, names, columns)


def modes_records(folder, fast=0.600, by_temperature=(0.600, 0.600, 0.600), by_supply=(0.600, 0.600),
                  fast_ripple=0.0, slow_ripple=0.0, corner=27):
    write_fast_record(folder / "top_modes_fast.txt", fast, fast_ripple)
    for temperature, level in zip(vm.SLOW_TEMPERATURES, by_temperature):
        write_slow_leg(folder / vm.slow_temperature_record(temperature), level, slow_ripple)
    for supply, level in zip(vm.SLOW_SUPPLIES, by_supply):
        write_slow_leg(folder / vm.slow_supply_record(supply), level, slow_ripple, supply=False)
    (folder / "model_prediction.json").write_text(json.dumps({"corner_temp_c": corner}))


@pytest.mark.parametrize("shift", [1.5e-3, -1.5e-3])
def test_top_modes_known_answer_either_sign(tmp_path, shift):
    modes_records(tmp_path, by_temperature=(0.6 - shift, 0.6 + shift, 0.6 - shift))
    figures = vm.measure_top_modes(str(tmp_path))
    assert figures["mode_delta_mv"] == pytest.approx(1.5, abs=1e-3)
    assert figures["idd_fast_ua"] == pytest.approx(100, abs=0.1)
    assert figures["idd_slow_ua"] == pytest.approx(20, abs=0.1)


@pytest.mark.parametrize("corner, delta", [(0, 0.4), (85, 0.9)])
def test_top_modes_judges_the_slow_leg_at_the_corner_temperature(tmp_path, corner, delta):
    modes_records(tmp_path, by_temperature=(0.6004, 0.6002, 0.6009), corner=corner)
    assert vm.measure_top_modes(str(tmp_path))["mode_delta_mv"] == pytest.approx(delta, abs=1e-3)


def test_top_modes_fails_at_a_temperature_with_no_slow_leg(tmp_path):
    modes_records(tmp_path, corner=30)
    with pytest.raises(vm.MeasureError):
        vm.measure_top_modes(str(tmp_path))


def test_top_modes_judges_the_short_slow_hold_pulses(tmp_path):
    # a leg that ends on its long pulses, which hold VREF 1 mV off, must not give a figure
    modes_records(tmp_path)
    write_slow_leg(tmp_path / vm.slow_temperature_record(27), 0.6, stop=55e-6)
    with pytest.raises(vm.MeasureError):
        vm.measure_top_modes(str(tmp_path))


@pytest.mark.parametrize("fast, slow", [(0.3e-3, -0.1e-3), (0.1e-3, -0.3e-3)])
def test_top_modes_ripple_takes_the_worse_mode_in_either_order(tmp_path, fast, slow):
    modes_records(tmp_path, fast_ripple=fast, slow_ripple=slow)
    figures = vm.measure_top_modes(str(tmp_path))
    assert figures["ripple_fast_mv"] == pytest.approx(abs(fast) * 1e3, abs=1e-3)
    assert figures["ripple_slow_mv"] == pytest.approx(abs(slow) * 1e3, abs=1e-3)
    assert figures["ripple_mv"] == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("levels", [(0.600, 0.6012, 0.6004), (0.6004, 0.6012, 0.600)])
def test_slow_box_tc_and_line_known_answer_either_order(tmp_path, levels):
    modes_records(tmp_path, by_temperature=levels, by_supply=(0.600, 0.6006), slow_ripple=0.1e-3)
    figures = vm.measure_top_modes(str(tmp_path))
    assert figures["slow_box_tc_ppm"] == pytest.approx(1.2e-3 / (np.mean(levels) * 85) * 1e6, rel=1e-3)
    assert figures["slow_line_mv_per_v"] == pytest.approx(2.5, abs=1e-3)
    assert figures["slow_ripple_all_mv"] == pytest.approx(0.1, abs=1e-3)


@pytest.mark.parametrize("record", ["top_modes_fast.txt", "top_modes_slow_85c.txt", "top_modes_slow_vdd1.32.txt",
                                    "model_prediction.json"])
def test_top_modes_fails_on_a_missing_record(tmp_path, record):
    modes_records(tmp_path)
    (tmp_path / record).unlink()
    with pytest.raises(vm.MeasureError):
        vm.measure_top_modes(str(tmp_path))


def sequencer_with_slots(fast, slow):
    frames = {(mode, "steady"): vm.seq_timing.Frame(mode=mode, clocks=2 * slot, rises={}, falls={})
              for mode, slot in (("fast", fast), ("slow", slow))}
    starts = {mode: vm.seq_timing.Start(first_held=2, long_holds=3, first_steady=5) for mode in ("fast", "slow")}
    return vm.seq_timing.Timing(clock_s=10e-9, frames=frames, starts=starts)


def test_a_slow_frame_is_judged_by_the_sequencer_slots(tmp_path, monkeypatch):
    modes_records(tmp_path)
    monkeypatch.setattr(vm.seq_timing, "read_timing", lambda: sequencer_with_slots(25, 1200))
    with pytest.raises(vm.MeasureError, match="not a slow-mode frame"):
        vm.measure_top_modes(str(tmp_path))


def test_an_unreadable_sequencer_fails(tmp_path, monkeypatch):
    def unreadable():
        raise vm.seq_timing.TimingError("iverilog not found")

    modes_records(tmp_path)
    monkeypatch.setattr(vm.seq_timing, "read_timing", unreadable)
    with pytest.raises(vm.MeasureError, match="iverilog not found"):
        vm.measure_top_modes(str(tmp_path))


def synthetic_line(path, slope, steps=True):
    time = np.linspace(0, 11.5e-6, 11501)
    starts = np.arange(1.0e-6, 12e-6, 0.5e-6)
    p1, hold = frame_signals(time, starts, range(len(starts)))
    if steps:
        vdd = np.interp(time, [0, 5.0e-6, 5.1e-6, 8.0e-6, 8.1e-6, 11.5e-6], [1.08, 1.08, 1.2, 1.2, 1.32, 1.32])
    else:
        vdd = np.full_like(time, 1.2)
    dvdd = np.full_like(time, 1.2)
    enable = np.where(time > 0.3e-6, 1.2, 0.0)
    valid = np.where(time > 3.0e-6, 1.2, 0.0)
    vref = 0.6 + slope * (vdd - 1.2)
    write_wave(path, ["time", "v(dvdd)", "v(vdd)", "v(enable)", "v(valid)", "v(xtop.p1)", "v(xtop.hold)", "v(vref)"],
               [time, dvdd, vdd, enable, valid, p1, hold, vref])


@pytest.mark.parametrize("slope", [4e-3, -4e-3])
def test_top_line_known_answer_either_sign(tmp_path, slope):
    synthetic_line(tmp_path / "top_line.txt", slope)
    assert vm.measure_top_line(str(tmp_path))["line_mv_per_v"] == pytest.approx(4.0, abs=1e-3)


def test_top_line_fails_without_supply_steps(tmp_path):
    synthetic_line(tmp_path / "top_line.txt", 4e-3, steps=False)
    with pytest.raises(vm.MeasureError):
        vm.measure_top_line(str(tmp_path))


# top_restart figures from a synthetic record

def synthetic_restart(path, errors, valid_delays, second_valid=True):
    """Enable at 0.3 us, off 3.5 to 3.55 us and 7 to 8 us; after each return VREF starts off by the given error."""
    time = np.linspace(0, 11.8e-6, 11801)
    starts = np.arange(0.5e-6, 12.5e-6, 0.5e-6)
    p1, hold = frame_signals(time, starts, range(len(starts)))
    dvdd = np.full_like(time, 1.2)
    enable = np.where((time > 0.3e-6) & ~((time > 3.5e-6) & (time < 3.55e-6)) & ~((time > 7e-6) & (time < 8e-6)),
                      1.2, 0.0)
    valid = np.zeros_like(time)
    valid[(time > 2.9e-6) & (time < 3.5e-6)] = 1.2
    returns = [3.55e-6, 8e-6]
    ends = [7e-6, 11.8e-6 + 1e-9]
    vref = np.full_like(time, 0.6)
    for index, (back, end, error, delay) in enumerate(zip(returns, ends, errors, valid_delays)):
        if index == 0 or second_valid:
            valid[(time > back + delay) & (time < end)] = 1.2
        settling = (time > back) & (time < end)
        vref[settling] += error * np.exp(-(time[settling] - back - delay) / 0.1e-6)
    write_wave(path, ["time", "v(dvdd)", "v(enable)", "v(valid)", "v(xtop.p1)", "v(xtop.hold)", "v(vref)"],
               [time, dvdd, enable, valid, p1, hold, vref])


def synthetic_start(path, error, delay, supply=1.2, y_start=0.0, y_held=None):
    """One enable at 0.3 us, frames every 0.5 us, valid after the delay with VREF off by the error.

    y is y_start at t = 0, y_held after it until the first frame, and then vcm.
    """
    time = np.linspace(0, 5e-6, 5001)
    starts = np.arange(0.5e-6, 5.5e-6, 0.5e-6)
    p1, hold = frame_signals(time, starts, range(len(starts)))
    enable = np.where(time > 0.3e-6, 1.2, 0.0)
    valid = np.where(time > 0.3e-6 + delay, 1.2, 0.0)
    vref = 0.6 + error * np.exp(-(time - 0.3e-6 - delay) / 0.1e-6)
    vref = np.where(time > 0.3e-6 + delay, vref, 0.6 + error)
    y = np.where(time < 0.5e-6, y_start if y_held is None else y_held, 0.6)
    y[0] = y_start
    write_wave(path, ["time", "v(dvdd)", "v(vdd)", "v(enable)", "v(valid)", "v(xtop.p1)", "v(xtop.hold)", "v(vref)",
                      "v(xtop.xcore.xbody.y)"],
               [time, np.full_like(time, 1.2), np.full_like(time, supply), enable, valid, p1, hold, vref, y])


RESTART_CASES = os.path.join(os.path.dirname(__file__), "cases", "top_restart")


def run_log(folder, case="run_clean.log", drop=None):
    """A deck log from tests/cases/top_restart, without the lines that hold drop."""
    with open(os.path.join(RESTART_CASES, case)) as handle:
        lines = handle.readlines()
    (folder / "run.log").write_text("".join(line for line in lines if drop is None or drop not in line))


def restart_run(folder, supply=1.2, y_low=0.0, y_high=None, y_high_held=None):
    """A whole top_restart run with good records and a clean log, y_high defaulting to the supply."""
    synthetic_restart(folder / "top_restart.txt", (1e-3, 1e-3), (2e-6, 2e-6))
    synthetic_start(folder / "top_restart_ylow.txt", 1e-3, 2e-6, supply, y_low)
    synthetic_start(folder / "top_restart_yhigh.txt", 1e-3, 2e-6, supply, supply if y_high is None else y_high,
                    y_high_held)
    run_log(folder)


@pytest.mark.parametrize("errors, delays", [((2e-3, 0.5e-3), (2.2e-6, 2.0e-6)), ((0.5e-3, 2e-3), (2.0e-6, 2.2e-6))])
def test_top_restart_takes_the_worst_in_either_order(tmp_path, errors, delays):
    synthetic_restart(tmp_path / "top_restart.txt", errors, delays)
    synthetic_start(tmp_path / "top_restart_ylow.txt", errors[0] / 2, delays[0] - 0.1e-6)
    synthetic_start(tmp_path / "top_restart_yhigh.txt", errors[1] / 2, delays[1] - 0.1e-6, y_start=1.2)
    run_log(tmp_path)
    figures = vm.measure_top_restart(str(tmp_path))
    assert figures["restart_valid_time_us"] == pytest.approx(2.2, abs=2e-3)
    assert figures["restart_valid_error_mv"] == pytest.approx(2.0, abs=0.05)
    assert figures["ystart_valid_time_us"] == pytest.approx(2.1, abs=2e-3)
    assert figures["ystart_valid_error_mv"] == pytest.approx(1.0, abs=0.03)


def test_top_restart_fails_when_valid_stays_low(tmp_path):
    restart_run(tmp_path)
    synthetic_restart(tmp_path / "top_restart.txt", (1e-3, 1e-3), (2e-6, 2e-6), second_valid=False)
    with pytest.raises(vm.MeasureError, match="no rising crossing"):
        vm.measure_top_restart(str(tmp_path))


def test_top_restart_fails_without_the_y_starts(tmp_path):
    restart_run(tmp_path)
    (tmp_path / "top_restart_yhigh.txt").unlink()
    with pytest.raises(vm.MeasureError, match="no such file"):
        vm.measure_top_restart(str(tmp_path))


# y before the first frame and the operating points of a top_restart run

def test_top_restart_good_starts_pass_within_the_tolerance(tmp_path):
    restart_run(tmp_path, supply=1.08, y_low=0.006, y_high=1.08 - 0.006)
    assert vm.measure_top_restart(str(tmp_path))["ystart_valid_time_us"] == pytest.approx(2.0, abs=2e-3)


@pytest.mark.parametrize("y_low, y_high", [(0.0, 0.678), (0.015, 1.08), (0.0, 1.065), (1.08, 0.0)])
def test_top_restart_refuses_a_y_away_from_its_start(tmp_path, y_low, y_high):
    restart_run(tmp_path, supply=1.08, y_low=y_low, y_high=y_high)
    with pytest.raises(vm.MeasureError, match="y is"):
        vm.measure_top_restart(str(tmp_path))


def test_top_restart_refuses_a_y_that_leaves_vdd_before_enable(tmp_path):
    restart_run(tmp_path, y_high=1.2, y_high_held=0.868)
    with pytest.raises(vm.MeasureError, match="y is 0.8680 V"):
        vm.measure_top_restart(str(tmp_path))


@pytest.mark.parametrize("drop", [None, "Transient op started", "Transient op finished"])
def test_top_restart_refuses_the_transient_fallback(tmp_path, drop):
    restart_run(tmp_path)
    run_log(tmp_path, "run_fallback.log", drop)
    with pytest.raises(vm.MeasureError, match="transient fallback"):
        vm.measure_top_restart(str(tmp_path))


def test_top_restart_fails_without_its_log_or_on_an_empty_one(tmp_path):
    restart_run(tmp_path)
    (tmp_path / "run.log").write_text("")
    with pytest.raises(vm.MeasureError, match="no analysis"):
        vm.measure_top_restart(str(tmp_path))
    (tmp_path / "run.log").unlink()
    with pytest.raises(vm.MeasureError, match="no such file"):
        vm.measure_top_restart(str(tmp_path))


# top_tc figures from synthetic records, one code each from enable

def synthetic_tc_record(path, code, level):
    time = np.linspace(0, 4.6e-6, 4601)
    starts = np.arange(0.43e-6, 6e-6, 0.5e-6)
    p1, hold = frame_signals(time, starts, range(len(starts)))
    enable = np.where(time > 0.3e-6, 1.2, 0.0)
    valid = np.where(time > 2.9e-6, 1.2, 0.0)
    pins = [np.full_like(time, 1.2 * ((code >> bit) & 1)) for bit in range(4)]
    write_wave(path, ["time", "v(dvdd)", "v(enable)", "v(valid)", "v(xtop.p1)", "v(xtop.hold)", "v(vref)",
                      "v(trim_in0)", "v(trim_in1)", "v(trim_in2)", "v(trim_in3)"],
               [time, np.full_like(time, 1.2), enable, valid, p1, hold, np.full_like(time, level), *pins])


def synthetic_prediction(folder, code, vref, temperature=27, sample=False, run_vref=None, drift=0.0, blocks_drift=0.0,
                         blocks_code=None):
    """The model's prediction: the blocks' own VREF, the run-fed one, and each model's drift at the code in mV."""
    (folder / "model_prediction.json").write_text(json.dumps({
        "code": code, "blocks_code": code if blocks_code is None else blocks_code,
        "corner_temp_c": temperature, "sample": sample,
        "model_vref_v": vref if run_vref is None else run_vref, "blocks_vref_v": vref,
        "model_drift_mv": {str(code + offset): drift + offset for offset in (-1, 0, 1)},
        "blocks_drift_mv": {str(code + offset): blocks_drift + offset for offset in (-1, 0, 1)}}))


def synthetic_tc(folder, code, bow, drifts):
    """VREF bows by `bow` volts, peaking at 56 C; drifts maps lower/code/upper to their 0-to-85 C drift."""
    synthetic_prediction(folder, code, 0.6015)
    for temperature in vm.TC_TEMPERATURES:
        level = 0.600 + bow * (1 - ((temperature - 56) / 56) ** 2)
        synthetic_tc_record(folder / f"top_tc_{temperature}c_0.txt", code, level + drifts["code"] * temperature / 85)
    for temperature in (0, 85):
        for step, offset in (("lower", -1), ("upper", 1)):
            synthetic_tc_record(folder / f"top_tc_{temperature}c_{offset}.txt", code + offset,
                                0.6 + drifts[step] * temperature / 85)


@pytest.mark.parametrize("lower, upper", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_top_tc_known_answer_and_worse_neighbour_either_order(tmp_path, lower, upper):
    synthetic_tc(tmp_path, 7, 1e-3, {"lower": -lower, "code": 0.0, "upper": upper})
    figures = vm.measure_top_tc(str(tmp_path))
    temperatures = np.array(vm.TC_TEMPERATURES)
    levels = 0.600 + 1e-3 * (1 - ((temperatures - 56) / 56) ** 2)
    assert figures["box_tc_ppm"] == pytest.approx(1e-3 / (levels.mean() * 85) * 1e6, rel=1e-3)
    assert figures["vref_27_v"] == pytest.approx(levels[2], abs=1e-6)
    code_drift = 1e-3 * (1 - ((85 - 56) / 56) ** 2)
    assert figures["code_margin_mv"] == pytest.approx((1e-3 - code_drift) * 1e3, abs=1e-3)
    assert figures["model_error_mv"] == pytest.approx(abs(0.6015 - levels[2]) * 1e3, abs=1e-3)
    assert figures["blocks_code"] == 7 and figures["code_offset"] == 0


@pytest.mark.parametrize("blocks_code", [6, 8])
def test_top_tc_code_offset_from_the_blocks_code_either_side(tmp_path, blocks_code):
    synthetic_tc(tmp_path, 7, 1e-3, {"lower": -1e-3, "code": 0.0, "upper": 1e-3})
    synthetic_prediction(tmp_path, 7, 0.6015, blocks_code=blocks_code)
    figures = vm.measure_top_tc(str(tmp_path))
    assert figures["blocks_code"] == blocks_code and figures["code_offset"] == 1


@pytest.mark.parametrize("temperature, vref", [(0, 0.5990), (85, 0.6030)])
def test_top_tc_model_error_at_the_corner_temperature(tmp_path, temperature, vref):
    synthetic_tc(tmp_path, 7, 0.0, {"lower": -1e-3, "code": 0.0, "upper": 1e-3})
    synthetic_prediction(tmp_path, 7, vref, temperature)
    assert vm.measure_top_tc(str(tmp_path))["model_error_mv"] == pytest.approx(abs(vref - 0.6) * 1e3, abs=1e-3)


def test_top_tc_fails_without_the_model_or_on_another_code(tmp_path):
    synthetic_tc(tmp_path, 7, 0.0, {"lower": -1e-3, "code": 0.0, "upper": 1e-3})
    synthetic_prediction(tmp_path, 8, 0.6)
    with pytest.raises(vm.MeasureError):
        vm.measure_top_tc(str(tmp_path))
    synthetic_prediction(tmp_path, 7, 0.6, temperature=30)
    with pytest.raises(vm.MeasureError):
        vm.measure_top_tc(str(tmp_path))
    synthetic_prediction(tmp_path, 7, 0.6)
    prediction = json.loads((tmp_path / "model_prediction.json").read_text())
    del prediction["blocks_drift_mv"]["7"]
    (tmp_path / "model_prediction.json").write_text(json.dumps(prediction))
    with pytest.raises(vm.MeasureError):
        vm.measure_top_tc(str(tmp_path))
    prediction["blocks_drift_mv"]["7"] = 0.0
    prediction["sample"] = "no"
    (tmp_path / "model_prediction.json").write_text(json.dumps(prediction))
    with pytest.raises(vm.MeasureError):
        vm.measure_top_tc(str(tmp_path))
    (tmp_path / "model_prediction.json").write_text("{garbled")
    with pytest.raises(vm.MeasureError):
        vm.measure_top_tc(str(tmp_path))
    (tmp_path / "model_prediction.json").unlink()
    with pytest.raises(vm.MeasureError):
        vm.measure_top_tc(str(tmp_path))


@pytest.mark.parametrize("sample, expected", [(False, 0.6010), (True, 0.5995)])
def test_top_tc_model_error_takes_the_blocks_at_a_corner_and_the_run_on_a_sample(tmp_path, sample, expected):
    synthetic_tc(tmp_path, 7, 0.0, {"lower": -1e-3, "code": 0.0, "upper": 1e-3})
    synthetic_prediction(tmp_path, 7, 0.6010, sample=sample, run_vref=0.5995)
    assert vm.measure_top_tc(str(tmp_path))["model_error_mv"] == pytest.approx(abs(expected - 0.6) * 1e3, abs=1e-3)


@pytest.mark.parametrize("model_drift, transistor_drift", [(0.30, 0.10), (0.10, 0.30), (-0.20, 0.05)])
def test_top_tc_model_drift_error_either_sign(tmp_path, model_drift, transistor_drift):
    synthetic_tc(tmp_path, 7, 0.0, {"lower": -1e-3, "code": transistor_drift * 1e-3, "upper": 1.5e-3})
    synthetic_prediction(tmp_path, 7, 0.6, drift=model_drift, blocks_drift=2 * model_drift)
    figures = vm.measure_top_tc(str(tmp_path))
    assert figures["model_drift_error_mv"] == pytest.approx(abs(model_drift - transistor_drift), abs=1e-3)
    assert figures["blocks_drift_error_mv"] == pytest.approx(abs(2 * model_drift - transistor_drift), abs=1e-3)


@pytest.mark.parametrize("drifts, zero", [({6: -0.6, 7: 0.2, 8: 1.0}, 6.75), ({8: 1.0, 7: 0.2, 6: -0.6}, 6.75),
                                          ({4: 0.1, 5: 0.9, 6: 1.7}, 3.875)])
def test_zero_drift_code_known_answer_in_either_order(drifts, zero):
    assert vm.zero_drift_code(drifts) == pytest.approx(zero)


@pytest.mark.parametrize("code, distance", [(6.75, 0.25), (7.0, 0.5), (6.5, 0.0), (7.45, 0.05), (3.875, 0.375)])
def test_half_step_distance_known_answer(code, distance):
    assert vm.half_step_distance(code) == pytest.approx(distance)


def test_zero_drift_code_needs_two_codes_and_a_slope():
    with pytest.raises(vm.MeasureError):
        vm.zero_drift_code({7: 0.1})
    with pytest.raises(vm.MeasureError):
        vm.zero_drift_code({6: 0.2, 7: 0.2})


def test_top_tc_margin_is_negative_when_a_neighbour_drifts_less(tmp_path):
    synthetic_tc(tmp_path, 7, 0.0, {"lower": 0.5e-3, "code": 1e-3, "upper": 2e-3})
    assert vm.measure_top_tc(str(tmp_path))["code_margin_mv"] == pytest.approx(-0.5, abs=1e-3)


def test_top_tc_fails_on_a_wrong_neighbour_or_a_missing_record(tmp_path):
    synthetic_tc(tmp_path, 7, 0.0, {"lower": -1e-3, "code": 0.0, "upper": 1e-3})
    synthetic_tc_record(tmp_path / "top_tc_85c_1.txt", 9, 0.6)
    with pytest.raises(vm.MeasureError):
        vm.measure_top_tc(str(tmp_path))
    (tmp_path / "top_tc_85c_1.txt").unlink()
    with pytest.raises(vm.MeasureError):
        vm.measure_top_tc(str(tmp_path))
