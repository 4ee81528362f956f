"""Error and noise model of vref: the held output against temperature and trim code.

The charge on x at p1e fall equals the charge at hold fall, which gives

    CF·out = CA·VBE8 + CB·ΔVBE + Ctot·(x2 − x1) − q3 + qr

with x2 − x1 = (y − out)/A from the OTA's finite gain, q3 the charge that S3 leaves on x and qr
what the core bench's output shows beyond x's readings. vref then takes out plus the step that S6
leaves on CH. Every parameter comes from the block simulations of model/blocks.py at one corner:
VBE from the emitter stage, the steps from vref_core.
"""

import json
import math
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_C = 273.15
REFERENCE_K = 300.15

CODES = range(16)
TRIM_PLATES = ("tp0", "tp1", "tp2", "tp3")
CAPACITORS = ("vbe", "ca", "cf", "tp0", "tp1", "tp2", "tp3", "total", "vref", "wire_x")
MIM_GROUPS = ("vbe", "ca", "cf", "tp0", "tp1", "tp2", "tp3", "total")
CURVES = ("vbe8_v", "vbe1_v", "vcm_v", "a0_db")
SC_CURVES = ("sc_dy_s7_v", "sc_y1_v", "sc_x1_v", "sc_x1s_v", "sc_y2_v", "sc_x2_v", "sc_vbe8_v", "sc_vbe1_v",
             "sc_out_v", "sc_vref_v")
CLOCK_CURVES = ("clock_vbe8_v", "clock_vbe1_v")
TC_TEMPERATURES = (0, 14, 27, 42, 56, 70, 85)


class ModelInputError(ValueError):
    pass


# parameters

def load_parameters(path):
    """The block simulations' figures, checked for every curve and capacitor the model uses."""
    try:
        parameters = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ModelInputError(f"can't read the model's parameters from {path}: {error}") from error
    return check_parameters(parameters)


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelInputError(f"{what} is not a finite number: {value!r}")
    return float(value)


def check_parameters(parameters):
    if not isinstance(parameters, dict):
        raise ModelInputError("the parameters are not a table")
    temperatures = parameters.get("temperatures_c")
    if not isinstance(temperatures, list) or len(temperatures) < 3:
        raise ModelInputError("temperatures_c needs three or more temperatures")
    temperatures = [finite(t, "a temperature") for t in temperatures]
    if sorted(set(temperatures)) != temperatures:
        raise ModelInputError("temperatures_c must rise")
    checked = {"temperatures_c": temperatures}
    sc_temperatures = parameters.get("sc_temperatures_c")
    if not isinstance(sc_temperatures, list) or len(sc_temperatures) < 3:
        raise ModelInputError("sc_temperatures_c needs three or more temperatures")
    checked["sc_temperatures_c"] = [finite(t, "a temperature") for t in sc_temperatures]
    code = parameters.get("sc_code")
    if not isinstance(code, int) or isinstance(code, bool) or code not in CODES:
        raise ModelInputError(f"sc_code is not a trim code: {code!r}")
    checked["sc_code"] = code
    for names, points in ((CURVES, temperatures), (SC_CURVES, checked["sc_temperatures_c"])):
        for name in names:
            values = parameters.get(name)
            if not isinstance(values, list) or len(values) != len(points):
                raise ModelInputError(f"{name} needs one value for each of the {len(points)} temperatures")
            checked[name] = [finite(v, name) for v in values]
    codes = parameters.get("emitter_codes")
    if (not isinstance(codes, list) or len(codes) != 2 or len(set(codes)) != 2
            or not all(isinstance(code, int) and not isinstance(code, bool) and code in CODES for code in codes)):
        raise ModelInputError(f"emitter_codes needs two distinct trim codes: {codes!r}")
    checked["emitter_codes"] = codes
    emitter_temperatures = parameters.get("emitter_temperatures_c")
    if not isinstance(emitter_temperatures, list) or len(emitter_temperatures) < 2:
        raise ModelInputError("emitter_temperatures_c needs two or more temperatures")
    checked["emitter_temperatures_c"] = [finite(t, "a temperature") for t in emitter_temperatures]
    if sorted(set(checked["emitter_temperatures_c"])) != checked["emitter_temperatures_c"]:
        raise ModelInputError("emitter_temperatures_c must rise")
    for name in CLOCK_CURVES:
        values = parameters.get(name)
        if not isinstance(values, list) or len(values) != 2:
            raise ModelInputError(f"{name} needs one curve for each emitter code")
        checked[name] = []
        for curve in values:
            if not isinstance(curve, list) or len(curve) != len(checked["emitter_temperatures_c"]):
                raise ModelInputError(f"{name} needs one value for each of the emitter temperatures")
            checked[name].append([finite(v, name) for v in curve])
    capacitors = parameters.get("capacitance_f")
    if not isinstance(capacitors, dict):
        raise ModelInputError("capacitance_f is missing")
    checked["capacitance_f"] = {}
    for name in CAPACITORS:
        value = finite(capacitors.get(name), f"capacitance_f.{name}")
        if value < 0 or (name in ("ca", "cf", "vbe", "total", "vref") and value <= 0):
            raise ModelInputError(f"capacitance_f.{name} is {value}")
        checked["capacitance_f"][name] = value
    if checked["a0_db"] and min(checked["a0_db"]) <= 0:
        raise ModelInputError("a0_db must be above 0 dB")
    if "mim_f" in parameters:
        checked["mim_f"] = check_mim(parameters["mim_f"], "mim_f")
    return checked


