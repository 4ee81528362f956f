"""The two-sample noise estimate of top_noise."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import noise_estimate as estimate  # noqa: E402
from model import seq_timing  # noqa: E402


def one_pole(frequency, level, corner):
    return level / np.sqrt(1 + (frequency / corner) ** 2)


def write_raw(path, names, rows, complex_values=False, points=None):
    rows = np.asarray(rows)
    header = [
        "Title: test",
        "Plotname: test",
        f"Flags: {'complex' if complex_values else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows) if points is None else points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    if complex_values:
        values = np.empty(rows.shape[:1] + (2 * rows.shape[1],))
        values[:, 0::2] = rows.real
        values[:, 1::2] = rows.imag
    else:
        values = rows.astype(float)
    path.write_bytes(("\n".join(header) + "\n").encode() + values.astype("<f8").tobytes())


# difference of two samples


def test_one_pole_source_with_equal_opposite_transfers():
    # x(t) − x(t − Δ) of a one-pole process has variance 2σ²(1 − exp(−2π·fc·Δ)).
    corner, delay, level = 1e6, 250e-9, 1e-7
    frequency = np.logspace(1, 12, 2201)
    density = one_pole(frequency, level, corner)
    sigma_squared = level**2 * math.pi * corner / 2
    expected = 2 * sigma_squared * (1 - math.exp(-2 * math.pi * corner * delay))
    found = estimate.difference_variance(frequency, density, density, delay)
    assert found == pytest.approx(expected, rel=0.01)

    # the same transfers with equal signs add instead
    added = estimate.difference_variance(frequency, density, density, delay, cross=density**2)
    assert added == pytest.approx(2 * sigma_squared * (1 + math.exp(-2 * math.pi * corner * delay)), rel=0.01)


def test_white_band_on_a_coarse_grid_is_exact():
    # 2a²(B − sin(2πBΔ)/(2πΔ)) even when the weight turns many times between grid points
    band, delay, level = 100e6, 250e-9, 3e-8
    frequency = np.linspace(0, band, 11)
    density = np.full_like(frequency, level)
    expected = 2 * level**2 * (band - math.sin(2 * math.pi * band * delay) / (2 * math.pi * delay))
    assert estimate.difference_variance(frequency, density, density, delay) == pytest.approx(expected, rel=1e-9)


def test_phase_two_delayed_by_the_interval_cancels():
    # G1 = 1 and G2 = −exp(−j2πfΔ): both samples see the same instant of the source.
    band, delay, level = 20e6, 250e-9, 3e-8
    frequency = np.linspace(0, band, 2001)
    second = -np.exp(-2j * math.pi * frequency * delay)
    density = np.full_like(frequency, level)
    cross = level**2 * second
    found = estimate.difference_variance(frequency, density, density, delay, cross=cross)
    assert abs(found) < 1e-3 * 2 * level**2 * band


def test_unequal_transfers_keep_their_difference_at_low_frequency():
    frequency = np.linspace(0, 1e3, 101)
    first = np.full_like(frequency, 3e-8)
    second = np.full_like(frequency, 1e-8)
    # With no delay only (first − second)² remains.
    assert estimate.difference_variance(frequency, first, second, 0.0) == pytest.approx((2e-8) ** 2 * 1e3, rel=1e-9)
    assert estimate.difference_variance(frequency, second, first, 0.0) == pytest.approx((2e-8) ** 2 * 1e3, rel=1e-9)


def test_bad_spectra_fail():
    frequency = np.array([1.0, 2.0, 3.0])
    with pytest.raises(estimate.RecordError):
        estimate.difference_variance(frequency, np.array([1.0, -1.0, 1.0]), np.ones(3), 1e-6)
    with pytest.raises(estimate.RecordError):
        estimate.spectral_integral(np.array([1.0, 3.0, 2.0]), np.ones(3))
    with pytest.raises(estimate.RecordError):
        estimate.spectral_integral(np.array([1.0]), np.ones(1))


# worst of the modes


def test_worst_in_both_orders():
    assert estimate.worst({"fast": 1.2, "slow_85c": 1.9}) == ("slow_85c", 1.9)
    assert estimate.worst({"slow_85c": 1.9, "fast": 1.2}) == ("slow_85c", 1.9)


def test_worst_fails_on_a_missing_or_garbled_figure():
    with pytest.raises(estimate.RecordError):
        estimate.worst({})
    with pytest.raises(estimate.RecordError):
        estimate.worst({"fast": 1.2, "slow": float("nan")})
    with pytest.raises(estimate.RecordError):
        estimate.worst({"fast": "1.2"})


# timing


def test_sample_interval_from_the_sequencer():
    delays = estimate.sample_interval(seq_timing.read_timing())
    assert delays["fast"] == pytest.approx(250e-9)
    assert delays["slow"] == pytest.approx(5e-6)


def test_sample_interval_follows_the_decode(tmp_path):
    text = (ROOT / "rtl" / "vref_seq.sv").read_text()
    for old, new in (("FAST_SLOT = 25;", "FAST_SLOT = 20;"), ("SLOW_SLOT = 500;", "SLOW_SLOT = 400;"),
                     ("p1e_next  = position_next < slot_next - 3;", "p1e_next  = position_next < slot_next - 4;"),
                     ("&& position_next < 2 * slot_next - 3;", "&& position_next < 2 * slot_next - 2;")):
        assert old in text
        text = text.replace(old, new)
    rtl = tmp_path / "vref_seq.sv"
    rtl.write_text(text)
    delays = estimate.sample_interval(seq_timing.read_timing(rtl))
    assert delays["fast"] == pytest.approx(22e-8)
    assert delays["slow"] == pytest.approx(402e-8)


def test_sample_interval_fails_without_the_sequencer(tmp_path):
    rtl = tmp_path / "vref_seq.sv"
    rtl.write_text("localparam int FAST_SLOT = 25;\n")
    with pytest.raises(seq_timing.TimingError):
        seq_timing.read_timing(rtl)
    with pytest.raises(seq_timing.TimingError):
        seq_timing.clock_frequency(".model clock100 d_osc cntl_array=[0 1] freq_array=[100meg 50meg]")


# records


def test_raw_files_round_trip(tmp_path):
    real = tmp_path / "real.raw"
    write_raw(real, ["frequency", "onoise_spectrum"], [[1.0, 2.0], [10.0, 3.0]])
    names, data = estimate.read_raw(real)
    assert names == ["frequency", "onoise_spectrum"]
    assert data[1, 1] == 3.0

    complex_file = tmp_path / "complex.raw"
    write_raw(complex_file, ["frequency", "v(vref)"], np.array([[1.0, 1 - 2j], [10.0, -3j]]), complex_values=True)
    names, data = estimate.read_raw(complex_file)
    assert data[0, 1] == 1 - 2j
    assert data[1, 1] == -3j


def test_raw_files_that_are_missing_or_cut_fail(tmp_path):
    with pytest.raises(estimate.RecordError):
        estimate.read_raw(tmp_path / "absent.raw")
    cut = tmp_path / "cut.raw"
    write_raw(cut, ["frequency", "onoise_spectrum"], [[1.0, 2.0]], points=2)
    with pytest.raises(estimate.RecordError):
        estimate.read_raw(cut)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: test\nNo. Variables: two\nVariables:\n")
    with pytest.raises(estimate.RecordError):
        estimate.read_raw(garbled)


def test_leaves_skip_totals_and_keep_repeated_names():
    names = [
        "frequency",
        "onoise_spectrum",
        "onoise_n.xcore.xbody.xota.xm1.nsg13_lv_pmos",
        "onoise_n.xcore.xbody.xota.xm1.nsg13_lv_pmos_flicker",
        "onoise_n.xcore.xbody.xota.xm1.nsg13_lv_pmos_flicker",
        "onoise_n.xcore.xbody.xota.xm1.nsg13_lv_pmos_idid",
        "onoise_q.xcore.xbody.xfront.xrow.xq.qnpn13g2",
        "onoise_q.xcore.xbody.xfront.xrow.xq.qnpn13g2_ic",
        "onoise_n.xcore.xbody.xsw.xs3n.nsg13_lv_nmos_idid",
    ]
    assert estimate.leaves(names) == [3, 4, 5, 7, 8]
    assert [estimate.block(names[index]) for index in (3, 7, 8)] == ["ota", "emitter", "x_switch"]


def test_generators_that_do_not_add_up_fail():
    names = ["frequency", "onoise_spectrum", "onoise_a", "onoise_b"]
    good = np.array([[1.0, 5.0, 3.0, 4.0]])
    estimate.check_sum(names, good, "good")
    with pytest.raises(estimate.RecordError):
        estimate.check_sum(names, np.array([[1.0, 10.0, 3.0, 4.0]]), "bad")


# operating points: x, y, out, vcm and vref at the working levels of phase 1 and phase 2
WORKING = {"op1": [0.405, 0.404, 0.405, 0.404, 0.600], "op2": [0.405, 0.404, 0.600, 0.404, 0.600]}


def working_meta(**changes):
    points = {key: list(values) for key, values in WORKING.items()}
    for key, (index, value) in changes.items():
        points[key][index] = value
    return {"vref_work": 0.6, "fast": {"temp": [27.0], "c_x": [1.2e-12], "c_f": [2e-13], "c_h": [1e-12], **points}}


def test_meta_must_be_complete(tmp_path):
    meta = tmp_path / "noise_meta.txt"
    keys = (("temp", "27"), ("c_x", "1e-12"), ("c_f", "2e-13"), ("c_h", "1e-12"),
            ("op1", " ".join(map(str, WORKING["op1"]))), ("op2", " ".join(map(str, WORKING["op2"]))))
    lines = ["vref_work 0.6"] + [f"{mode} {key} {value}" for mode in estimate.MODES for key, value in keys]
    meta.write_text("\n".join(lines + ["done"]) + "\n")
    assert estimate.read_meta(meta)["slow_85c"]["c_x"] == [1e-12]
    assert estimate.read_meta(meta)["fast"]["op2"] == WORKING["op2"]
    meta.write_text("\n".join(lines) + "\n")
    with pytest.raises(estimate.RecordError):
        estimate.read_meta(meta)
    meta.write_text("\n".join(lines[2:] + ["done"]) + "\n")
    with pytest.raises(estimate.RecordError):
        estimate.read_meta(meta)
    meta.write_text("\n".join(lines[1:] + ["done"]) + "\n")
    with pytest.raises(estimate.RecordError):
        estimate.read_meta(meta)
    meta.write_text("\n".join(lines + ["fast c_x one", "done"]) + "\n")
    with pytest.raises(estimate.RecordError):
        estimate.read_meta(meta)
    meta.write_text("\n".join(lines + ["fast op2 0.405 0.404 0.6", "done"]) + "\n")
    with pytest.raises(estimate.RecordError):
        estimate.read_meta(meta)


def test_working_levels_pass():
    distances = estimate.check_levels(working_meta(), "fast")
    assert distances["out at vref in phase 2"] == pytest.approx(0.0, abs=1e-12)
    assert distances["x on y"] == pytest.approx(1e-3)


@pytest.mark.parametrize("key, index, value", [
    ("op2", 2, 0.037),      # out left near vss in phase 2, as a transient operating point once did
    ("op2", 2, 1.2),        # out at the other rail
    ("op1", 1, 0.114),      # y 0.29 V below vcm
    ("op2", 1, 0.694),      # y above vcm
    ("op2", 0, 0.700),      # x off y in phase 2
    ("op1", 2, 0.420),      # out away from x with S3 closed
    ("op1", 4, 0.300),      # vref not held
])
def test_levels_off_their_working_point_fail(key, index, value):
    with pytest.raises(estimate.RecordError):
        estimate.check_levels(working_meta(**{key: (index, value)}), "fast")


def test_a_log_with_the_transient_fallback_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 1\n")
    estimate.check_log(log)
    log.write_text("Warning: singular matrix\nNote: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(estimate.RecordError):
        estimate.check_log(log)
    with pytest.raises(estimate.RecordError):
        estimate.check_log(tmp_path / "absent.log")


def test_an_operating_point_off_its_level_stops_the_estimate(tmp_path):
    frequency = np.linspace(1e3, 1e8, 11)
    synthetic_records(tmp_path, "fast", frequency, 2e-8, 1e-8, 5e-8, (-5.0, 4.9))
    with pytest.raises(estimate.RecordError):
        estimate.estimate(tmp_path, "fast", 250e-9, working_meta(op2=(2, 0.037)))


# one mode from end to end


def synthetic_records(folder, mode, frequency, ota, resistor, y_density, y_gains, with_emitter=True):
    names = [
        "frequency",
        "inoise_spectrum",
        "onoise_spectrum",
        "onoise_n.xcore.xbody.xota.xm1.nsg13_lv_pmos",
        "onoise_n.xcore.xbody.xota.xm1.nsg13_lv_pmos_idid",
        "onoise_n.xcore.xbody.xfront.xbias.xrc.nr1",
        "onoise_n.xcore.xbody.xfront.xbias.xrc.nr1_body thermal noise",
        "onoise_n.xcore.xbody.xota.xrz.nr1",
        "onoise_n.xcore.xbody.xota.xrz.nr1_body thermal noise",
        "onoise_q.xcore.xbody.xfront.xrow.xq.qnpn13g2_ic",
        "onoise_n.xcore.xbody.xsw.xs1n.nsg13_lv_nmos_idid",
        "onoise_n.xcore.xbody.xsw.xs3n.nsg13_lv_nmos_idid",
        "onoise_n.xcore.xbody.xsw.xs6p.nsg13_lv_pmos_idid",
    ]
    flat = np.ones_like(frequency)
    spectrum = math.sqrt(ota**2 + 2 * resistor**2)
    columns = [frequency, flat, spectrum * flat, ota * flat, ota * flat, resistor * flat, resistor * flat, resistor * flat, resistor * flat]
    columns += [0 * flat] * 4
    if not with_emitter:
        names, columns = names[:9] + names[10:], columns[:9] + columns[10:]
    for phase in ("p1", "p2"):
        write_raw(folder / f"noise_{phase}_{mode}.raw", names, np.column_stack(columns))
    write_raw(folder / f"noise_y_{mode}.raw", ["frequency", "onoise_spectrum"], np.column_stack([frequency, y_density * flat]))
    for injection in ("iny", "inm2", "inq", "inload", "inib"):
        first, second = y_gains if injection == "iny" else (1.0, -1.0)
        for phase, output, gain in (("p1", "v(p1probe)", first), ("p2", "v(vref)", second)):
            rows = np.column_stack([frequency, gain * flat, flat]).astype(complex)
            write_raw(folder / f"ac_{phase}_{injection}_{mode}.raw", ["frequency", output, "v(xcore.xbody.y)"], rows, complex_values=True)


def test_one_mode_adds_up(tmp_path):
    low, high, delay = 1e3, 1e8, 250e-9
    frequency = np.linspace(low, high, 4001)
    ota, resistor, y_density = 2e-8, 1e-8, 5e-8
    synthetic_records(tmp_path, "fast", frequency, ota, resistor, y_density, (-5.0, 4.9))
    meta = working_meta()

    def difference(level):
        band = high - low
        turn = (math.sin(2 * math.pi * high * delay) - math.sin(2 * math.pi * low * delay)) / (2 * math.pi * delay)
        return 2 * level**2 * (band - turn)

    kt = estimate.BOLTZMANN * 300.15
    expected = {
        "noise_ota_fast_mv_rms": 1e3 * math.sqrt(difference(ota) + difference(resistor)),
        "noise_bias_fast_mv_rms": 1e3 * math.sqrt(difference(resistor)),
        "noise_ktc_x_fast_mv_rms": 1e3 * math.sqrt(kt * 1.2e-12) / 2e-13,
        "noise_ktc_ch_fast_mv_rms": 1e3 * math.sqrt(kt / 1e-12),
        "noise_y_fast_mv_rms": 1e3 * 0.1 * y_density * math.sqrt(high - low),
    }
    expected["noise_fast_mv_rms"] = math.sqrt(sum(value**2 for value in expected.values()))
    figures = estimate.estimate(tmp_path, "fast", delay, meta)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-3), name
    assert figures["phase_check_load_fast"] == pytest.approx(1.0, rel=1e-6)


def test_a_silent_poly_resistor_fails(tmp_path):
    frequency = np.linspace(1e3, 1e8, 11)
    synthetic_records(tmp_path, "fast", frequency, 2e-8, 0.0, 5e-8, (-5.0, 4.9))
    meta = working_meta()
    with pytest.raises(estimate.RecordError):
        estimate.estimate(tmp_path, "fast", 250e-9, meta)


def test_a_missing_block_fails(tmp_path):
    frequency = np.linspace(1e3, 1e8, 11)
    synthetic_records(tmp_path, "fast", frequency, 2e-8, 1e-8, 5e-8, (-5.0, 4.9), with_emitter=False)
    meta = working_meta()
    with pytest.raises(estimate.RecordError):
        estimate.estimate(tmp_path, "fast", 250e-9, meta)


def test_the_script_fails_without_records(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "noise_estimate.py")], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "noise_mv_rms" not in done.stdout
