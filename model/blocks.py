"""Block simulations that give the model its parameters at one corner.

Each deck is the corner's own header and cell netlist plus a short body of ours, run in
ngspice in the caller's folder. The figures come back as "model NAME TEMP VALUE" lines.
"""

import json
import math
import os
import re
import subprocess
from pathlib import Path

from model import array_capacitors, seq_timing
from model.vref_model import load_parameters

ROOT = Path(__file__).resolve().parent.parent

TEMPERATURES = [0, 14, 27, 42, 56, 70, 85]
SC_TEMPERATURES = [0, 42, 85]
SC_CODE = 8
EMITTER_CODES = [0, 15]
EMITTER_TEMPERATURES = [0, 85]
SC_FRAMES = 2
EMITTER_FRAMES = 2
PLATES = ["vbe", "ca", "cf", "tp0", "tp1", "tp2", "tp3", "y"]
TIMEOUT_S = 600

OPTIONS = ".option reltol=1e-4 method=gear"


class BlockError(RuntimeError):
    pass


def core_line(name, source="vref_core.spice"):
    """One device line of a netlist under spice/, CH or a wire estimate, as the decks instantiate it."""
    text = (ROOT / "spice" / source).read_text()
    match = re.search(rf"^{name}\s+.*$", text, re.MULTILINE)
    if not match:
        raise BlockError(f"{source} has no line {name}")
    return match.group(0)


FIXTURES = f"""
.include {ROOT}/spice/vref_core.spice
.include {ROOT}/benches/include/emitter_stage.spice
.include {ROOT}/benches/include/trim_bits.spice
"""

TRIM_SOURCES = "\n".join(f"VT{bit} t{bit} 0 {{vdd*bit(code,{bit})}}" for bit in range(4))


def emitter_deck():
    """VBE at eight units and at the centre unit, vcm, and the OTA's DC gain, at each temperature.

    The emitter stage is the benches' fixture with the phases idle. The OTA sits in its phase-2
    state with out held 0.2 V above x by a choke, the point at which ota_loop takes a0_db, with x
    grounded for AC and the signal on its + input.
    """
    temps = " ".join(str(t) for t in TEMPERATURES)
    return f"""{FIXTURES}
.param i8_on=1 i1_on=0 code={SC_CODE}
VDD vdd 0 {{vdd}}
VI8 i8 0 {{vdd*i8_on}}
VI1 i1 0 {{vdd*i1_on}}
{TRIM_SOURCES}
XSTAGE vdd 0 vdd vdd t0 t1 t2 t3 0 0 0 0 0 i8 i1 bias_ok vbe ib vcm xs emitter_stage
EXS xs 0 vcm 0 1

XOTA vdd 0 y x out ib vdd 0 vdd 0 vdd ota
VY y vcm dc 0 ac 1
LDC out xl 1e9
VOFS xl x 0.2
CAC x 0 1

.control
set num_threads=1
foreach temperature {temps}
  alterparam i8_on=1
  alterparam i1_on=0
  reset
  option temp=$temperature
  op
  let vbe8 = v(vbe)
  let vcm = v(vcm)
  echo "model vbe8 $temperature $&vbe8"
  echo "model vcm $temperature $&vcm"
  ac lin 1 1 1
  let gain = db(v(out))
  let a0 = mean(gain)
  echo "model a0_db $temperature $&a0"
  alterparam i8_on=0
  alterparam i1_on=1
  reset
  option temp=$temperature
  op
  let vbe1 = v(vbe)
  echo "model vbe1 $temperature $&vbe1"
end
.endc
"""


def capacitor_deck(units=()):
    """Capacitance from x to each plate net of the array, and the total on vref, at 1 MHz.

    x is held at AC ground by a zero-volt source, and each plate net is driven in turn. Each MIM
    unit of the array is printed too, as this deck drew it, so that a whole-circuit run can put
    its own draw in its place.
    """
    sources = "\n".join(f"V{p.upper()} {p}_n 0 dc 0 ac 0" for p in PLATES)
    plates = " ".join(f"{p}_n" for p in ["vbe", "ca", "cf", "tp0", "tp1", "tp2", "tp3"])
    loop = "\n".join(
        f"alter v{p} acmag=1\nac lin 1 1meg 1meg\nlet c = abs(imag(i(vx)))/(2*pi*1e6)\n"
        f"echo \"model c_{p} 0 $&c\"\nalter v{p} acmag=0" for p in PLATES)
    unit_lines = "\n".join(f"let c = @c.xcap.{path}.c1[capacitance]\necho \"model unit_{path} 0 $&c\""
                           for path, _, _ in units)
    wire = core_line("XWX").replace(" x vss", " xw 0")
    ch = core_line("XCH").replace(" vref vss", " vref 0")
    return f"""
.include {ROOT}/benches/include/vref_load.spice
VDD vld 0 {{vdd}}
VX x 0 dc 0 ac 0
{sources}
XCAP x y_n {plates} 0 cap_array
VXW xw 0 dc 0 ac 1
{wire}
VREF vref 0 dc 0.6 ac 0
{ch}
XLOAD vld 0 vref vref_load

.control
set num_threads=1
{loop}
alter vx acmag=1
ac lin 1 1meg 1meg
let c = abs(imag(i(vx)))/(2*pi*1e6)
echo "model c_total 0 $&c"
alter vx acmag=0
alter vref acmag=1
ac lin 1 1meg 1meg
let c = abs(imag(i(vref)))/(2*pi*1e6)
echo "model c_vref 0 $&c"
let c = abs(imag(i(vxw)))/(2*pi*1e6)
echo "model c_wire_x 0 $&c"
{unit_lines}
.endc
"""