def check_mim(groups, what):
    """MIM capacitance of each group of the array, all positive."""
    if not isinstance(groups, dict):
        raise ModelInputError(f"{what} is not a table")
    return {name: positive(groups.get(name), f"{what}.{name}") for name in MIM_GROUPS}


def positive(value, what):
    value = finite(value, what)
    if value <= 0:
        raise ModelInputError(f"{what} is {value}")
    return value


def with_drawn_units(capacitors, block_mim, run_mim):
    """The block deck's capacitances with its own draw of MIM units replaced by a run's.

    The wiring and every other part stay as the block deck measured them.
    """
    moved = dict(capacitors)
    for name in MIM_GROUPS:
        moved[name] = capacitors[name] - block_mim[name] + run_mim[name]
        if moved[name] <= 0:
            raise ModelInputError(f"{name} is {moved[name]} F with the run's units")
    return moved


# terms

def vbe_form(temperature_k, bandgap_v, vbe_reference_v, eta):
    """VBE of a junction at a current that goes as a power of temperature (the usual curvature form)."""
    thermal = BOLTZMANN * temperature_k / CHARGE
    return (bandgap_v - (bandgap_v - vbe_reference_v) * temperature_k / REFERENCE_K
            - eta * thermal * np.log(temperature_k / REFERENCE_K))


def vbe_fit(temperatures_c, vbe_v):
    """Fitted VBE against temperature in C: the extrapolated bandgap, VBE at 27 C and the curvature."""
    kelvin = np.asarray(temperatures_c, dtype=float) + ZERO_C
    values = np.asarray(vbe_v, dtype=float)
    start = (1.2, float(np.interp(REFERENCE_K, kelvin, values)), 3.0)
    (bandgap, reference, eta), _ = curve_fit(vbe_form, kelvin, values, p0=start)
    return lambda t: vbe_form(np.asarray(t, dtype=float) + ZERO_C, bandgap, reference, eta)


def smooth(temperatures_c, values):
    """A quadratic through a term that drifts slowly with temperature."""
    return np.poly1d(np.polyfit(temperatures_c, values, 2))


def plate_capacitances(capacitors, code):
    """CA, CB at the code, CF and the whole of x's capacitance."""
    cb = capacitors["vbe"] + sum(capacitors[plate] for bit, plate in enumerate(TRIM_PLATES) if code >> bit & 1)
    total = capacitors["total"] + capacitors["wire_x"]
    return capacitors["ca"], cb, capacitors["cf"], total


def charge_sum(vbe8, vbe1, ca, cb, cf):
    """The ideal output: CA·VBE8 + CB·ΔVBE over CF."""
    return (ca * vbe8 + cb * (vbe8 - vbe1)) / cf


def finite_gain(ideal, y, a0_db, beta):
    """What the OTA's DC gain A takes off the output: its input moves by (y − out)/A between the samples."""
    loop = beta * 10 ** (np.asarray(a0_db) / 20)
    return (y - ideal) / loop


