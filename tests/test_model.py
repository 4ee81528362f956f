"""The error model's terms against known answers, and its parameter checks."""

import copy
import json
import math

import numpy as np
import pytest

from model import vref_model as vm

TEMPERATURES = [0, 14, 27, 42, 56, 70, 85]
SC_TEMPERATURES = [0, 42, 85]
EMITTER_TEMPERATURES = [0, 85]
UNIT = 8e-15


def ideal_parameters(eta=3.5, cb0_units=62):
    """A reference whose SC core is perfect: steps of zero and a very large gain."""
    kelvin = np.array(TEMPERATURES) + vm.ZERO_C
    vbe8 = vm.vbe_form(kelvin, 1.17, 0.80, eta)
    dvbe = vm.BOLTZMANN * kelvin / vm.CHARGE * math.log(8)
    flat = lambda value: [value] * len(SC_TEMPERATURES)
    at_bench = lambda values: list(np.interp(SC_TEMPERATURES, TEMPERATURES, values))
    at_ends = lambda values: list(np.interp(EMITTER_TEMPERATURES, TEMPERATURES, values))
    capacitors = {"vbe": cb0_units * UNIT, "ca": 10 * UNIT, "cf": 21 * UNIT, "tp0": UNIT, "tp1": 2 * UNIT,
                  "tp2": 4 * UNIT, "tp3": 8 * UNIT, "total": 110 * UNIT, "vref": 1.5e-12, "wire_x": 0.0}
    out = list(vm.charge_sum(np.array(at_bench(vbe8)), np.array(at_bench(vbe8 - dvbe)), 10 * UNIT, (cb0_units + 8) * UNIT, 21 * UNIT))
    return {
        "temperatures_c": TEMPERATURES,
        "vbe8_v": list(vbe8),
        "vbe1_v": list(vbe8 - dvbe),
        "vcm_v": [0.4] * len(TEMPERATURES),
        "a0_db": [300.0] * len(TEMPERATURES),
        "sc_code": 8,
        "sc_temperatures_c": SC_TEMPERATURES,
        "sc_dy_s7_v": flat(0.0), "sc_y1_v": flat(0.4), "sc_x1_v": flat(0.4), "sc_x1s_v": flat(0.4),
        "sc_y2_v": flat(0.4), "sc_x2_v": flat(0.4), "sc_vbe8_v": at_bench(vbe8), "sc_vbe1_v": at_bench(vbe8 - dvbe),
        "sc_out_v": out, "sc_vref_v": out,
        "emitter_codes": [0, 15], "emitter_temperatures_c": EMITTER_TEMPERATURES,
        "clock_vbe8_v": [at_ends(vbe8)] * 2, "clock_vbe1_v": [at_ends(vbe8 - dvbe)] * 2,
        "capacitance_f": capacitors,
    }


def drift_zero_code(parameters):
    """The CB, in units, at which CA·VBE8 + CB·ΔVBE has equal values at 0 and 85 C."""
    vbe8 = np.array(parameters["vbe8_v"])
    dvbe = vbe8 - np.array(parameters["vbe1_v"])
    capacitors = parameters["capacitance_f"]
    ca, cb0 = capacitors["ca"] / UNIT, capacitors["vbe"] / UNIT
    return ca * (vbe8[0] - vbe8[-1]) / (dvbe[-1] - dvbe[0]) - cb0


# terms

def test_vbe_fit_recovers_a_known_curve():
    kelvin = np.array(TEMPERATURES) + vm.ZERO_C
    values = vm.vbe_form(kelvin, 1.17, 0.72, 3.5)
    fit = vm.vbe_fit(TEMPERATURES, values)
    assert fit(27) == pytest.approx(0.72, abs=1e-9)
    assert fit(63.5) == pytest.approx(vm.vbe_form(63.5 + vm.ZERO_C, 1.17, 0.72, 3.5), abs=1e-9)


def test_vbe_fit_sees_the_curvature_sign():
    kelvin = np.array(TEMPERATURES) + vm.ZERO_C
    bowed = vm.vbe_fit(TEMPERATURES, vm.vbe_form(kelvin, 1.17, 0.72, 3.5))
    straight = vm.vbe_fit(TEMPERATURES, vm.vbe_form(kelvin, 1.17, 0.72, 0.0))
    # a positive eta bows VBE above its chord in the middle of the range
    chord = (bowed(0) + bowed(85)) / 2
    assert bowed(42.5) > chord + 1e-4
    assert straight(42.5) == pytest.approx((straight(0) + straight(85)) / 2, abs=2e-5)