# sequencer outputs that the core and the fixture take, as ideal sources in the clocked decks
PHASES = ("p1", "p1e", "p1y", "p2", "hold", "i8", "i1")

# the core deck's sampling instants in its last frame: (measure, node, output, offset in ns from its fall)
SC_MEASURES = [
    ("y_p1y", "xcore.xbody.y", "p1y", -1),
    ("y_1", "xcore.xbody.y", "p1e", -1),
    ("x_1", "xcore.xbody.x", "p1e", -1),
    ("x_1s", "xcore.xbody.x", "p1", -2),
    ("vbe_1", "xcore.xbody.vbe", "p1e", -1),
    ("y_2", "xcore.xbody.y", "hold", -1),
    ("x_2", "xcore.xbody.x", "hold", -1),
    ("vbe_2", "xcore.xbody.vbe", "hold", -1),
    ("out_2", "xcore.out", "hold", 0),
    ("vref_2", "vref", "hold", 15),
    ("y_s7", "xcore.xbody.y", "p1y", 20),
]

# the emitter deck's: VBE at eight units as p1e falls and at the centre unit as hold falls
EMITTER_MEASURES = [("vbe8", "vbe", "p1e", -1), ("vbe1", "vbe", "hold", -1)]


def nanoseconds(seconds):
    return f"{round(seconds * 1e9, 6):g}n"


def phase_sources(timing, suffix=""):
    """A PULSE source on each of the sequencer's outputs, repeating the steady fast-mode frame."""
    frame = timing.frame("fast", "steady")
    period = nanoseconds(timing.seconds(frame.clocks))
    lines = []
    for name in PHASES:
        rise, fall = frame.rise(name), frame.fall(name)
        if rise < fall:
            # A phase that is high from the first clock rises just before zero, so that it is high at zero.
            delay = "-0.1n" if rise == 0 else nanoseconds(timing.seconds(rise))
            levels, width = "0 {vdd}", timing.seconds(fall - rise)
        else:
            delay, levels, width = nanoseconds(timing.seconds(fall)), "{vdd} 0", timing.seconds(rise - fall)
        lines.append(f"V{name.upper()} {name}{suffix} 0 pulse({levels} {delay} 0.1n 0.1n {nanoseconds(width)} {period})")
    return "\n".join(lines)


def buffered_phases(timing):
    """The phase sources through kit buffers and the route loads of vref_top, as the sequencer drives the core."""
    lines = [phase_sources(timing, "_src")]
    for name in PHASES:
        lines.append(f"XB{name.upper()} {name} {name}_src vdd 0 sg13g2_buf_1")
        lines.append(core_line(f"XW{name.upper()}", "vref_top.spice").replace(" vss ", " 0 "))
    return "\n".join(lines)


def measures(timing, points, frames):
    """meas lines at instants of the last of the steady frames, each a fixed offset from an output's fall."""
    frame = timing.frame("fast", "steady")
    length = timing.seconds(frame.clocks)
    lines = []
    for measure, node, output, offset in points:
        at = nanoseconds((frames - 1) * length + timing.seconds(frame.fall(output)) + offset * 1e-9)
        lines.append(f"meas tran {measure} find v({node}) at={at}\n")
    return "".join(lines)


def clocked(rtl, frames):
    """The timing, the phase sources and the length of the given number of frames, from the RTL."""
    try:
        timing = seq_timing.read_timing(rtl)
        return timing, phase_sources(timing), timing.seconds(frames * timing.frame("fast", "steady").clocks)
    except seq_timing.TimingError as error:
        raise BlockError(f"sequencer timing: {error}") from error


