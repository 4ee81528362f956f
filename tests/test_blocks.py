"""The model's block decks: their text, and the figures read back from ngspice's output."""

import pytest

from model import blocks


def test_figures_are_read_by_name_and_temperature():
    text = "noise\nmodel vbe8 0 0.751\nmodel vbe8 85 0.656\nmodel a0_db 27 75.7\n"
    figures = blocks.parse_figures(text, "emitter")
    assert figures == {"vbe8": {0.0: 0.751, 85.0: 0.656}, "a0_db": {27.0: 75.7}}


@pytest.mark.parametrize("text", ["model vbe8 0\n", "model vbe8 zero 0.7\n", "model vbe8 0 nan\n", "no figures\n"])
def test_garbled_or_missing_figures_fail(text):
    with pytest.raises(blocks.BlockError):
        blocks.parse_figures(text, "emitter")


def test_a_curve_needs_every_temperature():
    figures = {"vbe8": {float(t): 0.7 for t in blocks.TEMPERATURES}}
    assert blocks.by_temperature(figures, "vbe8", "emitter") == [0.7] * len(blocks.TEMPERATURES)
    del figures["vbe8"][42.0]
    with pytest.raises(blocks.BlockError):
        blocks.by_temperature(figures, "vbe8", "emitter")


def test_the_header_stops_before_the_cells(tmp_path):
    header = tmp_path / "run.sp"
    header.write_text("* run\n.lib models.lib mos_tt\n.temp 27\n.include cells.spice\nXTOP a b top\n")
    text = blocks.header_text(header)
    assert ".temp 27" in text and "cells.spice" not in text and "XTOP" not in text
    header.write_text("* run\n.temp 27\n.include cells.spice\n")
    with pytest.raises(blocks.BlockError):
        blocks.header_text(header)


def test_core_lines_come_from_vref_core():
    assert blocks.core_line("XCH").split()[1:3] == ["vref", "vss"]
    with pytest.raises(blocks.BlockError):
        blocks.core_line("XNOTHERE")


def test_the_capacitor_deck_prints_each_unit():
    deck = blocks.capacitor_deck([("xa1.xu1.xc1", "x", "ca"), ("x7", "x", "cf")])
    assert "@c.xcap.xa1.xu1.xc1.c1[capacitance]" in deck
    assert 'echo "model unit_x7 0 $&c"' in deck


def test_the_block_decks_need_the_kit_s_init(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(blocks.BlockError):
        blocks.run_deck("emitter", "", "* header", tmp_path / "cells.spice", tmp_path)
