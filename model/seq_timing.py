"""The sequencer's timing as rtl/vref_seq.sv gives it, from a short Icarus run."""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "vref_seq.sv"
STIMULUS = ROOT / "tb" / "vref_seq_timing.sv"
SEQUENCER = ROOT / "benches" / "include" / "sequencer.spice"

OUTPUTS = ("p1", "p1e", "p1y", "p2", "hold", "i8", "i1")
MODES = ("fast", "slow")

# the output that marks a frame start, and the one that tells the frame's mode
FRAME_START = "p1"
MODE_FLAG = "fast"


class TimingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Frame:
    """One frame, with each output's edges as clock positions from the first clock of phase 1."""

    mode: str
    clocks: int
    rises: dict
    falls: dict

    @property
    def slot(self):
        return self.clocks // 2

    def edges(self):
        return {name: (self.rises[name], self.falls[name]) for name in self.rises}

    def rise(self, name):
        return self._single(self.rises, name, "rise")

    def fall(self, name):
        return self._single(self.falls, name, "fall")

    def _single(self, edges, name, what):
        if name not in edges:
            raise TimingError(f"the sequencer has no output {name}")
        if len(edges[name]) != 1:
            raise TimingError(f"{name} has {len(edges[name])} {what}s in a {self.mode}-mode frame, not one")
        return edges[name][0]


@dataclass(frozen=True)
class Start:
    """How the frames after a start or a change of mode begin, each frame counted from 1."""

    first_held: int
    long_holds: int
    first_steady: int


@dataclass(frozen=True)
class Timing:
    clock_s: float
    frames: dict
    starts: dict

    def start(self, mode):
        if mode not in self.starts:
            raise TimingError(f"no {mode}-mode start")
        return self.starts[mode]

    def frame(self, mode, kind):
        if (mode, kind) not in self.frames:
            raise TimingError(f"no {kind} frame in {mode} mode")
        return self.frames[mode, kind]

    def slot(self, mode):
        return self.frame(mode, "steady").slot

    def seconds(self, clocks):
        return clocks * self.clock_s


# frame kinds, each picked from the frames that follow a start or a change of mode

def first_held(run):
    """The first frame with a hold pulse, whose pulse is a long one."""
    for frame in run:
        if frame.rises["hold"]:
            return frame
    raise TimingError(f"no {run[0].mode}-mode frame has a hold pulse")


def settled(run):
    """The last frame, which must repeat the one before it."""
    if len(run) < 2 or run[-1] != run[-2]:
        raise TimingError(f"the {run[0].mode}-mode frames do not settle within the stimulus")
    return run[-1]


FRAME_KINDS = {"start": first_held, "steady": settled}


def start_of(run):
    """The number of the first frame with a hold pulse, of the long pulses from it, and of the first steady frame.

    Every frame from the first held one to the first steady one must repeat the first held one, and
    every frame after the first steady one must repeat it.
    """
    held, steady = first_held(run), settled(run)
    first = run.index(held)
    last = run.index(steady)
    if any(frame != held for frame in run[first:last]) or any(frame != steady for frame in run[last:]):
        raise TimingError(f"the {run[0].mode}-mode frames do not run long hold pulses and then steady ones")
    return Start(first_held=first + 1, long_holds=last - first, first_steady=last + 1)


# clock

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0}


def spice_number(text):
    found = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)(t|g|meg|k|)(?:hz)?", text.strip().lower())
    if not found:
        raise TimingError(f"'{text}' is not a frequency")
    return float(found[1]) * SPICE_SCALE[found[2]]


def clock_frequency(text):
    """The d_osc clock's frequency in Hz, from the sequencer's netlist."""
    joined = re.sub(r"\n\+", " ", text)
    models = [line for line in joined.splitlines() if re.match(r"\s*\.model\s+\S+\s+d_osc\b", line, re.I)]
    if len(models) != 1:
        raise TimingError(f"{len(models)} d_osc models in the sequencer's netlist, not one")
    found = re.search(r"freq_array\s*=\s*\[([^\]]*)\]", models[0], re.I)
    if not found or not found[1].split():
        raise TimingError("the sequencer's clock frequency is not found")
    values = [spice_number(value) for value in found[1].split()]
    if len(set(values)) != 1 or values[0] <= 0:
        raise TimingError(f"the sequencer's clock is not one fixed frequency: {found[1].strip()}")
    return values[0]


# simulation

def run(command, folder, what):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise TimingError(f"{what} failed with exit code {result.returncode}: {(result.stdout + result.stderr).strip()}")