def test_charge_sum_known_answer():
    assert vm.charge_sum(0.7, 0.65, 1.0, 2.0, 4.0) == pytest.approx((0.7 + 2 * 0.05) / 4)
    # CB carries the difference of the two VBEs, not VBE1 itself
    assert vm.charge_sum(0.7, 0.75, 1.0, 2.0, 4.0) == pytest.approx((0.7 - 2 * 0.05) / 4)


def test_finite_gain_known_answer_and_sign():
    # beta 0.2 and 60 dB: a loop gain of 200, and out above y pulls the output down
    assert vm.finite_gain(0.6, 0.4, 60.0, 0.2) == pytest.approx(-1e-3)
    assert vm.finite_gain(0.4, 0.6, 60.0, 0.2) == pytest.approx(1e-3)
    assert vm.finite_gain(0.6, 0.4, 66.0206, 0.2) == pytest.approx(-0.5e-3, rel=1e-4)


def test_plate_capacitances_follow_the_code_bits():
    capacitors = ideal_parameters()["capacitance_f"]
    ca, cb, cf, total = vm.plate_capacitances(capacitors, 5)
    assert cb == pytest.approx(67 * UNIT)
    assert (ca, cf, total) == (10 * UNIT, 21 * UNIT, 110 * UNIT)
    assert vm.plate_capacitances(capacitors, 10)[1] == pytest.approx(72 * UNIT)


def test_core_steps_known_answer():
    parameters = ideal_parameters()
    beta = 21 / 110
    parameters["sc_x1s_v"] = [0.4 + 50e-6] * 3
    parameters["sc_y2_v"] = [0.4 - 20e-6] * 3
    parameters["sc_x2_v"] = [0.4 - 20e-6 + 10e-6] * 3
    parameters["sc_vref_v"] = [value + 0.4e-3 for value in parameters["sc_out_v"]]
    steps = vm.core_steps(vm.check_parameters(parameters))
    assert steps["s3"][0] == pytest.approx(-50e-6 / beta)
    assert steps["held_input"][0] == pytest.approx(-20e-6 / beta)
    assert steps["input_difference"][0] == pytest.approx(10e-6 / beta)
    assert steps["hold"][0] == pytest.approx(0.4e-3)
    # the output did not move, so the remainder takes back what x's readings claim
    assert steps["remainder"][0] == pytest.approx(60e-6 / beta)


def test_the_remainder_is_what_x_leaves_of_the_bench_output():
    parameters = ideal_parameters()
    parameters["sc_out_v"] = [value - 0.15e-3 for value in parameters["sc_out_v"]]
    parameters["sc_vref_v"] = list(parameters["sc_out_v"])
    steps = vm.core_steps(vm.check_parameters(parameters))
    assert steps["remainder"] == pytest.approx([-0.15e-3] * 3, abs=1e-12)
    assert steps["s3"] == pytest.approx([0.0] * 3, abs=1e-12)


def test_the_steps_add_up_to_the_charge_on_x():
    parameters = ideal_parameters()
    parameters["sc_x1s_v"] = [0.4 + 30e-6] * 3
    parameters["sc_y2_v"] = [0.4 - 50e-6] * 3
    parameters["sc_x2_v"] = [0.4 - 70e-6] * 3
    steps = vm.core_steps(vm.check_parameters(parameters))
    total = steps["s3"] + steps["held_input"] + steps["input_difference"]
    assert total[0] == pytest.approx((-70e-6 - 30e-6) * 110 / 21)


def test_ktc_noise_known_answer():
    kt = vm.BOLTZMANN * 300.15
    expected = math.sqrt(kt * 1e-12 / (0.2e-12) ** 2 + kt / 1e-12)
    assert vm.ktc_noise_v(27.0, 1e-12, 0.2e-12, 1e-12) == pytest.approx(expected)
    assert vm.ktc_noise_v(27.0, 1e-12, 0.2e-12, 1e-12) == pytest.approx(0.331e-3, rel=1e-2)


def test_box_tc_known_answer():
    assert vm.box_tc_ppm([0, 85], [0.6, 0.6 + 0.6 * 85e-6]) == pytest.approx(1 / (1 + 42.5e-6), rel=1e-6)


# choosing a code

