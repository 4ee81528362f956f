#!/usr/bin/env python3
"""Figures of the whole-circuit benches, from the waveforms that each deck writes with wrdata.

Run as a bench's post script: `python3 scripts/vref_measure.py BENCH`. It reads the files that the deck
left in $SIGNOFF_DIR and prints `name = number` lines. Any missing file, column or edge is an error.
"""

import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import records, seq_timing  # noqa: E402


MeasureError = records.RecordError
read_wrdata = records.read_wrdata
column = records.column
crossings = records.crossings
logic_level = records.logic_level
trim_code = records.trim_code


def first_crossing(time, signal, level, rising=True, after=None):
    edges = crossings(time, signal, level, rising)
    if after is not None:
        edges = edges[edges >= after]
    if len(edges) == 0:
        kind = "rising" if rising else "falling"
        raise MeasureError(f"no {kind} crossing of {level:g}" + (f" after {after:g} s" if after is not None else ""))
    return edges[0]


def time_average(time, signal, start, stop):
    """Mean of a waveform over [start, stop], by the trapezoid rule on the simulator's points."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def peak_to_peak(time, signal, start, stop):
    """Peak-to-peak excursion of a waveform over [start, stop], on the simulator's points."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside {time[0]:g} to {time[-1]:g} s")
    inside = (time >= start) & (time <= stop)
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(values.max() - values.min())


def frame_window(frame_starts, start, stop, frames):
    """(first, last) bounds of the last whole frames that lie in [start, stop]; frame_starts are the rises of p1."""
    starts = np.asarray(frame_starts)
    starts = starts[(starts >= start) & (starts <= stop)]
    if len(starts) < frames + 1:
        raise MeasureError(f"{len(starts) - 1 if len(starts) else 0} whole frames between {start:g} and {stop:g} s, "
                           f"{frames} needed")
    return float(starts[-frames - 1]), float(starts[-1])


def frame_mean(time, signal, frame_starts, start, stop, frames):
    """Mean over the last whole frames that lie in [start, stop]."""
    return time_average(time, signal, *frame_window(frame_starts, start, stop, frames))


def settled_window(frame_starts, hold_falls, start, stop, frames, holds_before=1):
    """Bounds of the last whole frames before stop whose value CH took after start.

    A change at start is taken at the next frame start, and that frame has no hold pulse, so only frames
    that begin after hold pulse number holds_before of a later frame count. In fast mode each value held
    after a change still carries about a tenth of the error of the one before, so the fast-mode benches
    ask for three.
    """
    frame_starts = np.asarray(frame_starts)
    hold_falls = np.asarray(hold_falls)
    taken = frame_starts[frame_starts > start]
    if len(taken) == 0:
        raise MeasureError(f"no frame starts after {start:g} s")
    holds = hold_falls[hold_falls > taken[0]]
    if len(holds) < holds_before:
        raise MeasureError(f"{len(holds)} hold pulses after {taken[0]:g} s, {holds_before} needed")
    return frame_window(frame_starts, holds[holds_before - 1], stop, frames)


SETTLED_V = 20e-6


def settled_mean(time, signal, frame_starts, hold_falls, start, stop, frames, holds_before=1):
    """Mean over the last whole frames before stop whose value CH took after start.

    The means of the first and the last of those frames must agree within SETTLED_V, so that a window
    that is still moving fails rather than giving a figure.
    """
    window = settled_window(frame_starts, hold_falls, start, stop, frames, holds_before)
    return window_mean(time, signal, frame_starts, window)


def steady_window(frame_starts, hold_rises, hold_falls, start, stop, frames):
    """Bounds of whole frames held by the short hold pulses that follow the long ones after start.

    The first hold pulses after a start or a change are long (from the middle of phase 2) and later
    ones short (the last quarter). The window begins at the first frame start after the first pulse
    that is shorter than three quarters of the longest one after start, so it judges the steady
    hold pulse. Without a long pulse and a short one after start it fails.
    """
    rises = np.asarray(hold_rises)
    falls = np.asarray(hold_falls)
    pulses = []
    for rise in rises[(rises > start) & (rises < stop)]:
        later = falls[falls > rise]
        if len(later):
            pulses.append((rise, later[0]))
    if not pulses:
        raise MeasureError(f"no hold pulse between {start:g} and {stop:g} s")
    widths = np.array([fall - rise for rise, fall in pulses])
    short = np.nonzero(widths < 0.75 * widths.max())[0]
    if len(short) == 0 or short[0] == 0:
        raise MeasureError(f"no short hold pulse after a long one between {start:g} and {stop:g} s")
    return frame_window(frame_starts, pulses[short[0]][1], stop, frames)