def core_steps(parameters):
    """The switched-capacitor core's own errors at its bench temperatures, each in volts at vref.

    The core's whole term is the bench's output less the ideal charge sum of the bench's own VBE
    at its code. x's readings split it as out = ideal + (x2 − x1s)/β + remainder: S3's step on x
    when p1e falls, the held input's move between the samples, the move of the OTA's input
    difference (the finite-gain term and the input pair's own charge), and what they leave. hold is
    the step from out to what CH keeps, S6's injection and what a short hold pulse leaves.

    The remainder is kept because it is not small. At tt it is about +0.19 mV at 0 C and +0.09 mV
    at 85 C, and it shrinks as phase 2 settles, so x's small-signal capacitance does not account
    for all of the charge still moving at the sample.
    """
    capacitors = parameters["capacitance_f"]
    beta = capacitors["cf"] / (capacitors["total"] + capacitors["wire_x"])
    ca, cb, cf, _ = plate_capacitances(capacitors, parameters["sc_code"])
    get = lambda name: np.asarray(parameters[name])
    ideal = charge_sum(get("sc_vbe8_v"), get("sc_vbe1_v"), ca, cb, cf)
    difference_1 = get("sc_x1_v") - get("sc_y1_v")
    difference_2 = get("sc_x2_v") - get("sc_y2_v")
    steps = {
        "s3": -(get("sc_x1s_v") - get("sc_x1_v")) / beta,
        "held_input": (get("sc_y2_v") - get("sc_y1_v")) / beta,
        "input_difference": (difference_2 - difference_1) / beta,
        "hold": get("sc_vref_v") - get("sc_out_v"),
    }
    steps["remainder"] = get("sc_out_v") - ideal - steps["s3"] - steps["held_input"] - steps["input_difference"]
    return steps


def ktc_noise_v(temperature_c, total, cf, ch):
    """Sampled noise on vref: kT/C of x at p1e fall through CF and of CH at hold fall.

    y's kT/C is in both samples of the difference and cancels, and the OTA's wideband noise is
    left to the .noise estimate of top_noise.
    """
    kt = BOLTZMANN * (temperature_c + ZERO_C)
    return math.sqrt(kt * total / cf ** 2 + kt / ch)


def box_tc_ppm(temperatures_c, values):
    values = np.asarray(values, dtype=float)
    span = max(temperatures_c) - min(temperatures_c)
    return float((values.max() - values.min()) / (values.mean() * span) * 1e6)


# the whole reference

