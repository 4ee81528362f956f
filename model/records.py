"""Waveform records that the decks write with wrdata, and the trim search's emitter readings."""

import os

import numpy as np


class RecordError(Exception):
    pass


# wrdata files

def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != len(header):
                raise RecordError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise RecordError(f"{path}:{number}: {error}") from None
    if len(header) < 2 or len(rows) < 2:
        raise RecordError(f"{path}: no waveform")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise RecordError(f"{path}: time runs backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def column(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise RecordError(f"no column {name}; have {', '.join(sorted(waves))}") from None


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def logic_level(waves, name="v(dvdd)"):
    """Half the settled level of a supply, a fixed threshold that no ramp from 0 V can cross at t = 0."""
    return 0.5 * float(np.median(column(waves, name)))


def trim_code(waves, time_point):
    """The code on the trim pins at a time, from their levels."""
    half = logic_level(waves)
    time = column(waves, "time")
    code = 0
    for bit in range(4):
        if np.interp(time_point, time, column(waves, f"v(trim_in{bit})")) > half:
            code += 1 << bit
    return code


# the trim search

SEARCH_FRAMES = 3
SAMPLE_LEAD_S = 1e-9
VBE = "v(xtop.xcore.xbody.vbe)"


def steady_frame_starts(waves, timing, mode="fast", frames=SEARCH_FRAMES):
    """Rises of p1 of the first steady frames after enable, checked against the sequencer's timing.

    Frames count from the first rise of p1 after enable rises, so whatever a record holds before
    enable (a start of two nets from 0 V) counts for nothing. Each frame must last one frame of the
    timing, and its hold pulse must rise where the steady frame's does, within one clock.
    """
    time = column(waves, "time")
    half = logic_level(waves)
    enable = crossings(time, column(waves, "v(enable)"), half)
    if len(enable) == 0:
        raise RecordError("enable never rises")
    starts = crossings(time, column(waves, "v(xtop.p1)"), half)
    starts = starts[starts > enable[0]]
    start = timing.start(mode)
    frame = timing.frame(mode, "steady")
    length = timing.seconds(frame.clocks)
    chosen = starts[start.first_steady - 1:start.first_steady - 1 + frames]
    if len(chosen) < frames or chosen[-1] + length > time[-1]:
        raise RecordError(f"the record ends before {frames} steady frames from frame {start.first_steady}")
    hold_rises = crossings(time, column(waves, "v(xtop.hold)"), half)
    for index, first in enumerate(chosen):
        later = starts[starts > first]
        if len(later) and abs(later[0] - first - length) > timing.clock_s:
            raise RecordError(f"the frame at {first:g} s lasts {later[0] - first:g} s, not {length:g} s")
        expected = first + timing.seconds(frame.rise("hold"))
        if not np.any(np.abs(hold_rises - expected) <= timing.clock_s):
            raise RecordError(f"no steady hold pulse in the frame at {first:g} s")
    return chosen


def emitter_readings(path, timing):
    """VBE at eight units when p1e falls and at the centre unit when hold falls, over the first steady frames.

    Each is the mean of SEARCH_FRAMES frames, read SAMPLE_LEAD_S before the edge as the timing places it.
    Returns (vbe8, vbe1, code), the code being the one on the trim pins.
    """
    waves = read_wrdata(path)
    time = column(waves, "time")
    vbe = column(waves, VBE)
    frame = timing.frame("fast", "steady")
    starts = steady_frame_starts(waves, timing)
    samples = {}
    for name, edge in (("vbe8", "p1e"), ("vbe1", "hold")):
        offset = timing.seconds(frame.fall(edge)) - SAMPLE_LEAD_S
        samples[name] = float(np.mean(np.interp(starts + offset, time, vbe)))
    return samples["vbe8"], samples["vbe1"], trim_code(waves, starts[0])
