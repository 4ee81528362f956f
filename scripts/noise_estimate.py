#!/usr/bin/env python3
"""Held-value noise of vref as the difference of two samples, from the top_noise records."""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import seq_timing  # noqa: E402

BOLTZMANN = 1.380649e-23
MODES = ("fast", "slow", "fast_85c", "slow_85c")

# Each generator's two transfers are taken as opposite in sign: whatever moves x or vbe at both
# instants enters the charge equation once as a phase-1 charge and once against it in phase 2.
OPPOSITE = -1.0

# sources whose two transfers the deck also finds with their phase: the input device, the
# emitter, the second-stage load and the OTA's bias line
CHECKED = (("ota", "inm2"), ("emitter", "inq"), ("load", "inload"), ("bias", "inib"))

# y's residual is read where the DC paths no longer bend the transfers. The loop gain is lower
# there than at DC, so the residual is an upper estimate.
Y_CHECK_HZ = 1e5


class RecordError(Exception):
    pass


# raw files


def read_raw(path):
    """(names, array of points by variables) of a binary ngspice raw file, real or complex."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    blob = path.read_bytes()
    header = {}
    names = []
    position = 0
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RecordError(f"{path} ends inside its header")
        line = blob[position:end].decode("ascii", "replace")
        position = end + 1
        if line.startswith("Variables:"):
            count = _count(header, "No. Variables", path)
            if count < 1:
                raise RecordError(f"{path} has no variable count")
            for _ in range(count):
                end = blob.find(b"\n", position)
                fields = blob[position:end].decode("ascii", "replace").split("\t")
                position = end + 1
                if len(fields) < 3:
                    raise RecordError(f"{path} has a garbled variable line")
                names.append(fields[2])
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()

    points = _count(header, "No. Points", path)
    complex_values = "complex" in header.get("Flags", "")
    if points < 1:
        raise RecordError(f"{path} has no points")
    width = len(names) * (2 if complex_values else 1)
    if not line.startswith("Binary:"):
        raise RecordError(f"{path} is not a binary raw file")
    if len(blob) - position < 8 * points * width:
        raise RecordError(f"{path} is cut short")
    data = np.frombuffer(blob, dtype="<f8", count=points * width, offset=position)
    data = data.reshape(points, width)
    if complex_values:
        data = data[:, 0::2] + 1j * data[:, 1::2]
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path} holds a value that is not finite")
    return names, data


def column(names, data, name, path="record"):
    if name not in names:
        raise RecordError(f"{path} has no vector {name}")
    return data[:, names.index(name)]


def _count(header, key, path):
    try:
        return int(header.get(key, "-1"))
    except ValueError:
        raise RecordError(f"{path} has a garbled '{key}' line") from None


# integration over frequency


def spectral_integral(frequency, values, delay=0.0):
    """The integral of values(f)·exp(j·2π·f·delay) over the grid, values taken as linear in f between points.

    Each interval is integrated exactly, so the weight may turn many times within one interval.
    """
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != values.shape or len(frequency) < 2:
        raise RecordError("a spectrum needs matching frequency and value vectors of two points or more")
    if np.any(np.diff(frequency) <= 0):
        raise RecordError("the frequency grid must rise")
    k = 2 * math.pi * delay
    half = np.diff(frequency) / 2
    middle = (frequency[:-1] + frequency[1:]) / 2
    level = (values[:-1] + values[1:]) / 2
    slope = np.diff(values) / np.diff(frequency)
    x = k * half
    small = np.abs(x) < 1e-3
    safe = np.where(small, 1.0, x)
    # 2h·sin(x)/x, and 2h²·(sin x − x cos x)/x²
    even = np.where(small, 2 * half * (1 - x**2 / 6), 2 * half * np.sin(safe) / safe)
    odd = np.where(small, 2 * half**2 * (x / 3 - x**3 / 30), 2 * half**2 * (np.sin(safe) - safe * np.cos(safe)) / safe**2)
    phase = np.exp(1j * k * middle)
    # ∫(level + slope·u)·exp(jk(m + u)) du over −h..h
    return np.sum(phase * (level * even + 1j * slope * odd))


def difference_variance(frequency, first, second, delay, cross=None):
    """Variance of second(t) + first(t − delay) for one generator.

    first and second are the output densities (V/√Hz) of the phase-1 and phase-2 transfers. cross is
    G2·conj(G1)·S where the transfers are known with their phase; without it the two transfers are
    taken as opposite in sign, so cross = −first·second.
    """
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if np.any(first < 0) or np.any(second < 0):
        raise RecordError("a noise density is negative")
    if cross is None:
        cross = OPPOSITE * first * second
    return combined_variance(frequency, first**2 + second**2, cross, delay)


def combined_variance(frequency, power, cross, delay):
    """∫ power + 2·Re(cross·exp(j2πfΔ)) df, for one generator or for the sums over several."""
    return spectral_integral(frequency, power).real + 2 * spectral_integral(frequency, cross, delay).real


def worst(figures):
    """The largest of named figures, with its name; any figure that is not a finite number fails."""
    if not figures:
        raise RecordError("no figures to compare")
    for name, value in figures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RecordError(f"figure {name} is not a number")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


# timing from the sequencer


def sample_interval(timing):
    """Seconds from p1e fall to hold fall in the steady frame of each mode."""
    delays = {}
    for mode in seq_timing.MODES:
        frame = timing.frame(mode, "steady")
        delays[mode] = timing.seconds(frame.fall("hold") - frame.fall("p1e"))
    return delays


# generators


def leaves(names):
    """Indices of the generator densities, leaving out each device's total and the spectrum itself."""
    noise = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    ordered = sorted(set(noise))
    # a total sorts just before its own generators
    prefixes = {name for name, after in zip(ordered, ordered[1:]) if after.startswith(name + "_")}
    return [index for index, name in enumerate(names) if name in noise and name not in prefixes]