class Reference:
    """vref against temperature and code, from one corner's parameters.

    The VBE fits come from operating points and are moved onto VBE8 and VBE1 at the sampling
    instants of steady frames, linearly in temperature between the points. Without measured, those
    are the clocked emitter stage's, taken between its two codes in proportion to CB. With measured,
    they are what a whole-circuit run saw at its search code, and the emitter stage only carries
    them from that code to the others. If drawn is given, the MIM units of the array are those that
    the run drew (group sums, as array_capacitors gives them) in place of the block deck's.
    """

    def __init__(self, parameters, measured=None, drawn=None, search_code=None):
        self.parameters = check_parameters(parameters)
        steps = core_steps(self.parameters)
        if drawn is not None:
            if "mim_f" not in self.parameters:
                raise ModelInputError("the parameters carry no MIM units to replace")
            self.parameters["capacitance_f"] = with_drawn_units(self.parameters["capacitance_f"],
                                                                self.parameters["mim_f"], check_mim(drawn, "drawn"))
        temperatures = self.parameters["temperatures_c"]
        sc_temperatures = self.parameters["sc_temperatures_c"]
        self.vbe8 = vbe_fit(temperatures, self.parameters["vbe8_v"])
        self.vbe1 = vbe_fit(temperatures, self.parameters["vbe1_v"])
        self.a0_db = smooth(temperatures, self.parameters["a0_db"])
        self.y = smooth(sc_temperatures, self.parameters["sc_y2_v"])
        capacitors = self.parameters["capacitance_f"]
        self.beta = capacitors["cf"] / (capacitors["total"] + capacitors["wire_x"])
        gain_at_bench = finite_gain(np.asarray(self.parameters["sc_out_v"]), np.asarray(self.parameters["sc_y2_v"]),
                                    self.a0_db(sc_temperatures), self.beta)
        self.steps = {
            "s3": smooth(sc_temperatures, steps["s3"]),
            "held_input": smooth(sc_temperatures, steps["held_input"]),
            "input_coupling": smooth(sc_temperatures, steps["input_difference"] - gain_at_bench),
            "hold": smooth(sc_temperatures, steps["hold"]),
            "remainder": smooth(sc_temperatures, steps["remainder"]),
        }
        if measured is not None:
            if search_code not in CODES:
                raise ModelInputError(f"the run's VBE needs the code it was read at, not {search_code!r}")
            self.measured = {name: self.points(measured, name) for name in ("vbe8", "vbe1")}
        else:
            self.measured = None
        self.search_code = search_code

    @staticmethod
    def points(measured, name):
        points = sorted(measured.get(name, {}).items())
        if not points:
            raise ModelInputError(f"no measured {name}")
        return (np.array([t for t, _ in points], dtype=float), np.array([v for _, v in points], dtype=float))

    def clocked(self, name, temperature_c, code):
        """The emitter stage's VBE at the sampling instant, at a code, between its two codes by CB."""
        capacitors = self.parameters["capacitance_f"]
        low, high = self.parameters["emitter_codes"]
        share = ((plate_capacitances(capacitors, code)[1] - plate_capacitances(capacitors, low)[1])
                 / (plate_capacitances(capacitors, high)[1] - plate_capacitances(capacitors, low)[1]))
        temperatures = self.parameters["emitter_temperatures_c"]
        curves = self.parameters[f"clock_{name}_v"]
        at_low = np.interp(temperature_c, temperatures, curves[0])
        at_high = np.interp(temperature_c, temperatures, curves[1])
        return float(at_low + share * (at_high - at_low))

    def offset(self, name, temperature_c, code):
        fitted = getattr(self, name)
        if self.measured is None:
            temperatures = np.asarray(self.parameters["emitter_temperatures_c"], dtype=float)
            differences = [self.clocked(name, t, code) - fitted(t) for t in temperatures]
            return float(np.interp(temperature_c, temperatures, differences))
        temperatures, values = self.measured[name]
        moved = float(np.interp(temperature_c, temperatures, values - fitted(temperatures)))
        return moved + self.clocked(name, temperature_c, code) - self.clocked(name, temperature_c, self.search_code)

    def emitter(self, temperature_c, code):
        return (float(self.vbe8(temperature_c)) + self.offset("vbe8", temperature_c, code),
                float(self.vbe1(temperature_c)) + self.offset("vbe1", temperature_c, code))

    def terms(self, temperature_c, code):
        """Each term's share of vref at one temperature and code, in volts."""
        ca, cb, cf, _ = plate_capacitances(self.parameters["capacitance_f"], code)
        vbe8, vbe1 = self.emitter(temperature_c, code)
        ideal = float(charge_sum(vbe8, vbe1, ca, cb, cf))
        terms = {"ideal": ideal,
                 "gain": float(finite_gain(ideal, self.y(temperature_c), self.a0_db(temperature_c), self.beta))}
        terms.update({name: float(step(temperature_c)) for name, step in self.steps.items()})
        return terms

    def vref(self, temperature_c, code):
        return sum(self.terms(temperature_c, code).values())

    def curve(self, code, temperatures_c):
        return np.array([self.vref(t, code) for t in temperatures_c])

    def drift(self, code, low=0.0, high=85.0):
        """vref at high less vref at low, signed."""
        return self.vref(high, code) - self.vref(low, code)

    def noise_v(self, temperature_c, code):
        _, _, cf, total = plate_capacitances(self.parameters["capacitance_f"], code)
        return ktc_noise_v(temperature_c, total, cf, self.parameters["capacitance_f"]["vref"])


def best_code(drift_by_code):
    """The code whose drift is least in magnitude; of two equal, the lower."""
    if not drift_by_code:
        raise ModelInputError("no codes to choose from")
    return min(sorted(drift_by_code), key=lambda code: abs(drift_by_code[code]))


def predict(reference, corner_temperature_c, codes=CODES, low=0.0, high=85.0):
    """The code that drifts least from low to high, and what the model says of vref there.

    The transistors check the code by its drift between the two ends of the range, so the model
    picks by the same figure. Its box TC over the seven temperatures is printed beside it.
    """
    drift = {code: reference.drift(code, low, high) for code in codes}
    code = best_code(drift)
    box = {each: box_tc_ppm(TC_TEMPERATURES, reference.curve(each, TC_TEMPERATURES)) for each in codes}
    terms = reference.terms(corner_temperature_c, code)
    return {
        "best_code": code,
        "model_vref_v": sum(terms.values()),
        "model_drift_mv": drift[code] * 1e3,
        "model_box_tc_ppm": box[code],
        "model_gain_mv": terms["gain"] * 1e3,
        "model_gain_error_mv": abs(terms["gain"]) * 1e3,
        "model_s3_mv": terms["s3"] * 1e3,
        "model_held_input_mv": terms["held_input"] * 1e3,
        "model_input_coupling_mv": terms["input_coupling"] * 1e3,
        "model_hold_mv": terms["hold"] * 1e3,
        "model_remainder_mv": terms["remainder"] * 1e3,
        "model_ktc_noise_mv": reference.noise_v(high, code) * 1e3,
        "drift_by_code": drift,
        "box_tc_by_code": box,
    }