def window_mean(time, signal, frame_starts, window):
    """Mean over a window of whole frames, whose first and last frame means agree within SETTLED_V."""
    first, last = window
    starts = np.asarray(frame_starts)
    inside = starts[(starts >= first) & (starts <= last)]
    early = time_average(time, signal, inside[0], inside[1])
    late = time_average(time, signal, inside[-2], inside[-1])
    if abs(late - early) > SETTLED_V:
        raise MeasureError(f"not settled: frame means {early:.6f} and {late:.6f} V between {first:g} and {last:g} s")
    return time_average(time, signal, first, last)


# figures

def spread_over_span(points, values, what):
    """The values' mean, their spread (max - min) and the span of the points they were taken at."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or len(values) != len(points):
        raise MeasureError(f"{what} needs two or more points, one value each")
    span = points.max() - points.min()
    if span <= 0:
        raise MeasureError(f"{what} needs two distinct points")
    return float(values.mean()), float(values.max() - values.min()), float(span)


def box_tc_ppm(temperatures, values):
    """Box temperature coefficient: the spread of the values over the temperature span, against their mean."""
    mean, spread, span = spread_over_span(temperatures, values, "box TC")
    return spread / (mean * span) * 1e6


def line_mv_per_v(supplies, values):
    """Worst spread of the output over the supply range, in mV per V."""
    _, spread, span = spread_over_span(supplies, values, "line sensitivity")
    return spread / span * 1e3


def code_margin_mv(drift_by_code, code):
    """How much more the neighbours of the code drift from 0 to 85 C than the code itself, in mV.

    Negative when a neighbour drifts less, that is when the code is not the best of the three.
    """
    for each in (code - 1, code, code + 1):
        if each not in drift_by_code:
            raise MeasureError(f"no drift for code {each}")
    neighbour = min(drift_by_code[code - 1], drift_by_code[code + 1])
    return float((neighbour - drift_by_code[code]) * 1e3)


# benches

def open_record(folder, filename):
    """A deck's record, its time axis, the logic threshold and the first rises of enable and of valid."""
    waves = read_wrdata(os.path.join(folder, filename))
    time = column(waves, "time")
    half = logic_level(waves, "v(dvdd)")
    enable_time = first_crossing(time, column(waves, "v(enable)"), half)
    valid_time = first_crossing(time, column(waves, "v(valid)"), half, after=enable_time)
    return waves, time, half, enable_time, valid_time


def sample_shifts(waves, time, half, stop):
    """Change of y and of x from the last p1e fall before stop to the hold fall after it, in mV.

    Both are signed. x and y should move together, because the OTA's offset and vcm cancel only if
    y is the same at both samples.
    """
    p1e_falls = crossings(time, column(waves, "v(xtop.p1e)"), half, rising=False)
    hold_falls = crossings(time, column(waves, "v(xtop.hold)"), half, rising=False)
    pairs = [(fall, hold_falls[hold_falls > fall][0]) for fall in p1e_falls
             if np.any(hold_falls > fall) and hold_falls[hold_falls > fall][0] <= stop]
    if not pairs:
        raise MeasureError("no p1e fall followed by a hold fall")
    first, second = pairs[-1]
    shifts = {}
    for name in ("y", "x"):
        node = column(waves, f"v(xtop.xcore.xbody.{name})")
        shifts[f"{name}_shift_mv"] = (float(np.interp(second, time, node)) - float(np.interp(first, time, node))) * 1e3
    return shifts