def block(name):
    """Block of one generator: ota, bias, emitter, x_switch, hold_switch or rest."""
    parts = name.split(".")
    if len(parts) > 3 and parts[1:3] == ["xcore", "xbody"]:
        if parts[3] == "xota":
            return "ota"
        if parts[3] == "xfront" and len(parts) > 4:
            if parts[4] == "xbias":
                return "bias"
            if parts[4] == "xrow":
                return "emitter"
        if parts[3] == "xsw" and len(parts) > 4:
            if parts[4] in ("xs3n", "xs3p", "xd3n", "xd3p"):
                return "x_switch"
            if parts[4] in ("xs6n", "xs6p"):
                return "hold_switch"
    return "rest"


def check_sum(names, data, path):
    """The generators must add up to the spectrum that ngspice reports."""
    spectrum = column(names, data, "onoise_spectrum", path)
    total = np.sqrt(np.sum(data[:, leaves(names)] ** 2, axis=1))
    if np.max(np.abs(total - spectrum) / np.maximum(spectrum, 1e-30)) > 0.01:
        raise RecordError(f"{path}: the generators do not add up to onoise_spectrum")


def read_meta(path):
    meta = {}
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    lines = path.read_text().split("\n")
    if "done" not in lines:
        raise RecordError(f"{path} is incomplete")
    for line in lines:
        fields = line.split()
        if len(fields) >= 3 and fields[0] in MODES:
            try:
                meta.setdefault(fields[0], {})[fields[1]] = [float(value) for value in fields[2:]]
            except ValueError:
                raise RecordError(f"{path}: garbled line '{line}'") from None
        elif len(fields) == 2 and fields[0] == "vref_work":
            try:
                meta["vref_work"] = float(fields[1])
            except ValueError:
                raise RecordError(f"{path}: garbled line '{line}'") from None
    if "vref_work" not in meta:
        raise RecordError(f"{path} has no vref_work")
    for mode in MODES:
        for key in ("temp", "c_x", "c_f", "c_h", "op1", "op2"):
            if key not in meta.get(mode, {}):
                raise RecordError(f"{path} has no {key} for {mode}")
        for key in ("op1", "op2"):
            if len(meta[mode][key]) != 5:
                raise RecordError(f"{path}: {mode} {key} needs x, y, out, vcm and vref")
    return meta


