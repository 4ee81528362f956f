"""The array's units as a run drew them: listing, reading, group sums, and the model's use of them."""

import copy

import pytest

from model import array_capacitors as ac
from model import vref_model as vm
from test_model import UNIT, ideal_parameters

SCHEMATIC = """
.subckt cap_unit top bottom
XC1 top bottom cap_cmim w=2.3u l=2.3u
.ends cap_unit
.subckt cap_pair top bottom
XU1 top bottom cap_unit
XU2 top bottom cap_unit
.ends cap_pair
.subckt cap_array x y vbe ca cf tp0 tp1 tp2 tp3 vss
XA1 x ca cap_pair
XF1 x cf cap_pair
XF2 x cf cap_unit
XB1 x vbe cap_unit
XT0 x tp0 cap_unit
XT1 x tp1 cap_unit
XT2 x tp2 cap_unit
XT3 x tp3 cap_unit
XY1 y vss cap_pair
.ends cap_array
"""

EXTRACTED = """.subckt cap_array x y vbe ca cf tp0 tp1 tp2 tp3 vss
X0 vss vss cap_cmim l=2.3u w=2.3u
X1 x ca cap_cmim l=2.3u
+ w=2.3u
X2 x cf cap_cmim l=2.3u w=2.3u
X3 y vss cap_cmim l=2.3u w=2.3u
C1 x vss 1.2f
.ends
"""


def test_schematic_units_are_found_through_the_hierarchy():
    units = ac.array_units(SCHEMATIC)
    assert ("xa1.xu2.xc1", "x", "ca") in units
    assert ("xf2.xc1", "x", "cf") in units
    assert len(units) == 12


def test_a_bare_half_unit_is_found_and_summed():
    text = SCHEMATIC.replace("XB1 x vbe cap_unit", "XB1 x vbe cap_unit\nXB2 x vbe cap_cmim w=2.3u l=1.15u")
    units = ac.array_units(text)
    assert ("xb2", "x", "vbe") in units
    assert "@c.xcap.xb2.c1[capacitance]" in ac.probe_script("xcap", units, "units.txt")
    values = {path: UNIT * (0.5 if path == "xb2" else 1.0) for path, _, _ in units}
    sums = ac.group_sums(units, values)
    assert sums["vbe"] == pytest.approx(1.5 * UNIT)
    assert sums["total"] == pytest.approx(10.5 * UNIT)


def test_extracted_units_and_continuations():
    assert ac.array_units(EXTRACTED) == [("x0", "vss", "vss"), ("x1", "x", "ca"), ("x2", "x", "cf"),
                                        ("x3", "y", "vss")]


def test_a_missing_array_or_cell_fails():
    with pytest.raises(ac.ArrayError):
        ac.array_units(".subckt other a b\n.ends\n")
    with pytest.raises(ac.ArrayError):
        ac.array_units(".subckt cap_array x ca\nXA1 x ca cap_brick\n.ends\n")
    with pytest.raises(ac.ArrayError):
        ac.array_units(".subckt cap_array x ca\nC1 x ca 1f\n.ends\n")


def test_group_sums_known_answer():
    units = ac.array_units(SCHEMATIC)
    values = {path: UNIT * (1.01 if plus == "x" and minus == "cf" else 1.0) for path, plus, minus in units}
    sums = ac.group_sums(units, values)
    assert sums["cf"] == pytest.approx(3 * 1.01 * UNIT)
    assert sums["ca"] == pytest.approx(2 * UNIT)
    assert sums["total"] == pytest.approx((2 + 3 * 1.01 + 5) * UNIT)
    assert sums["cy"] == pytest.approx(2 * UNIT)


def test_probe_script_and_its_output_round_trip(tmp_path):
    units = ac.array_units(EXTRACTED)
    script = ac.probe_script("xtop.xcore.xbody.xcap", units, "units.txt")
    assert "@c.xtop.xcore.xbody.xcap.x1.c1[capacitance]" in script
    assert script.count("echo") == len(units) + 1
    output = tmp_path / "units.txt"
    output.write_text("units 4\n" + "".join(f"{path} 8.3e-15\n" for path, _, _ in units))
    assert ac.read_values(output, units)["x2"] == pytest.approx(8.3e-15)


@pytest.mark.parametrize("text", [
    "",                                                  # nothing read
    "units 3\nx0 8e-15\nx1 8e-15\nx2 8e-15\n",           # another count
    "units 4\nx0 8e-15\nx1 8e-15\nx2 8e-15\n",           # a unit missing
    "units 4\nx0 8e-15\nx1 8e-15\nx2 8e-15\nx3 nine\n",  # garbled
    "units 4\nx0 8e-15\nx1 0\nx2 8e-15\nx3 8e-15\n",     # no capacitance
])
def test_bad_probe_output_fails(tmp_path, text):
    output = tmp_path / "units.txt"
    output.write_text(text)
    with pytest.raises(ac.ArrayError):
        ac.read_values(output, ac.array_units(EXTRACTED))
    with pytest.raises(ac.ArrayError):
        ac.read_values(tmp_path / "absent.txt", ac.array_units(EXTRACTED))


def mim_of(parameters):
    caps = parameters["capacitance_f"]
    return {name: caps[name] for name in vm.MIM_GROUPS}


def test_the_run_s_units_move_vref_by_their_ratio():
    parameters = ideal_parameters()
    parameters["mim_f"] = mim_of(parameters)
    base = vm.Reference(parameters)
    same = vm.Reference(parameters, drawn=mim_of(parameters))
    assert same.vref(27, 8) == pytest.approx(base.vref(27, 8), abs=1e-12)
    drawn = mim_of(parameters)
    drawn["cf"] *= 1.01
    drawn["total"] += 0.01 * parameters["capacitance_f"]["cf"]
    moved = vm.Reference(parameters, drawn=drawn)
    assert moved.vref(27, 8) == pytest.approx(base.vref(27, 8) / 1.01, rel=1e-6)
    drawn = mim_of(parameters)
    drawn["ca"] *= 1.01
    drawn["total"] += 0.01 * parameters["capacitance_f"]["ca"]
    ca_share = parameters["capacitance_f"]["ca"] * vm.Reference(parameters).emitter(27, 8)[0] / parameters["capacitance_f"]["cf"]
    assert vm.Reference(parameters, drawn=drawn).vref(27, 8) - base.vref(27, 8) == pytest.approx(0.01 * ca_share, rel=1e-4)


def test_the_wiring_stays_when_the_units_change():
    parameters = ideal_parameters()
    parameters["capacitance_f"]["cf"] += 2 * UNIT
    parameters["mim_f"] = {name: value for name, value in mim_of(ideal_parameters()).items()}
    moved = vm.with_drawn_units(parameters["capacitance_f"], parameters["mim_f"], parameters["mim_f"])
    assert moved["cf"] == pytest.approx(parameters["capacitance_f"]["cf"])


def test_drawn_units_need_the_block_deck_s_own():
    with pytest.raises(vm.ModelInputError):
        vm.Reference(ideal_parameters(), drawn=mim_of(ideal_parameters()))
    parameters = ideal_parameters()
    parameters["mim_f"] = mim_of(parameters)
    bad = copy.deepcopy(mim_of(parameters))
    bad["cf"] = -1.0
    with pytest.raises(vm.ModelInputError):
        vm.Reference(parameters, drawn=bad)
    del bad["cf"]
    with pytest.raises(vm.ModelInputError):
        vm.Reference(parameters, drawn=bad)