def measure_top_run(folder):
    waves, time, half, enable_time, valid_time = open_record(folder, "top_run.txt")
    vref = column(waves, "v(vref)")
    starts = crossings(time, column(waves, "v(xtop.p1)"), half)
    window = frame_window(starts, valid_time, time[-1], frames=2)
    final = time_average(time, vref, *window)
    at_valid = float(np.interp(valid_time, time, vref))
    bias_ok = column(waves, "v(xtop.bias_ok)")
    predicted = blocks_prediction(folder, trim_code(waves, valid_time))
    return {
        "vref_mean_v": final,
        "model_error_mv": abs(predicted - final) * 1e3,
        "bias_ok_falls": len(crossings(time[time >= valid_time], bias_ok[time >= valid_time], half, rising=False)),
        "valid_time_us": (valid_time - enable_time) * 1e6,
        "valid_error_mv": abs(at_valid - final) * 1e3,
        "ripple_mv": peak_to_peak(time, vref, *window) * 1e3,
        **sample_shifts(waves, time, half, window[1]),
    }


def edges(waves):
    """Rises of p1 (the frame starts) and falls of hold."""
    return hold_edges(waves)[::2]


def hold_edges(waves):
    """Rises of p1, rises of hold and falls of hold."""
    half = logic_level(waves, "v(dvdd)")
    time = column(waves, "time")
    hold = column(waves, "v(xtop.hold)")
    return (crossings(time, column(waves, "v(xtop.p1)"), half), crossings(time, hold, half),
            crossings(time, hold, half, rising=False))


TC_TEMPERATURES = (0, 14, 27, 42, 56, 70, 85)


def zero_drift_code(drift_by_code):
    """The fractional code at which a straight line through the signed drifts crosses zero."""
    codes = sorted(drift_by_code)
    if len(codes) < 2:
        raise MeasureError("the zero-drift code needs the drift at two codes or more")
    values = [drift_by_code[code] for code in codes]
    slope, intercept = np.polyfit(codes, values, 1)
    if not abs(slope) > 1e-6 * max(abs(value) for value in values):
        raise MeasureError("the drift does not change with the code")
    return float(-intercept / slope)


def half_step_distance(code):
    """How far a fractional code lies from the half step between two codes, in steps (0 to 0.5)."""
    return float(abs(code - np.floor(code) - 0.5))


def tc_record(folder, temperature, offset):
    """The code of one top_tc record and its mean over the two last whole frames after the first hold after valid."""
    waves, time, _, _, valid_time = open_record(folder, f"top_tc_{temperature}c_{offset}.txt")
    starts, holds = edges(waves)
    vref = column(waves, "v(vref)")
    return trim_code(waves, valid_time), settled_mean(time, vref, starts, holds, valid_time, time[-1], frames=2)


def measure_top_tc(folder):
    """Box TC of the code over seven temperatures, and the drift of the code and its neighbours from 0 to 85 C.

    Each record runs one code from enable. Its mean is taken over the two last whole frames after the
    first hold pulse that follows valid, which are held by short pulses alone.
    """
    means = {}
    codes = {}
    names = [(temperature, 0) for temperature in TC_TEMPERATURES]
    names += [(temperature, offset) for temperature in (0, 85) for offset in (-1, 1)]
    for temperature, offset in names:
        codes[(temperature, offset)], means[(temperature, offset)] = tc_record(folder, temperature, offset)
    code = codes[(27, 0)]
    for (temperature, offset), each in codes.items():
        if each != code + offset:
            raise MeasureError(f"the record at {temperature} C with offset {offset} runs code {each}, "
                               f"not {code + offset}")
    drift = {code + offset: means[(85, offset)] - means[(0, offset)] for offset in (-1, 0, 1)}
    prediction = model_prediction(folder, code)
    zero = zero_drift_code(drift)
    figures = {
        "vref_27_v": means[(27, 0)],
        "box_tc_ppm": box_tc_ppm(TC_TEMPERATURES, [means[(t, 0)] for t in TC_TEMPERATURES]),
        "code_margin_mv": code_margin_mv({each: abs(value) for each, value in drift.items()}, code),
        "model_error_mv": model_error_mv(prediction, {t: means[(t, 0)] for t in TC_TEMPERATURES}),
        "model_drift_error_mv": abs(prediction["model_drift_mv"][code] - drift[code] * 1e3),
        "blocks_drift_error_mv": abs(prediction["blocks_drift_mv"][code] - drift[code] * 1e3),
        "blocks_code": prediction["blocks_code"],
        "code_offset": abs(code - prediction["blocks_code"]),
        "zero_drift_code": zero,
        "half_step_distance": half_step_distance(zero),
    }
    return figures


