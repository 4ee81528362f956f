"""core_start's measures, run by ngspice on waveforms with known answers."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "core_start.sp"

# the deck's probes, and the nets of the synthetic deck that stand in for them, named apart from
# the deck's own vectors
PROBES = {
    "@n.xlate.xcore.xbody.xfront.xrow.xu5.nsg13_lv_pmos[ids]": "v(probe_unit_late)",
    "@n.xramp.xcore.xbody.xfront.xrow.xu5.nsg13_lv_pmos[ids]": "v(probe_unit_ramp)",
    "@n.xmargin.xcore.xbody.xfront.xbias.xnf.nsg13_lv_nmos[ids]": "v(probe_sink)",
    "@n.xmargin.xcore.xbody.xfront.xbias.xpf.nsg13_lv_pmos[ids]": "v(probe_copy)",
    "v(xmargin.xcore.xbody.xfront.xbias.flow)": "v(probe_flow)",
    "v(xlate.en)": "v(probe_en_late)",
}

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on the PATH")


def deck_parts():
    text = BENCH.read_text()
    parameters = [line for line in text.splitlines() if line.startswith((".param", ".csparam"))]
    control = re.search(r"(?ms)^\.control$.*?^\.endc$", text).group(0)
    for probe, net in PROBES.items():
        assert probe in control, f"the deck no longer reads {probe}"
        control = control.replace(probe, net)
    return parameters, control


def run(tmp_path, sources):
    """The deck's measures over PWL sources {net: [(time, value), ...]}, as {figure: value}."""
    parameters, control = deck_parts()
    lines = ["core_start measures on known waveforms", ".param vdd=1.2", *parameters]
    for index, (net, points) in enumerate(sources.items()):
        pairs = " ".join(f"{time:g} {value:g}" for time, value in points)
        lines += [f"V{index} {net} 0 pwl({pairs})", f"R{index} {net} 0 1meg"]
    lines += [".tran 10n {tstop}", control, ".end"]
    deck = tmp_path / "measures.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def waveforms(ok_rise=0.9e-6, unit_rise=0.8e-6, copy=0.3e-6, sink=0.2e-6, flow_fall=5e-6):
    """A 1 us ramp to 1.2 V: bias_ok glitches at 0.30 us and rises for good at ok_rise, the unit
    passes 90 % at 0.6 us, dips and passes it for good at unit_rise, and flow falls at flow_fall."""
    ramp = [(0, 0), (1e-6, 1.2), (7e-6, 1.2)]
    return {
        "vdd": ramp,
        "vddr": ramp,
        "probe_en_late": [(0, 0), (1.2e-6, 0), (1.201e-6, 1.2), (7e-6, 1.2)],
        "bias_ok": [(0, 0), (1.5e-6, 0), (1.501e-6, 1.2), (7e-6, 1.2)],
        "bias_ok_ramp": [(0, 0), (0.3e-6, 0), (0.301e-6, 0.36), (0.35e-6, 0.42), (0.351e-6, 0),
                         (ok_rise, 0), (ok_rise + 1e-9, ok_rise / 1e-6 * 1.2), (1e-6, 1.2), (7e-6, 1.2)],
        "probe_unit_late": [(0, 0), (1.3e-6, 0), (1.6e-6, -1e-6), (7e-6, -1e-6)],
        "probe_unit_ramp": [(0, 0), (0.6e-6, -0.95e-6), (0.65e-6, -0.5e-6), (unit_rise - 0.1e-6, -0.5e-6),
                      (unit_rise + 0.1e-6, -1.3e-6), (1.2e-6, -1e-6), (7e-6, -1e-6)],
        "probe_flow": [(0, 0), (4e-6, 1.2), (flow_fall - 10e-9, 1.2), (flow_fall + 10e-9, 0), (7e-6, 0)],
        "probe_copy": [(0, 0), (4e-6, -copy), (7e-6, -copy)],
        "probe_sink": [(0, 0), (4e-6, sink), (7e-6, sink)],
    }


def test_known_answers(tmp_path):
    figures = run(tmp_path, waveforms())
    assert figures["unit_current_late_ua"] == pytest.approx(1.0, rel=1e-3)
    assert figures["bias_ok_us"] == pytest.approx(0.3, abs=2e-3)
    # the last rises count: bias_ok at 1.08 V, the unit through 0.9 uA at 0.96 V
    assert figures["ok_vdd_vs_unit90_pct"] == pytest.approx(112.5, abs=0.3)
    assert figures["qualify_margin_pct"] == pytest.approx(50.0, abs=0.5)


def test_order_of_the_rises_and_of_the_currents(tmp_path):
    figures = run(tmp_path, waveforms(ok_rise=0.8e-6, unit_rise=0.9e-6, copy=0.2e-6, sink=0.3e-6))
    assert figures["ok_vdd_vs_unit90_pct"] == pytest.approx(100 * 0.96 / 1.08, abs=0.3)
    assert figures["qualify_margin_pct"] == pytest.approx(-100 / 3, abs=0.5)


def test_a_flow_that_never_falls_gives_no_margin(tmp_path):
    figures = run(tmp_path, waveforms(flow_fall=8e-6))
    assert "ok_vdd_vs_unit90_pct" in figures
    assert "qualify_margin_pct" not in figures