# Working levels of the operating points, in volts. x sits on y plus the OTA's own offset, which
# auto-zero cancels, so x - y is only held to the size of an offset. Outside these the spectra
# belong to some other circuit, and the estimate is refused.
LEVELS = {
    "y on vcm": 2e-3,
    "x on y": 30e-3,
    "x, phase 1 to phase 2": 5e-3,
    "out on x in phase 1": 2e-3,
    "out at vref in phase 2": 5e-3,
    "vref held": 5e-3,
}


def check_levels(meta, mode):
    """Refuse an operating point away from the working levels; return the worst distance from each."""
    work = meta["vref_work"]
    names = ("x", "y", "out", "vcm", "vref")
    first = dict(zip(names, meta[mode]["op1"]))
    second = dict(zip(names, meta[mode]["op2"]))
    distances = {
        "y on vcm": max(abs(first["y"] - first["vcm"]), abs(second["y"] - second["vcm"])),
        "x on y": max(abs(first["x"] - first["y"]), abs(second["x"] - second["y"])),
        "x, phase 1 to phase 2": abs(second["x"] - first["x"]),
        "out on x in phase 1": abs(first["out"] - first["x"]),
        "out at vref in phase 2": abs(second["out"] - work),
        "vref held": max(abs(first["vref"] - work), abs(second["vref"] - work)),
    }
    for name, distance in distances.items():
        if not math.isfinite(distance) or distance > LEVELS[name]:
            raise RecordError(f"{mode}: operating point off its working level, {name} by {distance * 1e3:.3g} mV "
                              f"(op1 {meta[mode]['op1']}, op2 {meta[mode]['op2']})")
    return distances