def model_prediction(folder, code):
    """What model/deck_code.py wrote for this run, checked against the code that the records run."""
    path = os.path.join(folder, "model_prediction.json")
    try:
        with open(path) as handle:
            raw = json.load(handle)
        prediction = {
            "code": int(raw["code"]),
            "corner_temp_c": float(raw["corner_temp_c"]),
            "sample": raw["sample"],
            "model_vref_v": float(raw["model_vref_v"]),
            "blocks_vref_v": float(raw["blocks_vref_v"]),
            "blocks_code": int(raw["blocks_code"]),
        }
        for name in ("model_drift_mv", "blocks_drift_mv"):
            prediction[name] = {int(each): float(value) for each, value in raw[name].items()}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise MeasureError(f"no usable model prediction in {path}: {error}") from error
    if not isinstance(prediction["sample"], bool):
        raise MeasureError(f"{path}: sample is not true or false")
    if prediction["code"] != code:
        raise MeasureError(f"the model chose code {prediction['code']}, but the records run code {code}")
    for name in ("model_drift_mv", "blocks_drift_mv"):
        if code not in prediction[name]:
            raise MeasureError(f"{path}: no {name} at code {code}")
    return prediction


def blocks_prediction(folder, code):
    """The blocks' model's VREF at the corner's temperature, for a deck that ran the blocks' code."""
    path = os.path.join(folder, "model_prediction.json")
    try:
        with open(path) as handle:
            raw = json.load(handle)
        chosen, predicted = int(raw["blocks_code"]), float(raw["blocks_vref_v"])
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise MeasureError(f"no usable model prediction in {path}: {error}") from error
    if chosen != code:
        raise MeasureError(f"the blocks' model chose code {chosen}, but the record runs code {code}")
    return predicted


def model_error_mv(prediction, means):
    """The model's mean VREF at the corner's temperature against the transistors', in mV.

    At a corner the model is built from its block benches alone. On a mismatch sample the block
    benches cannot share the sample's draw, so the model is the one fed with the run's own VBE and
    MIM units.
    """
    temperature = prediction["corner_temp_c"]
    if temperature not in means:
        raise MeasureError(f"the corner's temperature {temperature:g} C is not among the records'")
    predicted = prediction["model_vref_v"] if prediction["sample"] else prediction["blocks_vref_v"]
    return abs(predicted - means[temperature]) * 1e3


def sequencer_slots():
    """The sequencer's slot lengths in clocks by mode, and its clock period."""
    try:
        timing = seq_timing.read_timing()
    except seq_timing.TimingError as error:
        raise MeasureError(f"sequencer timing: {error}") from error
    return {mode: timing.slot(mode) for mode in seq_timing.MODES}, timing.clock_s


def slow_leg(folder, filename, slow_frame):
    """Mean VREF, ripple and supply current over two steady frames of a record in slow mode from enable.

    The supply current is None where the record carries none.
    """
    waves, time, _, enable_time, _ = open_record(folder, filename)
    starts, hold_rises, hold_falls = hold_edges(waves)
    window = steady_window(starts, hold_rises, hold_falls, enable_time, time[-1], frames=2)
    if window[1] - window[0] < slow_frame:
        raise MeasureError(f"{filename}: a {(window[1] - window[0]) / 2:g} s frame is not a slow-mode frame")
    vref = column(waves, "v(vref)")
    supply = time_average(time, -waves["i(vdd)"], *window) if "i(vdd)" in waves else None
    return window_mean(time, vref, starts, window), peak_to_peak(time, vref, *window), supply


SLOW_TEMPERATURES = (0, 27, 85)
SLOW_SUPPLIES = (1.08, 1.32)


def slow_temperature_record(temperature):
    return f"top_modes_slow_{temperature}c.txt"


