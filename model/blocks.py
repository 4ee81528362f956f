"""Block simulations that give the model its parameters, at one corner and one mismatch draw.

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
PLATES = ["vbe", "ca", "cf", "tp0", "tp1", "tp2", "tp3", "y"]
TIMEOUT_S = 600

OPTIONS = ".option reltol=1e-4 method=gear"


class BlockError(RuntimeError):
    pass


def core_line(name):
    """One device line of vref_core.spice, CH or a wire estimate, as the decks instantiate it."""
    text = (ROOT / "spice" / "vref_core.spice").read_text()
    match = re.search(rf"^{name}\s+.*$", text, re.MULTILINE)
    if not match:
        raise BlockError(f"vref_core.spice has no line {name}")
    return match.group(0)


def drivers(p1, p1e, p1y, p2, hold, fast="vdd", trims=("0", "0", "0", "0")):
    """phase_drivers with its inputs on the given nodes, and every output under its own name."""
    return (f"XDRV vdd 0 vdd {fast} {' '.join(trims)} {p1} {p1e} {p1y} {p2} {hold} i8_in i1_in\n"
            "+ en enb fast fastb t0 t0b t1 t1b t2 t2b t3 t3b\n"
            "+ p1 p1b p1e p1eb p1y p1yb p2 p2b hold holdb i8 i8b i1 i1b phase_drivers\n")


def emitter_deck():
    """VBE at eight units and at the centre unit, vcm, and the OTA's DC gain, at each temperature.

    The OTA sits in its phase-2 state with out held 0.2 V above x by a choke, the point at
    which ota_loop takes a0_db, with x grounded for AC and the signal on its + input.
    """
    temps = " ".join(str(t) for t in TEMPERATURES)
    return f"""
.param i8_on=1 i1_on=0
VDD vdd 0 {{vdd}}
VI8 i8_in 0 {{vdd*i8_on}}
VI1 i1_in 0 {{vdd*i1_on}}
{drivers('0', '0', '0', 'vdd', '0')}
XBIAS vdd 0 en enb fast fastb vb ib vcm bias_ok bias_core
XROW vdd 0 vb vbe i8 i8b i1 i1b unit_row

XOTA vdd 0 y x out ib en enb fast p1 p1b ota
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


# sequencer outputs that phase_drivers takes, as ideal sources in sc_core
SC_PHASES = ("p1", "p1e", "p1y", "p2", "hold", "i8", "i1")

# sc_core's sampling instants in its second frame: (measure, node, output, edge, offset in ns)
SC_MEASURES = [
    ("y_p1y", "y", "p1y", "fall", -1),
    ("y_1", "y", "p1e", "fall", -1),
    ("x_1", "x", "p1e", "fall", -1),
    ("x_1s", "x", "p1", "fall", -2),
    ("vbe_1", "vbe", "p1e", "fall", -1),
    ("y_2", "y", "hold", "fall", -1),
    ("x_2", "x", "hold", "fall", -1),
    ("vbe_2", "vbe", "hold", "fall", -1),
    ("out_2", "out", "hold", "fall", 0),
    ("vref_2", "vref", "hold", "fall", 15),
    ("y_s7", "y", "p1y", "fall", 20),
]


def nanoseconds(seconds):
    return f"{round(seconds * 1e9, 6):g}n"


def phase_sources(timing):
    """A PULSE source for each phase input, repeating the steady fast-mode frame."""
    frame = timing.frame("fast", "steady")
    period = nanoseconds(timing.seconds(frame.clocks))
    lines = []
    for name in SC_PHASES:
        rise, fall = frame.rise(name), frame.fall(name)
        if rise < fall:
            # A phase that is high from the first clock rises just before zero, so that it is high at zero.
            delay = "-0.1n" if rise == 0 else nanoseconds(timing.seconds(rise))
            levels, width = "0 {vdd}", timing.seconds(fall - rise)
        else:
            delay, levels, width = nanoseconds(timing.seconds(fall)), "{vdd} 0", timing.seconds(rise - fall)
        lines.append(f"V{name.upper()} {name}_in 0 pulse({levels} {delay} 0.1n 0.1n {nanoseconds(width)} {period})")
    return "\n".join(lines)


