"""The trim search's emitter readings, from synthetic records of a start in fast mode."""

import numpy as np
import pytest

from model import records, seq_timing

ENABLE_S = 300e-9
FIRST_FRAME_S = 600e-9


@pytest.fixture(scope="module")
def timing():
    return seq_timing.read_timing()


def search_record(path, timing, frames=8, glitch=False, long_holds=None, code=8, stop=None):
    """Frames from FIRST_FRAME_S; VBE8 in frame k is 0.750 + k mV and VBE1 0.700 + k mV.

    Hold pulses are long in the frames of the timing's long pulses (or long_holds of them) and short after.
    """
    start = timing.start("fast")
    steady = timing.frame("fast", "steady")
    first = timing.frame("fast", "start")
    clock = timing.clock_s
    length = timing.seconds(steady.clocks)
    long_holds = start.long_holds if long_holds is None else long_holds
    stop = FIRST_FRAME_S + frames * length if stop is None else stop
    time = np.arange(0, stop, 1e-9)
    p1 = np.zeros_like(time)
    hold = np.zeros_like(time)
    vbe = np.full_like(time, 0.75)
    for number in range(1, frames + 1):
        begin = FIRST_FRAME_S + (number - 1) * length
        inside = (time >= begin) & (time < begin + length)
        offset = time - begin
        p1[inside & (offset < steady.fall("p1") * clock)] = 1.2
        phase_two = inside & (offset >= steady.rise("p2") * clock)
        vbe[inside] = 0.750 + number * 1e-3
        vbe[phase_two] = 0.700 + number * 1e-3
        if number >= start.first_held:
            kind = first if number < start.first_held + long_holds else steady
            hold[inside & (offset >= kind.rise("hold") * clock) & (offset < kind.fall("hold") * clock)] = 1.2
    if glitch:
        p1[1] = 1.2
        hold[2] = 1.2
    enable = np.where(time > ENABLE_S, 1.2, 0.0)
    pins = [np.full_like(time, 1.2 * ((code >> bit) & 1)) for bit in range(4)]
    names = ["time", "v(dvdd)", "v(enable)", "v(xtop.p1)", "v(xtop.hold)", records.VBE,
             "v(trim_in0)", "v(trim_in1)", "v(trim_in2)", "v(trim_in3)"]
    columns = [time, np.full_like(time, 1.2), enable, p1, hold, vbe, *pins]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def expected(timing):
    """Mean of the frame numbers that the reading should take."""
    first = timing.start("fast").first_steady
    return np.mean(range(first, first + records.SEARCH_FRAMES))


@pytest.mark.parametrize("glitch", [False, True])
def test_readings_take_the_first_steady_frames_whatever_precedes_enable(tmp_path, timing, glitch):
    search_record(tmp_path / "search.txt", timing, glitch=glitch)
    vbe8, vbe1, code = records.emitter_readings(tmp_path / "search.txt", timing)
    frame = expected(timing)
    assert vbe8 == pytest.approx(0.750 + frame * 1e-3, abs=1e-9)
    assert vbe1 == pytest.approx(0.700 + frame * 1e-3, abs=1e-9)
    assert code == 8


def test_readings_refuse_a_record_that_ends_too_soon(tmp_path, timing):
    frames = timing.start("fast").first_steady + records.SEARCH_FRAMES - 2
    search_record(tmp_path / "search.txt", timing, frames=frames)
    with pytest.raises(records.RecordError, match="ends before"):
        records.emitter_readings(tmp_path / "search.txt", timing)


def test_readings_refuse_a_long_hold_pulse_where_a_steady_one_belongs(tmp_path, timing):
    search_record(tmp_path / "search.txt", timing, long_holds=timing.start("fast").long_holds + 1)
    with pytest.raises(records.RecordError, match="no steady hold pulse"):
        records.emitter_readings(tmp_path / "search.txt", timing)


def test_readings_refuse_a_record_with_no_enable(tmp_path, timing):
    search_record(tmp_path / "search.txt", timing)
    text = (tmp_path / "search.txt").read_text().replace("v(enable)", "v(enabled)")
    (tmp_path / "search.txt").write_text(text)
    with pytest.raises(records.RecordError):
        records.emitter_readings(tmp_path / "search.txt", timing)


def test_readings_refuse_a_missing_or_garbled_record(tmp_path, timing):
    with pytest.raises(records.RecordError):
        records.emitter_readings(tmp_path / "absent.txt", timing)
    (tmp_path / "garbled.txt").write_text("time v(dvdd)\n0 1.2\n1e-9 x\n")
    with pytest.raises(records.RecordError):
        records.emitter_readings(tmp_path / "garbled.txt", timing)


@pytest.mark.parametrize("code", [5, 10])
def test_readings_return_the_code_on_the_pins(tmp_path, timing, code):
    search_record(tmp_path / "search.txt", timing, code=code)
    assert records.emitter_readings(tmp_path / "search.txt", timing)[2] == code