def clocked_emitter_deck(rtl=seq_timing.RTL):
    """VBE at the sampling instants of steady fast-mode frames, on the fixture, at two codes.

    The fixture carries the core's drivers, bias, unit row, switches and array, so that CA and CB
    load vbe as in the core, with x held at vcm by an ideal buffer where the OTA's loop would hold it.
    It starts from the operating point of phase 1 and is read in its last frame.
    """
    timing, sources, length = clocked(rtl, EMITTER_FRAMES)
    steps = []
    for code in EMITTER_CODES:
        steps.append(f"alterparam code={code}\nreset\n")
        for temperature in EMITTER_TEMPERATURES:
            steps.append(f"""option temp={temperature}
tran 1n {nanoseconds(length)} 0 2n
{measures(timing, EMITTER_MEASURES, EMITTER_FRAMES)}echo "model clock_vbe8_code{code} {temperature} $&vbe8"
echo "model clock_vbe1_code{code} {temperature} $&vbe1"
""")
    return f"""{FIXTURES}
.param code={EMITTER_CODES[0]}
VDD vdd 0 {{vdd}}
{TRIM_SOURCES}
{sources}
XSTAGE vdd 0 vdd vdd t0 t1 t2 t3 p1 p1e p1y p2 hold i8 i1 bias_ok vbe ib vcm xs emitter_stage
EXS xs 0 vcm 0 1
XOTA vdd 0 vcm vcm oa ib vdd 0 vdd 0 vdd ota

.control
set num_threads=1
{''.join(steps)}.endc
"""


def sc_deck(vref_start, rtl=seq_timing.RTL):
    """Steady fast-mode frames of vref_core itself, for the core's step terms.

    The phases repeat the sequencer's steady frame as the RTL gives it, with its short hold pulse,
    and reach the core through the kit buffers and route loads that the sequencer drives it with,
    since S3's and S6's injection follow their edges. The samples are taken at the timing's edges
    in the last frame, and CH starts near its held value.
    """
    timing, _, length = clocked(rtl, SC_FRAMES)
    try:
        sources = buffered_phases(timing)
    except seq_timing.TimingError as error:
        raise BlockError(f"sequencer timing: {error}") from error
    points = measures(timing, SC_MEASURES, SC_FRAMES)
    steps = []
    for temperature in SC_TEMPERATURES:
        steps.append(f"""option temp={temperature}
tran 1n {nanoseconds(length)} 0 2n
{points}let dy_s7 = y_s7 - y_p1y
echo "model sc_dy_s7 {temperature} $&dy_s7"
echo "model sc_y1 {temperature} $&y_1"
echo "model sc_x1 {temperature} $&x_1"
echo "model sc_x1s {temperature} $&x_1s"
echo "model sc_y2 {temperature} $&y_2"
echo "model sc_x2 {temperature} $&x_2"
echo "model sc_vbe8 {temperature} $&vbe_1"
echo "model sc_vbe1 {temperature} $&vbe_2"
echo "model sc_out {temperature} $&out_2"
echo "model sc_vref {temperature} $&vref_2"
""")
    return f"""{FIXTURES}
.include {ROOT}/benches/include/vref_load.spice
.param code={SC_CODE}
VDD vdd 0 {{vdd}}
{TRIM_SOURCES}
{sources}
XCORE vdd 0 vdd vdd t0 t1 t2 t3 p1 p1e p1y p2 hold i8 i1 bias_ok vref vref_core
XLOAD vdd 0 vref vref_load
.ic v(vref)={vref_start:.6f}

.control
set num_threads=1
{''.join(steps)}.endc
"""


MISMATCH = "_mismatch"


def is_sample(header_path):
    """Whether a header draws mismatch, as signoff's samples do through the kit's mismatch sections."""
    return any(line.lower().startswith(".lib") and line.rstrip().lower().endswith(MISMATCH)
               for line in header_text(header_path).splitlines())


def header_text(header_path, mismatch=True):
    """The corner's header: models, seed, temperature and parameters, and nothing after them.

    With mismatch false, each library section that draws mismatch is replaced by the corner's own.
    """
    lines = []
    for line in Path(header_path).read_text().splitlines():
        if line.lower().startswith(".include") and line.rstrip().endswith("cells.spice"):
            break
        if not mismatch and line.lower().startswith(".lib") and line.rstrip().lower().endswith(MISMATCH):
            line = line.rstrip()[:-len(MISMATCH)]
        lines.append(line)
    if not any(line.lower().startswith(".lib") for line in lines):
        raise BlockError(f"{header_path} has no model libraries")
    return "\n".join(lines)


def run_deck(name, body, header, netlist, folder):
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise BlockError("SPICE_USERINIT_DIR is not set: signoff's init file loads the kit's OSDI models")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(f"model block {name}\n{header}\n{OPTIONS}\n.include {netlist}\n{body}\n.end\n")
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise BlockError(f"{name}: ngspice did not finish") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    return parse_figures(result.stdout, name)


