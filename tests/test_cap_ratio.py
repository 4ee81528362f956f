import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import cap_ratio as cr  # noqa: E402
from test_cap_units import array_units  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UNIT = 8.6e-15


def write_caps(path, caps, imaginary=0.0):
    """A cap_ratio.txt as wrdata writes it from an AC plot: frequency, then real and imaginary columns."""
    names = list(caps)
    header = ["frequency"] + [name for name in names for _ in range(2)]
    row = [1e6] + [value for name in names for value in (caps[name], imaginary)]
    path.write_text(" ".join(header) + "\n" + " ".join(f"{value:.10e}" for value in row) + "\n")


def exact():
    return {"ca": 11 * UNIT, "cf": 19 * UNIT, "cb0": 56.5 * UNIT, "cx": 101.5 * UNIT, "cy": 101.5 * UNIT}


def test_unit_counts_match_the_schematic():
    counts = array_units((ROOT / "spice" / "cap_array.spice").read_text())
    assert (counts["ca"], counts["cf"], counts["vbe"]) == (cr.CA_UNITS, cr.CF_UNITS, cr.CB0_UNITS)


def test_the_half_unit_s_edges_show_in_the_cb0_error():
    # the kit's area and perimeter terms give the 2.3 x 1.15 um unit 0.511 of a 2.3 um square
    def mim(width, length):
        return 1.5e-15 * width * length + 40e-18 * 2 * (width + length)

    caps = exact()
    caps["cb0"] = (56 + mim(2.3, 1.15) / mim(2.3, 2.3)) * UNIT
    error = cr.ratio_errors(caps)["cb0_cf_error_pct"]
    assert error == pytest.approx(0.0196, abs=5e-4)


def test_exact_ratios_give_zero(tmp_path):
    write_caps(tmp_path / "cap_ratio.txt", exact())
    errors = cr.ratio_errors(cr.read_capacitances(tmp_path / "cap_ratio.txt"))
    assert all(value == pytest.approx(0, abs=1e-9) for value in errors.values())


def test_known_errors(tmp_path):
    caps = exact()
    caps["ca"] *= 1.002
    caps["cb0"] *= 0.995
    caps["cy"] *= 1.01
    write_caps(tmp_path / "cap_ratio.txt", caps)
    errors = cr.ratio_errors(cr.read_capacitances(tmp_path / "cap_ratio.txt"))
    assert errors["ca_cf_error_pct"] == pytest.approx(0.2, rel=1e-6)
    assert errors["cb0_cf_error_pct"] == pytest.approx(0.5, rel=1e-6)
    assert errors["cy_cx_error_pct"] == pytest.approx(1.0, rel=1e-6)


def test_errors_are_magnitudes_both_ways():
    high, low = exact(), exact()
    high["cf"] *= 1.003
    low["cf"] /= 1.003
    up, down = cr.ratio_errors(high), cr.ratio_errors(low)
    assert up["ca_cf_error_pct"] == pytest.approx(down["ca_cf_error_pct"], rel=1e-2)
    assert up["ca_cf_error_pct"] == pytest.approx(0.3, rel=1e-2)
    assert min(up.values()) >= 0 and min(down.values()) >= 0


def test_printed_figures(tmp_path):
    caps = exact()
    caps["cx"] *= 1.001
    write_caps(tmp_path / "cap_ratio.txt", caps)
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "cap_ratio.py")], capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, check=True)
    lines = dict(line.split(" = ") for line in result.stdout.splitlines() if "ratio_error_pct" not in line)
    assert float(lines["ca_ff"]) == pytest.approx(11 * UNIT * 1e15, rel=1e-5)
    assert float(lines["cy_cx_error_pct"]) == pytest.approx(0.0999, rel=1e-2)
    worst = [float(line.split(" = ")[1]) for line in result.stdout.splitlines() if line.startswith("ratio_error_pct")]
    assert len(worst) == 3 and max(worst) == pytest.approx(0.0999, rel=1e-2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(cr.MeasureError):
        cr.read_capacitances(tmp_path / "cap_ratio.txt")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "cap_ratio.py")], capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0


def test_garbled_inputs_fail(tmp_path):
    path = tmp_path / "cap_ratio.txt"
    caps = exact()
    del caps["cy"]
    write_caps(path, caps)
    with pytest.raises(cr.MeasureError, match="no column cy"):
        cr.read_capacitances(path)
    caps = exact()
    caps["cf"] = -caps["cf"]
    write_caps(path, caps)
    with pytest.raises(cr.MeasureError, match="positive"):
        cr.read_capacitances(path)
    write_caps(path, exact(), imaginary=1e-15)
    with pytest.raises(cr.MeasureError, match="not real"):
        cr.read_capacitances(path)
    path.write_text("frequency ca ca\n1e6 abc 0\n")
    with pytest.raises(cr.MeasureError):
        cr.read_capacitances(path)
    path.write_text("frequency ca ca\n")
    with pytest.raises(cr.MeasureError):
        cr.read_capacitances(path)