def simulate(rtl, stimulus):
    """The dump of the stimulus' run, as text."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise TimingError(f"{tool} not found")
    for path in (rtl, stimulus):
        if not Path(path).is_file():
            raise TimingError(f"{path} not found")
    with tempfile.TemporaryDirectory(prefix="seq_timing_") as folder:
        run(["iverilog", "-g2012", "-o", "timing.vvp", str(Path(rtl).resolve()), str(Path(stimulus).resolve())],
            folder, "iverilog")
        run(["vvp", "-n", "timing.vvp"], folder, "vvp")
        dump = Path(folder) / "vref_seq_timing.vcd"
        if not dump.is_file():
            raise TimingError("the stimulus wrote no VCD")
        return dump.read_text()


def samples(vcd, names):
    """Each signal's value during every clock, read at the falling edges of clk."""
    header, marker, body = vcd.partition("$enddefinitions")
    if not marker:
        raise TimingError("the VCD has no definitions")
    codes = {}
    for found in re.finditer(r"\$var\s+\S+\s+(\d+)\s+(\S+)\s+(\S+)[^$]*\$end", header):
        width, code, name = found.groups()
        if name in names:
            if width != "1":
                raise TimingError(f"{name} is {width} bits wide, not one")
            codes[code] = name
    missing = [name for name in names if name not in codes.values()]
    if missing:
        raise TimingError(f"the sequencer has no output {', '.join(missing)}")

    values = {name: "x" for name in names}
    clocks = {name: [] for name in names}
    clock_before = None

    def close_step():
        if clock_before == "1" and values["clk"] == "0":
            for name in names:
                clocks[name].append(values[name])

    for line in body.splitlines():
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line.startswith("#"):
            close_step()
            clock_before = values["clk"]
        elif line[0] in "01xzXZ":
            if line[1:] in codes:
                values[codes[line[1:]]] = line[0].lower()
        elif line[0] in "bBrR" and len(line.split()) == 2:
            continue
        else:
            raise TimingError(f"unreadable VCD line: {line!r}")
    close_step()
    return clocks


def edges(values, start, stop):
    rises, falls = [], []
    for index in range(start - 1, stop):
        if values[index] not in "01":
            raise TimingError(f"an output is '{values[index]}' at clock {index}")
    for index in range(start, stop):
        if values[index] != values[index - 1]:
            (rises if values[index] == "1" else falls).append(index - start)
    return tuple(rises), tuple(falls)


def frames_of(clocks):
    """Every whole frame, from one rise of p1 to the next."""
    start = clocks[FRAME_START]
    starts = [index for index in range(1, len(start)) if start[index] == "1" and start[index - 1] == "0"]
    frames = []
    for first, last in zip(starts, starts[1:]):
        flag = set(clocks[MODE_FLAG][first:last])
        if flag not in ({"0"}, {"1"}):
            raise TimingError(f"{MODE_FLAG} is not steady in the frame at clock {first}")
        rises, falls = {}, {}
        for name in OUTPUTS:
            rises[name], falls[name] = edges(clocks[name], first, last)
        mode = "fast" if flag == {"1"} else "slow"
        frames.append(Frame(mode=mode, clocks=last - first, rises=rises, falls=falls))
    return frames


def runs_of(frames):
    """The frames of each mode since the start or the change that began them."""
    runs = []
    for frame in frames:
        if runs and runs[-1][-1].mode == frame.mode:
            runs[-1].append(frame)
        else:
            runs.append([frame])
    by_mode = {}
    for run in runs:
        if run[0].mode in by_mode:
            raise TimingError(f"the stimulus enters {run[0].mode} mode twice")
        by_mode[run[0].mode] = run
    for mode in MODES:
        if mode not in by_mode:
            raise TimingError(f"no {mode}-mode frames in the stimulus' run")
        lengths = {frame.clocks for frame in by_mode[mode]}
        if len(lengths) != 1 or lengths.pop() % 2:
            raise TimingError(f"the {mode}-mode frames are not two equal slots")
    return by_mode


def read_timing(rtl=RTL, sequencer=SEQUENCER, stimulus=STIMULUS):
    """Slot lengths and edge positions of the sequencer's outputs, for every mode and frame kind."""
    clock_s = 1 / clock_frequency(Path(sequencer).read_text())
    clocks = samples(simulate(rtl, stimulus), ("clk", MODE_FLAG) + OUTPUTS)
    runs = runs_of(frames_of(clocks))
    frames = {(mode, kind): pick(runs[mode]) for mode in MODES for kind, pick in FRAME_KINDS.items()}
    return Timing(clock_s=clock_s, frames=frames, starts={mode: start_of(runs[mode]) for mode in MODES})


# parameters for the decks

def spice_parameters(timing, rtl=RTL):
    """A .param include with the clock, the slots and every edge in seconds from phase 1's first clock."""
    source = Path(rtl).resolve()
    try:
        source = source.relative_to(ROOT)
    except ValueError:
        pass
    lines = [f"* generated by model/seq_timing.py from {source}; do not edit",
             f".param seq_clock = {timing.clock_s:.12g}"]
    for mode in MODES:
        lines.append(f".param seq_{mode}_slot = {timing.seconds(timing.slot(mode)):.12g}")
        lines.append(f".param seq_{mode}_frame = {timing.seconds(2 * timing.slot(mode)):.12g}")
        start = timing.start(mode)
        lines.append(f".param seq_{mode}_first_held = {start.first_held}")
        lines.append(f".param seq_{mode}_long_holds = {start.long_holds}")
        lines.append(f".param seq_{mode}_first_steady = {start.first_steady}")
    for (mode, kind), frame in timing.frames.items():
        for name, (rises, falls) in frame.edges().items():
            for what, positions in (("rise", rises), ("fall", falls)):
                for number, position in enumerate(positions, 1):
                    suffix = "" if len(positions) == 1 else str(number)
                    lines.append(f".param seq_{mode}_{kind}_{name}_{what}{suffix} = {timing.seconds(position):.12g}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path, help="the .param include to write")
    parser.add_argument("--rtl", type=Path, default=RTL)
    args = parser.parse_args(argv)
    try:
        text = spice_parameters(read_timing(args.rtl), args.rtl)
    except (TimingError, OSError) as error:
        print(f"seq_timing: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
