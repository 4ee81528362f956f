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


def test_the_header_drops_the_mismatch_draw_on_request(tmp_path):
    header = tmp_path / "run.sp"
    header.write_text("* run\n.lib models.lib mos_tt_mismatch\n.lib res.lib res_typ_mismatch\n.lib hbt.lib hbt_typ\n"
                      ".temp 27\n.include cells.spice\n")
    drawn = blocks.header_text(header)
    plain = blocks.header_text(header, mismatch=False)
    assert "mos_tt_mismatch" in drawn and "res_typ_mismatch" in drawn
    assert ".lib models.lib mos_tt\n" in plain + "\n" and ".lib res.lib res_typ\n" in plain + "\n"
    assert "_mismatch" not in plain and ".lib hbt.lib hbt_typ" in plain
    assert blocks.is_sample(header)
    header.write_text("* run\n.lib models.lib mos_tt\n.temp 27\n.include cells.spice\n")
    assert not blocks.is_sample(header)


def test_the_block_decks_instantiate_the_core_and_the_shared_fixture():
    core = blocks.sc_deck(0.6)
    assert "vref_core\n" in core and "XCORE vdd 0 vdd vdd t0 t1 t2 t3 p1 p1e p1y p2 hold i8 i1 bias_ok vref vref_core" in core
    for deck in (blocks.emitter_deck(), blocks.clocked_emitter_deck()):
        assert "benches/include/emitter_stage.spice" in deck and " emitter_stage\n" in deck
        assert "XROW" not in deck and "XBIAS" not in deck and "phase_drivers" not in deck


def test_the_clocked_decks_sample_the_last_frame_at_the_timing_edges():
    timing = blocks.seq_timing.read_timing()
    frame = timing.frame("fast", "steady")
    length = timing.seconds(frame.clocks)
    text = blocks.measures(timing, blocks.EMITTER_MEASURES, 2)
    p1e_at = blocks.nanoseconds(length + timing.seconds(frame.fall("p1e")) - 1e-9)
    hold_at = blocks.nanoseconds(length + timing.seconds(frame.fall("hold")) - 1e-9)
    assert f"meas tran vbe8 find v(vbe) at={p1e_at}" in text
    assert f"meas tran vbe1 find v(vbe) at={hold_at}" in text
