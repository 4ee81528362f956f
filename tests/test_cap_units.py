"""The capacitor array's unit counts, and decks that measure the array rather than count it."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
UNITS = {"cap_unit": 1, "cap_quad": 4}
UNIT_SIDE = 2.3e-6


def size(text):
    """A SPICE length such as 2.3u or 1.15e-6, in metres."""
    match = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)(u?)", text.lower())
    if match is None:
        raise ValueError(f"unreadable length {text}")
    return float(match.group(1)) * (1e-6 if match.group(2) else 1)


def mim_units(fields):
    """Units of a bare cap_cmim from its w and l, which must make a whole or a half unit."""
    values = dict(field.lower().split("=", 1) for field in fields if "=" in field)
    if set(values) != {"w", "l"}:
        raise ValueError(f"cap_cmim without exactly w and l: {' '.join(fields)}")
    units = size(values["w"]) * size(values["l"]) / UNIT_SIDE ** 2
    if abs(units * 2 - round(units * 2)) > 1e-6 or round(units * 2) == 0:
        raise ValueError(f"cap_cmim of {units:.4f} units: {' '.join(fields)}")
    return round(units * 2) / 2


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
        if len(fields) == 6 and fields[3] == "cap_cmim":
            units = mim_units(fields[4:])
        elif len(fields) == 4 and fields[3] in UNITS:
            units = UNITS[fields[3]]
        else:
            raise ValueError(f"unexpected instance: {line}")
        top, bottom = fields[1], fields[2]
        if top == "y" and bottom == "vss":
            bottom = "cy"
        elif top != "x":
            raise ValueError(f"top plate not on x: {line}")
        counts[bottom] = counts.get(bottom, 0) + units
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


def test_parser_counts_a_half_unit():
    text = (".subckt cap_array x y vss vbe\nXB1 x vbe cap_quad\nXB2 x vbe cap_cmim w=2.3u l=1.15u\n"
            "XY1 y vss cap_quad\nXY2 y vss cap_cmim W=2.3e-6 L=1.15e-6\n.ends\n")
    assert array_units(text) == {"vbe": 4.5, "cy": 4.5}


def test_parser_rejects_an_odd_size():
    for sizes in ("w=2.3u l=1.6u", "w=2.3u", "w=2.3u l=1.15u m=2", "w=2.3u l=abc"):
        text = f".subckt cap_array x vbe\nXB1 x vbe cap_cmim {sizes}\n.ends\n"
        with pytest.raises(ValueError):
            array_units(text)


def test_cb0_holds_its_half_unit():
    counts = array_units((ROOT / "spice" / "cap_array.spice").read_text())
    assert counts["vbe"] == 56.5


def test_cy_matches_the_total_on_x():
    counts = array_units((ROOT / "spice" / "cap_array.spice").read_text())
    on_x = sum(units for port, units in counts.items() if port != "cy")
    assert counts["cy"] == on_x == 101.5


def test_trim_units_are_binary():
    counts = array_units((ROOT / "spice" / "cap_array.spice").read_text())
    assert [counts[f"tp{bit}"] for bit in range(4)] == [1, 2, 4, 8]


def test_no_deck_states_the_unit_counts():
    # the decks measure the array, wiring included, rather than count its units
    for deck in sorted((ROOT / "benches").rglob("*.sp*")):
        assert not deck_units(deck.read_text()), deck.name