@pytest.mark.parametrize("drift, expected", [({3: 1.0, 4: 2.0}, 3), ({3: 2.0, 4: 1.0}, 4),
                                             ({4: 2.0, 3: 1.0}, 3), ({9: 5.0, 2: 5.0}, 2),
                                             ({6: -0.3, 7: 0.5}, 6), ({7: 0.5, 6: -0.3}, 6),
                                             ({6: -0.5, 7: 0.3}, 7), ({7: -0.4, 6: 0.4}, 6)])
def test_best_code_takes_the_least_drift_in_magnitude_in_either_order(drift, expected):
    assert vm.best_code(drift) == expected


def test_best_code_needs_codes():
    with pytest.raises(vm.ModelInputError):
        vm.best_code({})


@pytest.mark.parametrize("shift_units", [-3, 2])
def test_predict_finds_the_drift_zero_code(shift_units):
    parameters = ideal_parameters(eta=0.0, cb0_units=62 + shift_units)
    reference = vm.Reference(parameters)
    expected = round(drift_zero_code(ideal_parameters(eta=0.0)) - shift_units)
    figures = vm.predict(reference, 27.0)
    assert figures["best_code"] == expected
    assert abs(figures["drift_by_code"][expected]) < min(abs(figures["drift_by_code"][expected - 1]),
                                                         abs(figures["drift_by_code"][expected + 1]))
    assert figures["model_drift_mv"] == pytest.approx(figures["drift_by_code"][expected] * 1e3)
    assert figures["box_tc_by_code"][expected] < min(figures["box_tc_by_code"][expected - 1],
                                                     figures["box_tc_by_code"][expected + 1])


def test_predict_picks_by_drift_where_the_box_tc_would_pick_the_other():
    # Zero drift at 6.55 codes, under a bow that is nil at both ends and peaks near 49 C: code 7
    # drifts least, while the seven-point box TC, which sees the bow's late peak, is least at code 6.
    reference = vm.Reference(ideal_parameters(eta=0.0))
    slope = 0.87e-3 / 85
    zero = 6.55

    def curve(code, temperatures):
        share = np.asarray(temperatures, dtype=float) / 85
        return 0.6 + (code - zero) * slope * 85 * share + 2e-3 * share * (1 - share ** 2)

    reference.curve = curve
    reference.drift = lambda code, low=0.0, high=85.0: float(curve(code, [high])[0] - curve(code, [low])[0])
    figures = vm.predict(reference, 27.0, codes=range(5, 10))
    assert figures["best_code"] == 7
    assert figures["box_tc_by_code"][6] < figures["box_tc_by_code"][7]


def test_predict_stays_within_the_codes_it_is_given():
    reference = vm.Reference(ideal_parameters(eta=0.0))
    code = vm.predict(reference, 27.0)["best_code"]
    assert vm.predict(reference, 27.0, codes=range(code + 2, 16))["best_code"] == code + 2


def test_predicted_vref_is_the_charge_sum_when_the_core_is_perfect():
    parameters = ideal_parameters()
    reference = vm.Reference(parameters)
    figures = vm.predict(reference, 27.0)
    code = figures["best_code"]
    vbe8, vbe1 = reference.emitter(27.0, code)
    ca, cb, cf, _ = vm.plate_capacitances(parameters["capacitance_f"], code)
    assert figures["model_vref_v"] == pytest.approx(vm.charge_sum(vbe8, vbe1, ca, cb, cf), abs=1e-9)


def test_the_clocked_emitter_stage_moves_the_fit():
    parameters = ideal_parameters()
    plain = vm.Reference(parameters)
    parameters["clock_vbe1_v"] = [[value + 0.2e-3 for value in curve] for curve in parameters["clock_vbe1_v"]]
    moved = vm.Reference(parameters)
    # VBE1 up 0.2 mV at every bench temperature and code: delta VBE falls by as much under CB
    _, cb, cf, _ = vm.plate_capacitances(parameters["capacitance_f"], 8)
    assert moved.vref(27, 8) - plain.vref(27, 8) == pytest.approx(-cb / cf * 0.2e-3, rel=1e-6)


@pytest.mark.parametrize("code", [0, 5, 12, 15])
def test_the_emitter_stage_is_taken_between_its_codes_by_cb(code):
    parameters = ideal_parameters()
    plain = vm.Reference(parameters)
    parameters["clock_vbe1_v"][1] = [value + 0.3e-3 for value in parameters["clock_vbe1_v"][1]]
    moved = vm.Reference(parameters)
    capacitors = parameters["capacitance_f"]
    cb = lambda each: vm.plate_capacitances(capacitors, each)[1]
    share = (cb(code) - cb(0)) / (cb(15) - cb(0))
    assert moved.emitter(42, code)[1] - plain.emitter(42, code)[1] == pytest.approx(0.3e-3 * share, abs=1e-9)