def parse_figures(text, name):
    figures = {}
    for line in text.splitlines():
        if not line.startswith("model "):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise BlockError(f"{name}: unreadable line '{line}'")
        try:
            temperature, value = float(fields[2]), float(fields[3])
        except ValueError as error:
            raise BlockError(f"{name}: unreadable line '{line}'") from error
        if not math.isfinite(value):
            raise BlockError(f"{name}: {fields[1]} is {value}")
        figures.setdefault(fields[1], {})[temperature] = value
    if not figures:
        raise BlockError(f"{name}: no figures in the log")
    return figures


def by_temperature(figures, name, what):
    values = figures.get(name, {})
    missing = [t for t in TEMPERATURES if float(t) not in values]
    if missing:
        raise BlockError(f"{what}: {name} missing at {missing} C")
    return [values[float(t)] for t in TEMPERATURES]


SC_FIGURES = ["dy_s7", "y1", "x1", "x1s", "y2", "x2", "vbe8", "vbe1", "out", "vref"]


def simulate(header_path, netlist_path, folder, mismatch=True):
    """Run the block decks and return the model's parameters as a dict.

    With mismatch false the decks run on the corner's libraries whatever draw the header asks for.
    """
    header = header_text(header_path, mismatch)
    netlist = Path(netlist_path).resolve()
    emitter = run_deck("emitter", emitter_deck(), header, netlist, folder)
    clock = run_deck("emitter_clocked", clocked_emitter_deck(), header, netlist, folder)
    try:
        units = array_capacitors.array_units(netlist.read_text())
    except array_capacitors.ArrayError as error:
        raise BlockError(f"capacitors: {error}") from error
    capacitors = run_deck("capacitors", capacitor_deck(units), header, netlist, folder)
    caps = {}
    for plate in PLATES + ["total", "vref", "wire_x"]:
        values = capacitors.get(f"c_{plate}", {})
        if 0.0 not in values:
            raise BlockError(f"capacitors: c_{plate} missing")
        caps[plate] = values[0.0]
    drawn = {path: capacitors.get(f"unit_{path}", {}).get(0.0) for path, _, _ in units}
    if None in drawn.values():
        raise BlockError("capacitors: a MIM unit of the array is missing")
    try:
        mim = array_capacitors.group_sums(units, drawn)
    except array_capacitors.ArrayError as error:
        raise BlockError(f"capacitors: {error}") from error

    vbe8_v = by_temperature(emitter, "vbe8", "emitter")
    vbe1_v = by_temperature(emitter, "vbe1", "emitter")
    vbe8, vbe1 = dict(zip(TEMPERATURES, vbe8_v)), dict(zip(TEMPERATURES, vbe1_v))
    middle = SC_TEMPERATURES[len(SC_TEMPERATURES) // 2]
    cb = caps["vbe"] + caps["tp3"]
    start = (caps["ca"] * vbe8[middle] + cb * (vbe8[middle] - vbe1[middle])) / caps["cf"] + 1e-3
    core = run_deck("sc_core", sc_deck(start), header, netlist, folder)

    parameters = {
        "temperatures_c": TEMPERATURES,
        "vbe8_v": vbe8_v,
        "vbe1_v": vbe1_v,
        "vcm_v": by_temperature(emitter, "vcm", "emitter"),
        "a0_db": by_temperature(emitter, "a0_db", "emitter"),
        "sc_code": SC_CODE,
        "sc_temperatures_c": SC_TEMPERATURES,
        "emitter_codes": EMITTER_CODES,
        "emitter_temperatures_c": EMITTER_TEMPERATURES,
        "capacitance_f": caps,
        "mim_f": mim,
    }
    for name in SC_FIGURES:
        parameters[f"sc_{name}_v"] = [core.get(f"sc_{name}", {}).get(float(t)) for t in SC_TEMPERATURES]
        if None in parameters[f"sc_{name}_v"]:
            raise BlockError(f"sc_core: sc_{name} missing")
    for name in ("vbe8", "vbe1"):
        parameters[f"clock_{name}_v"] = [[clock.get(f"clock_{name}_code{code}", {}).get(float(t))
                                          for t in EMITTER_TEMPERATURES] for code in EMITTER_CODES]
        if any(None in values for values in parameters[f"clock_{name}_v"]):
            raise BlockError(f"emitter_clocked: clock_{name} missing")
    return parameters


def write_parameters(parameters, path):
    Path(path).write_text(json.dumps(parameters, indent=1) + "\n")


def parameters_for_run(header_path, netlist_path, folder, mismatch=True):
    """Simulate the blocks in folder/model_blocks, keep the parameters in folder, and read them back checked."""
    folder = Path(folder)
    path = folder / "model_parameters.json"
    write_parameters(simulate(header_path, netlist_path, folder / "model_blocks", mismatch), path)
    return load_parameters(path)