def sc_measures(timing):
    """The meas lines of sc_core's samples, in its second frame."""
    frame = timing.frame("fast", "steady")
    length = timing.seconds(frame.clocks)
    lines = []
    for measure, node, output, edge, offset in SC_MEASURES:
        position = frame.rise(output) if edge == "rise" else frame.fall(output)
        at = nanoseconds(length + timing.seconds(position) + offset * 1e-9)
        lines.append(f"meas tran {measure} find v({node}) at={at}\n")
    return "".join(lines)


def sc_deck(vref_start, rtl=seq_timing.RTL):
    """Two fast-mode frames of vref_core's blocks, driven by ideal phases.

    The phases repeat the sequencer's steady fast-mode frame as the RTL gives it, with its short
    hold pulse, and the samples are taken at its edges. The second frame is measured, so that the
    OTA and the emitter stage enter it from a real phase 2. CH starts near its held value, and the
    trim code is 8.
    """
    try:
        timing = seq_timing.read_timing(rtl)
        sources, measures = phase_sources(timing), sc_measures(timing)
        length = timing.seconds(timing.frame("fast", "steady").clocks)
    except seq_timing.TimingError as error:
        raise BlockError(f"sc_core: {error}") from error
    steps = []
    for temperature in SC_TEMPERATURES:
        steps.append(f"""option temp={temperature}
tran 0.2n {nanoseconds(2 * length)} 0 1n
{measures}let dy_s7 = y_s7 - y_p1y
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
    wires = "\n".join(core_line(name) for name in ("XWX", "XWY", "XWVBE", "XWOUT", "XWVB", "XWVCM"))
    return f"""
.include {ROOT}/benches/include/vref_load.spice
VDD vdd 0 {{vdd}}
{sources}
{drivers('p1_in', 'p1e_in', 'p1y_in', 'p2_in', 'hold_in', trims=('0', '0', '0', 'vdd'))}
XBIAS vdd 0 en enb fast fastb vb ib vcm bias_ok bias_core
XROW vdd 0 vb vbe i8 i8b i1 i1b unit_row
XOTA vdd 0 y x out ib en enb fast p1 p1b ota
XSW vdd 0 vbe x y vcm out vref ca cf tp0 tp1 tp2 tp3
+ p1 p1b p1e p1eb p1y p1yb p2 p2b hold holdb t0 t0b t1 t1b t2 t2b t3 t3b sc_switches
XCAP x y vbe ca cf tp0 tp1 tp2 tp3 0 cap_array
{core_line("XCH").replace(" vref vss", " vref 0")}
{wires.replace(" vss ", " 0 ")}
XLOAD vdd 0 vref vref_load
.ic v(vref)={vref_start:.6f}

.control
set num_threads=1
{''.join(steps)}
.endc
"""


def header_text(header_path):
    """The corner's header: models, seed, temperature and parameters, and nothing after them."""
    lines = []
    for line in Path(header_path).read_text().splitlines():
        if line.lower().startswith(".include") and line.rstrip().endswith("cells.spice"):
            break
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


def simulate(header_path, netlist_path, folder):
    """Run the block decks and return the model's parameters as a dict."""
    header = header_text(header_path)
    netlist = Path(netlist_path).resolve()
    emitter = run_deck("emitter", emitter_deck(), header, netlist, folder)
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
        "sc_code": 8,
        "sc_temperatures_c": SC_TEMPERATURES,
        "capacitance_f": caps,
        "mim_f": mim,
    }
    for name in SC_FIGURES:
        parameters[f"sc_{name}_v"] = [core.get(f"sc_{name}", {}).get(float(t)) for t in SC_TEMPERATURES]
        if None in parameters[f"sc_{name}_v"]:
            raise BlockError(f"sc_core: sc_{name} missing")
    return parameters


def write_parameters(parameters, path):
    Path(path).write_text(json.dumps(parameters, indent=1) + "\n")


def parameters_for_run(header_path, netlist_path, folder):
    """Simulate the blocks in folder/model_blocks, keep the parameters in folder, and read them back checked."""
    folder = Path(folder)
    path = folder / "model_parameters.json"
    write_parameters(simulate(header_path, netlist_path, folder / "model_blocks"), path)
    return load_parameters(path)