def check_log(path):
    """The deck's log must show no operating point that ngspice reached through its transient fallback."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    if "transient op started" in path.read_text(errors="replace").lower():
        raise RecordError(f"{path}: an operating point converged only through the transient fallback")


def transfer(folder, phase, injection, mode, output):
    """Frequency and the transfer from one injection to output, over the node it drives (y) or per ampere."""
    path = Path(folder) / f"ac_{phase}_{injection}_{mode}.raw"
    names, data = read_raw(path)
    frequency = column(names, data, "frequency", path).real
    response = column(names, data, output, path)
    if injection == "iny":
        response = response / column(names, data, "v(xcore.xbody.y)", path)
    return frequency, response


def estimate(folder, mode, delay, meta):
    """Figures of one mode, in mV rms (and µV rms for the resistor checks)."""
    folder = Path(folder)
    levels = check_levels(meta, mode)
    first_names, first = read_raw(folder / f"noise_p1_{mode}.raw")
    second_names, second = read_raw(folder / f"noise_p2_{mode}.raw")
    if first_names != second_names:
        raise RecordError(f"the phase-1 and phase-2 records of {mode} list different generators")
    frequency = column(first_names, first, "frequency")
    if not np.array_equal(frequency, column(second_names, second, "frequency")):
        raise RecordError(f"the phase-1 and phase-2 records of {mode} use different frequencies")
    check_sum(first_names, first, f"noise_p1_{mode}.raw")
    check_sum(second_names, second, f"noise_p2_{mode}.raw")

    # Each block's generators add in power, so their sums are integrated once.
    if np.any(first < 0) or np.any(second < 0):
        raise RecordError(f"a noise density of {mode} is negative")
    members = {}
    for index in leaves(first_names):
        members.setdefault(block(first_names[index]), []).append(index)
    parts = {}
    for part in ("ota", "bias", "emitter", "rest", "x_switch", "hold_switch"):
        indices = members.get(part)
        if not indices:
            raise RecordError(f"the records of {mode} hold no generator of {part}")
        power = np.sum(first[:, indices] ** 2 + second[:, indices] ** 2, axis=1)
        cross = OPPOSITE * np.sum(first[:, indices] * second[:, indices], axis=1)
        parts[part] = combined_variance(frequency, power, cross, delay)
        if parts[part] < 0:
            raise RecordError(f"the variance of {part} in {mode} is negative")

    # poly resistors must make noise
    resistors = {}
    for label, device in (("core", "xfront.xbias.xrc"), ("zero", "xota.xrz")):
        name = f"onoise_n.xcore.xbody.{device}.nr1_body thermal noise"
        density = column(second_names, second, name)
        resistors[label] = 1e6 * math.sqrt(max(spectral_integral(frequency, density**2).real, 0.0))
        if not resistors[label] > 0:
            raise RecordError(f"the poly resistor {device} is silent in .noise")

    # sampled kT/C, in place of the switches' own generators
    kelvin = meta[mode]["temp"][0] + 273.15
    c_x, c_f, c_h = meta[mode]["c_x"][0], meta[mode]["c_f"][0], meta[mode]["c_h"][0]
    ktc_x = math.sqrt(BOLTZMANN * kelvin * c_x) / c_f
    ktc_ch = math.sqrt(BOLTZMANN * kelvin / c_h)

    # y: a sample of vcm frozen before both instants, so it enters through the sum of its transfers
    y_names, y_data = read_raw(folder / f"noise_y_{mode}.raw")
    y_sigma = math.sqrt(spectral_integral(column(y_names, y_data, "frequency"), column(y_names, y_data, "onoise_spectrum") ** 2).real)
    grid, phase1 = transfer(folder, "p1", "iny", mode, "v(p1probe)")
    other, phase2 = transfer(folder, "p2", "iny", mode, "v(vref)")
    if not np.array_equal(grid, other):
        raise RecordError(f"the y transfers of {mode} use different frequencies")
    index = int(np.argmin(np.abs(np.log(grid / Y_CHECK_HZ))))
    y_residual = abs(phase1[index] + phase2[index])

    # the phase assumption against the transfers of single injections
    checks = {}
    for label, injection in CHECKED:
        grid, g1 = transfer(folder, "p1", injection, mode, "v(p1probe)")
        other, g2 = transfer(folder, "p2", injection, mode, "v(vref)")
        if not np.array_equal(grid, other):
            raise RecordError(f"the {injection} transfers of {mode} use different frequencies")
        exact = difference_variance(grid, np.abs(g1), np.abs(g2), delay, cross=g2 * np.conj(g1))
        assumed = difference_variance(grid, np.abs(g1), np.abs(g2), delay)
        if not exact > 0 or not assumed > 0:
            raise RecordError(f"the {injection} transfers of {mode} give no variance")
        checks[label] = math.sqrt(exact / assumed)

    figures = {f"noise_{part}_{mode}_mv_rms": 1e3 * math.sqrt(value) for part, value in parts.items()}
    figures[f"noise_ktc_x_{mode}_mv_rms"] = 1e3 * ktc_x
    figures[f"noise_ktc_ch_{mode}_mv_rms"] = 1e3 * ktc_ch
    figures[f"noise_y_{mode}_mv_rms"] = 1e3 * y_residual * y_sigma
    figures[f"y_sample_{mode}_mv_rms"] = 1e3 * y_sigma
    figures[f"y_residual_gain_{mode}"] = y_residual
    for label in checks:
        figures[f"phase_check_{label}_{mode}"] = checks[label]
    figures[f"op_out_error_{mode}_mv"] = 1e3 * levels["out at vref in phase 2"]
    figures[f"rppd_core_{mode}_uv_rms"] = resistors["core"]
    figures[f"rppd_zero_{mode}_uv_rms"] = resistors["zero"]
    total = sum(parts[part] for part in ("ota", "bias", "emitter", "rest")) + ktc_x**2 + ktc_ch**2 + (y_residual * y_sigma) ** 2
    figures[f"noise_{mode}_mv_rms"] = 1e3 * math.sqrt(total)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise RecordError(f"{name} is not a finite number")
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    delays = sample_interval(seq_timing.read_timing())
    check_log(folder / "run.log")
    meta = read_meta(folder / "noise_meta.txt")

    print(f"sample_interval_fast_ns = {delays['fast'] * 1e9:.6g}")
    print(f"sample_interval_slow_ns = {delays['slow'] * 1e9:.6g}")
    totals = {}
    for mode in MODES:
        figures = estimate(folder, mode, delays[mode.split("_")[0]], meta)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        totals[mode] = figures[f"noise_{mode}_mv_rms"]
    for mode in MODES:
        print(f"noise_mv_rms = {totals[mode]:.6g}")
    name, value = worst(totals)
    print(f"worst case: {name}, {value:.4g} mV rms")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, seq_timing.TimingError, OSError) as error:
        print(f"noise_estimate: {error}", file=sys.stderr)
        sys.exit(1)
