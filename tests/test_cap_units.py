"""The capacitor array's unit counts, and decks that measure the array rather than count it."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
UNITS = {"cap_unit": 1, "cap_quad": 4}


def array_units(text):
    """Units of cap_cmim between x and each other port of cap_array, and CY's units on y."""
    body = re.search(r"^\.subckt cap_array .*?^\.ends", text, re.S | re.M)
    if body is None:
        raise ValueError("no cap_array subcircuit")
    counts = {}
    for line in body.group(0).splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        if len(fields) != 4 or fields[3] not in UNITS:
            raise ValueError(f"unexpected instance: {line}")
        top, bottom = fields[1], fields[2]
        if top == "y" and bottom == "vss":
            bottom = "cy"
        elif top != "x":
            raise ValueError(f"top plate not on x: {line}")
        counts[bottom] = counts.get(bottom, 0) + UNITS[fields[3]]
    return counts


def deck_units(text):
    found = dict(re.findall(r"^\.csparam\s+(\w+_units)\s*=\s*(\d+)\s*$", text, re.M))
    return {name: int(value) for name, value in found.items()}


def test_parser_counts_a_known_array():
    text = ".subckt cap_array x vbe ca\nXA1 x ca cap_quad\nXA2 x ca cap_unit\nXB1 x vbe cap_unit\n.ends cap_array\n"
    assert array_units(text) == {"ca": 5, "vbe": 1}


def test_parser_rejects_a_stray_instance():
    with pytest.raises(ValueError):
        array_units(".subckt cap_array x ca\nXA1 ca x cap_quad\n.ends\n")
    with pytest.raises(ValueError):
        array_units(".subckt other x ca\n.ends\n")


def test_parser_counts_cy_apart():
    text = ".subckt cap_array x y vss ca\nXA1 x ca cap_quad\nXY1 y vss cap_quad\nXY2 y vss cap_unit\n.ends\n"
    assert array_units(text) == {"ca": 4, "cy": 5}


def test_cy_matches_the_total_on_x():
    counts = array_units((ROOT / "spice" / "cap_array.spice").read_text())
    on_x = sum(units for port, units in counts.items() if port != "cy")
    assert counts["cy"] == on_x == 102


def test_trim_units_are_binary():
    counts = array_units((ROOT / "spice" / "cap_array.spice").read_text())
    assert [counts[f"tp{bit}"] for bit in range(4)] == [1, 2, 4, 8]


def test_no_deck_states_the_unit_counts():
    # the decks measure the array, wiring included, rather than count its units
    for deck in sorted((ROOT / "benches").rglob("*.sp*")):
        assert not deck_units(deck.read_text()), deck.name