def test_measured_vbe_moves_the_fit():
    parameters = ideal_parameters()
    plain = vm.Reference(parameters)
    measured = {"vbe8": {0.0: plain.vbe8(0) + 1e-3, 85.0: plain.vbe8(85) + 1e-3},
                "vbe1": {0.0: plain.vbe1(0) + 1e-3, 85.0: plain.vbe1(85) + 1e-3}}
    moved = vm.Reference(parameters, measured, search_code=8)
    # VBE8 up 1 mV and delta VBE unchanged: vref moves by CA/CF of it
    assert moved.vref(42, 8) - plain.vref(42, 8) == pytest.approx(10 / 21 * 1e-3, rel=1e-6)


@pytest.mark.parametrize("search_code, code", [(8, 3), (3, 8)])
def test_measured_vbe_is_carried_to_other_codes_by_the_emitter_stage(search_code, code):
    parameters = ideal_parameters()
    parameters["clock_vbe1_v"][1] = [value + 0.3e-3 for value in parameters["clock_vbe1_v"][1]]
    plain = vm.Reference(parameters)
    measured = {name: {t: plain.emitter(t, search_code)[index] for t in (0.0, 85.0)}
                for index, name in enumerate(("vbe8", "vbe1"))}
    run = vm.Reference(parameters, measured, search_code=search_code)
    # the run saw exactly what the blocks give at its code, so every code agrees with the blocks
    assert run.emitter(42, code)[1] == pytest.approx(plain.emitter(42, code)[1], abs=1e-7)
    assert run.emitter(42, code)[1] != pytest.approx(plain.emitter(42, search_code)[1], abs=1e-6)


def test_measured_vbe_needs_its_code():
    parameters = ideal_parameters()
    measured = {"vbe8": {0.0: 0.75, 85.0: 0.66}, "vbe1": {0.0: 0.70, 85.0: 0.59}}
    with pytest.raises(vm.ModelInputError):
        vm.Reference(parameters, measured)
    with pytest.raises(vm.ModelInputError):
        vm.Reference(parameters, measured, search_code=16)


def test_gain_term_known_answer():
    parameters = ideal_parameters()
    parameters["a0_db"] = [60.0] * len(TEMPERATURES)
    terms = vm.Reference(parameters).terms(27, 8)
    beta = 21 / 110
    assert terms["gain"] == pytest.approx((0.4 - terms["ideal"]) / (beta * 1000), rel=1e-6)
    # the bench saw no input move, so the coupling term carries the rest
    bench_out = float(vm.smooth(SC_TEMPERATURES, parameters["sc_out_v"])(27))
    assert terms["input_coupling"] == pytest.approx(-(0.4 - bench_out) / (beta * 1000), rel=1e-3)


def test_a_lower_bench_output_lowers_vref_at_every_code():
    parameters = ideal_parameters()
    before = vm.Reference(copy.deepcopy(parameters))
    parameters["sc_out_v"] = [value - 0.2e-3 for value in parameters["sc_out_v"]]
    parameters["sc_vref_v"] = list(parameters["sc_out_v"])
    after = vm.Reference(parameters)
    for code in (0, 8, 15):
        assert after.vref(27, code) - before.vref(27, code) == pytest.approx(-0.2e-3, rel=1e-6)


def test_an_input_move_on_the_bench_only_splits_the_core_term():
    parameters = ideal_parameters()
    before = vm.Reference(copy.deepcopy(parameters))
    parameters["sc_x2_v"] = [0.4 - 0.2e-3] * 3
    after = vm.Reference(parameters)
    assert after.vref(27, 8) == pytest.approx(before.vref(27, 8), abs=1e-12)
    assert after.terms(27, 8)["input_coupling"] - before.terms(27, 8)["input_coupling"] == pytest.approx(
        -0.2e-3 * 110 / 21, rel=1e-6)