def slow_supply_record(supply):
    return f"top_modes_slow_vdd{supply:.2f}.txt"


def corner_temperature(folder):
    """The corner's temperature, as the run's model entry recorded it."""
    path = os.path.join(folder, "model_prediction.json")
    try:
        with open(path) as handle:
            return float(json.load(handle)["corner_temp_c"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"no corner temperature in {path}: {error}") from error


def measure_top_modes(folder):
    """Fast mode after valid against slow mode on its short hold pulses, and slow mode's box TC and line.

    Each mode runs from enable. Fast mode is judged on the two frames after valid, slow mode on the
    two after its first short hold pulse, at the corner's temperature and supply for the mode delta.
    """
    slots, clock = sequencer_slots()
    slow_frame = 2 * slots["slow"] * clock

    waves, time, _, _, valid_time = open_record(folder, "top_modes_fast.txt")
    vref = column(waves, "v(vref)")
    starts, _ = edges(waves)
    fast = frame_window(starts, valid_time, time[-1], frames=2)
    if fast[1] - fast[0] >= slow_frame:
        raise MeasureError(f"a {(fast[1] - fast[0]) / 2:g} s frame of the fast record is not a fast-mode frame")

    temperature = corner_temperature(folder)
    if temperature not in SLOW_TEMPERATURES:
        raise MeasureError(f"the corner's temperature {temperature:g} C has no slow leg")
    legs = {t: slow_leg(folder, slow_temperature_record(t), slow_frame) for t in SLOW_TEMPERATURES}
    by_supply = [slow_leg(folder, slow_supply_record(v), slow_frame) for v in SLOW_SUPPLIES]
    slow_mean, slow_ripple, slow_supply = legs[temperature]
    if slow_supply is None:
        raise MeasureError(f"{slow_temperature_record(temperature)} has no supply current")

    figures = {
        "mode_delta_mv": abs(time_average(time, vref, *fast) - slow_mean) * 1e3,
        "idd_fast_ua": time_average(time, -column(waves, "i(vdd)"), *fast) * 1e6,
        "idd_slow_ua": slow_supply * 1e6,
        "ripple_fast_mv": peak_to_peak(time, vref, *fast) * 1e3,
        "ripple_slow_mv": slow_ripple * 1e3,
        "slow_box_tc_ppm": box_tc_ppm(SLOW_TEMPERATURES, [legs[t][0] for t in SLOW_TEMPERATURES]),
        "slow_line_mv_per_v": line_mv_per_v(SLOW_SUPPLIES, [mean for mean, _, _ in by_supply]),
        "slow_ripple_all_mv": max(ripple for _, ripple, _ in list(legs.values()) + by_supply) * 1e3,
    }
    figures["ripple_mv"] = max(figures["ripple_fast_mv"], figures["ripple_slow_mv"])
    return figures


def measure_top_line(folder):
    waves, time, _, _, valid_time = open_record(folder, "top_line.txt")
    vdd = column(waves, "v(vdd)")
    vref = column(waves, "v(vref)")
    starts, holds = edges(waves)

    # the supply steps, from its level at valid, at the end, and halfway between them
    low = float(np.interp(valid_time, time, vdd))
    high = float(vdd[-1])
    steps = [first_crossing(time, vdd, low + (high - low) * share, after=valid_time) for share in (0.25, 0.75)]
    bounds = [valid_time, *steps, time[-1]]
    supplies, values = [], []
    for index, (start, stop) in enumerate(zip(bounds[:-1], bounds[1:])):
        if index == 0:
            window = frame_window(starts, start, stop, frames=2)
            values.append(time_average(time, vref, *window))
        else:
            window = settled_window(starts, holds, start, stop, frames=2, holds_before=3)
            values.append(settled_mean(time, vref, starts, holds, start, stop, frames=2, holds_before=3))
        supplies.append(time_average(time, vdd, *window))
    return {"line_mv_per_v": line_mv_per_v(supplies, values)}


def start_figures(time, valid, vref, starts, half, rise, stop):
    """Time from a rise of enable to valid, in us, and VREF's distance from its final value then, in mV."""
    valid_time = first_crossing(time, valid, half, after=rise)
    if valid_time >= stop:
        raise MeasureError(f"valid did not rise between the enable edges at {rise:g} and {stop:g} s")
    final = frame_mean(time, vref, starts, valid_time, stop, frames=2)
    return (valid_time - rise) * 1e6, abs(float(np.interp(valid_time, time, vref)) - final) * 1e3


def enable_starts(folder, filename, first=0):
    """(time to valid, error at valid) after each rise of enable in a record, from rise number first on."""
    waves = read_wrdata(os.path.join(folder, filename))
    time = column(waves, "time")
    half = logic_level(waves, "v(dvdd)")
    enable = column(waves, "v(enable)")
    rises = crossings(time, enable, half)
    falls = crossings(time, enable, half, rising=False)
    if len(rises) <= first:
        raise MeasureError(f"{filename}: enable rose {len(rises)} times, {first + 1} or more needed")
    starts = crossings(time, column(waves, "v(xtop.p1)"), half)
    found = []
    for rise in rises[first:]:
        later = falls[falls > rise]
        stop = later[0] if len(later) else time[-1]
        found.append(start_figures(time, column(waves, "v(valid)"), column(waves, "v(vref)"),
                                   starts, half, rise, stop))
    return found


# y before the first frame, and the operating points

Y_START_TOLERANCE_V = 0.010

# what ngspice prints when an operating point converges only through its transient fallback
FALLBACK_MESSAGES = ("Transient op started", "Transient op finished")


def check_y_start(folder, filename, high):
    """y must stay at 0 V, or at the settled analog supply when high, from t = 0 until enable rises.

    The window ends at enable, because the first edges of the sequencer kick y by up to 20 mV before p1y.
    """
    waves = read_wrdata(os.path.join(folder, filename))
    time = column(waves, "time")
    rise = first_crossing(time, column(waves, "v(enable)"), logic_level(waves, "v(dvdd)"))
    target = float(np.median(column(waves, "v(vdd)"))) if high else 0.0
    before = time <= rise
    y = column(waves, "v(xtop.xcore.xbody.y)")[before]
    worst = int(np.argmax(np.abs(y - target)))
    if abs(y[worst] - target) > Y_START_TOLERANCE_V:
        raise MeasureError(f"{filename}: y is {y[worst]:.4f} V at {time[before][worst]:g} s, "
                           f"not {target:.4f} V as it must be until enable rises at {rise:g} s")


def refuse_fallback(folder):
    """The deck's ngspice log must hold its analyses and no operating point from the transient fallback."""
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        text = handle.read()
    if "Doing analysis" not in text:
        raise MeasureError(f"{path}: no analysis")
    for message in FALLBACK_MESSAGES:
        if message in text:
            raise MeasureError(f"{path}: \"{message}\", so an operating point came from ngspice's transient fallback")


def measure_top_restart(folder):
    """Valid time and VREF error at valid after each return of enable, and from y held at 0 V and at vdd.

    The first start of the main record is not judged, because enable falls again one frame after valid.
    Each figure is the worst of its cases. A run whose log shows the transient fallback, or whose y leaves
    0 V or vdd before enable rises, is refused.
    """
    refuse_fallback(folder)
    check_y_start(folder, "top_restart_ylow.txt", high=False)
    check_y_start(folder, "top_restart_yhigh.txt", high=True)
    restarts = enable_starts(folder, "top_restart.txt", first=1)
    ystarts = enable_starts(folder, "top_restart_ylow.txt") + enable_starts(folder, "top_restart_yhigh.txt")
    return {
        "restart_valid_time_us": max(each[0] for each in restarts),
        "restart_valid_error_mv": max(each[1] for each in restarts),
        "ystart_valid_time_us": max(each[0] for each in ystarts),
        "ystart_valid_error_mv": max(each[1] for each in ystarts),
    }


def main(argv):
    benches = {
        "top_run": measure_top_run,
        "top_tc": measure_top_tc,
        "top_modes": measure_top_modes,
        "top_line": measure_top_line,
        "top_restart": measure_top_restart,
    }
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: vref_measure.py {{{'|'.join(benches)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = benches[argv[1]](folder)
    except MeasureError as error:
        print(f"vref_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