def test_the_model_gives_the_core_bench_output_at_its_code():
    parameters = ideal_parameters()
    parameters["sc_x1s_v"] = [0.4 + 30e-6, 0.4 + 25e-6, 0.4 + 20e-6]
    parameters["sc_out_v"] = [value - shift for value, shift in zip(parameters["sc_out_v"], (0.3e-3, 0.2e-3, 0.1e-3))]
    parameters["sc_vref_v"] = [value + 0.5e-3 for value in parameters["sc_out_v"]]
    reference = vm.Reference(parameters)
    for temperature, expected in zip(SC_TEMPERATURES, parameters["sc_vref_v"]):
        assert reference.vref(temperature, 8) == pytest.approx(expected, abs=1e-9)


# parameter files

def test_load_parameters_reads_a_good_file(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(ideal_parameters()))
    assert vm.load_parameters(path)["sc_code"] == 8


def test_load_parameters_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(vm.ModelInputError):
        vm.load_parameters(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"temperatures_c": [0, 42')
    with pytest.raises(vm.ModelInputError):
        vm.load_parameters(garbled)


@pytest.mark.parametrize("change", [
    lambda p: p.pop("vbe8_v"),
    lambda p: p.pop("capacitance_f"),
    lambda p: p["capacitance_f"].pop("cf"),
    lambda p: p["vbe1_v"].pop(),
    lambda p: p["a0_db"].__setitem__(2, float("nan")),
    lambda p: p["sc_out_v"].__setitem__(0, "0.6"),
    lambda p: p.__setitem__("sc_code", 16),
    lambda p: p.__setitem__("temperatures_c", [85, 0, 27, 14, 42, 56, 70]),
    lambda p: p["capacitance_f"].__setitem__("ca", 0.0),
    lambda p: p.__setitem__("emitter_codes", [8, 8]),
    lambda p: p.__setitem__("emitter_codes", [0]),
    lambda p: p["clock_vbe1_v"].pop(),
    lambda p: p["clock_vbe8_v"][0].pop(),
    lambda p: p.__setitem__("emitter_temperatures_c", [85, 0]),
])
def test_check_parameters_rejects_a_bad_set(change):
    parameters = copy.deepcopy(ideal_parameters())
    change(parameters)
    with pytest.raises(vm.ModelInputError):
        vm.check_parameters(parameters)


# the decks' entry

def test_deck_code_reads_search_records_and_the_corner_temperature(tmp_path):
    from model import deck_code
    found = deck_code.search_records(["0:search_0c.txt", "85:search_85c.txt"])
    assert found == [(0.0, deck_code.Path("search_0c.txt")), (85.0, deck_code.Path("search_85c.txt"))]
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt\n.option seed=1\n.temp 85\n.param vdd=1.32\n")
    assert deck_code.corner_temperature(deck) == 85.0


@pytest.mark.parametrize("arguments", [[], ["0:search_0c.txt"], ["x:search.txt", "85:b.txt"], ["0:", "85:b.txt"],
                                       ["0:a.txt", "0:b.txt"]])
def test_deck_code_rejects_unreadable_records(arguments):
    from model import deck_code
    with pytest.raises(vm.ModelInputError):
        deck_code.search_records(arguments)


def test_deck_code_refuses_records_of_two_codes_or_temperatures_that_did_not_take(tmp_path, monkeypatch):
    from model import deck_code
    readings = {"cold": (0.755, 0.705, 8), "hot": (0.660, 0.594, 8), "other": (0.660, 0.594, 7),
                "flat": (0.750, 0.700, 8)}
    monkeypatch.setattr(deck_code.records, "emitter_readings", lambda path, timing: readings[str(path)])
    measured, code = deck_code.measured_points([(0.0, "cold"), (85.0, "hot")], None)
    assert code == 8 and measured["vbe1"] == {0.0: 0.705, 85.0: 0.594}
    with pytest.raises(vm.ModelInputError):
        deck_code.measured_points([(0.0, "cold"), (85.0, "other")], None)
    with pytest.raises(vm.ModelInputError):
        deck_code.measured_points([(0.0, "cold"), (85.0, "flat")], None)


def test_deck_code_needs_a_temperature_line(tmp_path):
    from model import deck_code
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt\n.param vdd=1.2\n")
    with pytest.raises(vm.ModelInputError):
        deck_code.corner_temperature(deck)


def test_deck_code_search_needs_the_blocks_of_the_same_run(tmp_path):
    from model import deck_code
    with pytest.raises(vm.ModelInputError):
        deck_code.block_parameters(tmp_path)
    (tmp_path / "model_parameters.json").write_text(json.dumps(ideal_parameters()))
    assert deck_code.block_parameters(tmp_path)["sc_code"] == 8
