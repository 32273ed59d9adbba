import csv
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
sys.path.insert(0, str(ROOT / "tools"))

import characterise  # noqa: E402

TT_TITLE = "* run at tt, 1.2 V, 27 C"
LIBRARY = ".lib /kit/models/cornerMOSlv.lib mos_tt"


def make_run(folder, log=None, sample=0, title=TT_TITLE, extracted=True, temp=27):
    folder.mkdir(parents=True, exist_ok=True)
    library = LIBRARY + "_mismatch" * bool(sample)
    (folder / "run.sp").write_text(f"{title}\n{library}\n.option seed={sample or 1} reltol=1e-4\n.temp {temp}\n")
    mark = "* core, extracted by the project\n* core" if extracted else "* core"
    (folder / "cells.spice").write_text(f"* The cells of bench\n{mark}\n")
    if log is not None:
        shutil.copy(CASES / log, folder / "run.log")
    return folder


def read_csv(path):
    with open(path, newline="") as stream:
        return list(csv.reader(stream))


def refused(argv, capsys, *words):
    assert characterise.main([str(arg) for arg in argv]) == 2
    err = capsys.readouterr().err
    for word in words:
        assert word in err


# TWO-TONE FIGURES

def test_available_power_of_the_source():
    assert characterise.available_dbm(0.0894) == pytest.approx(-20.0, abs=0.01)
    assert characterise.available_dbm(0.0894 * 2) == pytest.approx(-13.98, abs=0.01)


def test_intercept_known_answer():
    lines = {2.400e9: 0.1, 2.402e9: 0.1, 2.398e9: 1e-3, 2.404e9: 1e-3}
    assert characterise.intercept(-30, lines) == pytest.approx(-10.0, abs=1e-9)


@pytest.mark.parametrize("lower, upper", [(2e-3, 1e-3), (1e-3, 2e-3)])
def test_intercept_takes_the_worse_third_order_line(lower, upper):
    lines = {2.400e9: 0.1, 2.402e9: 0.1, 2.398e9: lower, 2.404e9: upper}
    expected = -30 + (-20 - 20 * math.log10(2e-3)) / 2
    assert characterise.intercept(-30, lines) == pytest.approx(expected, abs=1e-9)


def test_intercept_averages_the_wanted_lines_in_db():
    lines = {2.400e9: 0.2, 2.402e9: 0.05, 2.398e9: 1e-3, 2.404e9: 1e-3}
    assert characterise.intercept(-30, lines) == pytest.approx(-10.0, abs=1e-9)


@pytest.mark.parametrize("levels, amplitudes", [((-30, -20), (1e-3, 1e-3 * 10 ** 1.5)),
                                                 ((-20, -30), (1e-3 * 10 ** 1.5, 1e-3))])
def test_slope_of_a_cubic_line_in_either_order(levels, amplitudes):
    assert characterise.slope(levels, amplitudes) == pytest.approx(3.0, abs=1e-9)


def test_slope_sign_follows_the_line():
    assert characterise.slope((-30, -20), (1e-2, 1e-3)) == pytest.approx(-2.0, abs=1e-9)


def test_slope_needs_two_levels():
    with pytest.raises(characterise.InputError):
        characterise.slope((-20, -20), (1e-3, 2e-3))


def test_zero_line_has_no_level():
    with pytest.raises(characterise.InputError):
        characterise.decibels(0.0)


# TWO-TONE RUNS

def write_two_tone(path, level_dbm, fundamental, third, step=2.5e-12):
    time = np.arange(0, 1050e-9 + step / 2, step)
    lines = {2.400e9: fundamental, 2.402e9: fundamental, 2.398e9: third, 2.404e9: 0.5 * third, 2.39e9: 0.02}
    difference = sum(amplitude * np.cos(2 * np.pi * freq * time + 0.3 * index)
                     for index, (freq, amplitude) in enumerate(lines.items()))
    common = 1.2 + 0.01 * np.cos(2 * np.pi * 2.40e9 * time)
    np.savetxt(path, np.column_stack([time, common + difference / 2, common - difference / 2]),
               fmt="%.12e", header="time v(rfp) v(rfn)", comments="")


def make_two_tone(folder, level_dbm, step_ps, iip3_dbm=-5.0):
    """Wanted lines 12 dB over the source, third-order lines from the given intercept."""
    fundamental = 10 ** ((level_dbm + 12 - 10) / 20)
    third = fundamental * 10 ** (-(iip3_dbm - level_dbm) * 2 / 20)
    make_run(folder)
    peak = math.sqrt(8 * 100 * 1e-3 * 10 ** (level_dbm / 10))
    (folder / "run.log").write_text(f"level_dbm = {level_dbm:.6e}\nstep_ps = {step_ps:.6e}\ntone_peak_v = {peak:.10e}\n")
    write_two_tone(folder / "rf.txt", level_dbm, fundamental, third)
    return fundamental, third


def test_iip3_runs_give_slope_and_intercept(tmp_path, capsys):
    for level in (-32, -24):
        make_two_tone(tmp_path / f"run/spec/iip3/tt_{level}", level, 5)
    make_two_tone(tmp_path / "fine/spec/iip3/tt_-32", -32, 2.5)
    assert characterise.main(["iip3", str(tmp_path), "--levels=-32,-24", "--step", "5", "--fine-step", "2.5"]) == 0
    report = (tmp_path / "iip3.txt").read_text()
    assert "IIP3 at -32 dBm per tone (5 ps): -5.00 dBm" in report
    assert "IIP3 at -24 dBm per tone (5 ps): -5.00 dBm" in report
    assert "slope of the 2.398 GHz line from -32 to -24 dBm: 3.000 dB/dB" in report
    assert "slope of the 2.400 GHz line from -32 to -24 dBm: 1.000 dB/dB" in report
    assert "IIP3 at -32 dBm, 2.5 ps against 5 ps: +0.000 dB" in report
    rows = read_csv(tmp_path / "iip3.csv")
    assert rows[0][0] == "level_dbm" and len(rows) == 4


def test_iip3_refuses_a_missing_level(tmp_path, capsys):
    make_two_tone(tmp_path / "run/spec/iip3/tt_-32", -32, 5)
    refused(["iip3", tmp_path, "--levels=-32,-24"], capsys, "no run at -24 dBm")


def test_iip3_refuses_a_source_level_that_disagrees(tmp_path, capsys):
    for level in (-32, -24):
        make_two_tone(tmp_path / f"run/spec/iip3/tt_{level}", level, 5)
    log = tmp_path / "run/spec/iip3/tt_-24/run.log"
    log.write_text(log.read_text().replace("level_dbm = -2.400000e+01", "level_dbm = -2.100000e+01"))
    refused(["iip3", tmp_path, "--levels=-32,-24"], capsys, "is not -21 dBm")


def test_iip3_refuses_a_missing_record(tmp_path, capsys):
    for level in (-32, -24):
        make_two_tone(tmp_path / f"run/spec/iip3/tt_{level}", level, 5)
    (tmp_path / "run/spec/iip3/tt_-32/rf.txt").unlink()
    refused(["iip3", tmp_path, "--levels=-32,-24"], capsys, "rf.txt")


# TRIM DRIFT

def make_drift(out, nominal="drift_valid.log", samples=("drift_valid.log",) * 3):
    make_run(out / "nominal/spec/trim_drift/tt", nominal)
    for sample, log in enumerate(samples, 1):
        make_run(out / f"mismatch/spec/trim_drift/tt_sample_{sample}", log, sample=sample)


def test_trim_drift_table(tmp_path, capsys):
    make_drift(tmp_path)
    assert characterise.main(["trim-drift", str(tmp_path), "--samples", "3"]) == 0
    rows = read_csv(tmp_path / "trim_drift.csv")
    assert rows[0] == ["sample", "temp", "vdd", "code", "residual_input_mv", "lsb_mv"]
    assert len(rows) == 1 + 4 * 9
    assert rows[1] == ["0", "-20", "1.08", "67", "-0.482", "0.294432"]
    assert [row[0] for row in rows[1:]] == [str(sample) for sample in range(4) for _ in range(9)]


@pytest.mark.parametrize("log, words", [
    ("drift_missing_row.log", "not each of"),
    ("drift_repeated_row.log", "not each of"),
    ("drift_garbled.log", "not a number"),
    ("drift_no_code.log", "no figure code"),
    ("drift_code_moved.log", "but 67 was held"),
])
def test_trim_drift_refuses_a_bad_log(tmp_path, capsys, log, words):
    make_drift(tmp_path, samples=("drift_valid.log", log, "drift_valid.log"))
    refused(["trim-drift", tmp_path, "--samples", "3"], capsys, words)
    assert not (tmp_path / "trim_drift.csv").exists()


def test_trim_drift_refuses_a_missing_sample(tmp_path, capsys):
    make_drift(tmp_path, samples=("drift_valid.log",) * 2)
    refused(["trim-drift", tmp_path, "--samples", "3"], capsys, "tt_sample_3")


def test_trim_drift_refuses_a_sample_without_mismatch(tmp_path, capsys):
    make_drift(tmp_path)
    make_run(tmp_path / "mismatch/spec/trim_drift/tt_sample_2", "drift_valid.log", sample=0)
    refused(["trim-drift", tmp_path, "--samples", "3"], capsys, "mismatch models missing")


# TRIM CURVE

def make_curves(out, logs):
    titles = {"tt": TT_TITLE, "ss_cold": "* run at ss, 1.08 V, -20 C, res wcs, cap wcs, hbt wcs"}
    for corner, log in logs.items():
        make_run(out / "run/spec/trim_curve" / corner, log, title=titles[corner])


def test_trim_curve_table(tmp_path, capsys):
    make_curves(tmp_path, {"tt": "curve_valid.log", "ss_cold": "curve_valid.log"})
    assert characterise.main(["trim-curve", str(tmp_path), "--corners", "tt,ss_cold"]) == 0
    rows = read_csv(tmp_path / "trim_curve.csv")
    assert rows[0] == ["corner", "code", "offset_mv"]
    assert len(rows) == 1 + 2 * 128
    assert rows[1] == ["tt", "0", "-20.608"] and rows[128] == ["tt", "127", "20.286"]


@pytest.mark.parametrize("log, words", [
    ("curve_short.log", "not 0 to 127"),
    ("curve_fields.log", "has 1 fields"),
    ("transient_op.log", "transient fallback"),
])
def test_trim_curve_refuses_a_bad_log(tmp_path, capsys, log, words):
    make_curves(tmp_path, {"tt": log})
    refused(["trim-curve", tmp_path, "--corners", "tt"], capsys, words)


def test_trim_curve_refuses_the_wrong_corner(tmp_path, capsys):
    make_curves(tmp_path, {"ss_cold": "curve_valid.log"})
    (tmp_path / "run/spec/trim_curve/ss_cold").rename(tmp_path / "run/spec/trim_curve/ff_cold")
    refused(["trim-curve", tmp_path, "--corners", "ff_cold"], capsys, "is not corner ff_cold")


def test_trim_curve_refuses_a_schematic_core(tmp_path, capsys):
    make_run(tmp_path / "run/spec/trim_curve/tt", "curve_valid.log", extracted=False)
    refused(["trim-curve", tmp_path, "--corners", "tt"], capsys, "no extracted core")


# FEEDTHROUGH SWEEP

def make_feedthrough(folder, code, offset_mv, leak):
    make_run(folder)
    (folder / "run.log").write_text(f"code = {code:.6e}\noffset_input_mv = {offset_mv:.6e}\n")
    time = np.arange(0, 131e-9, 2.5e-12)
    difference = 0.3 * np.cos(2 * np.pi * 2.40e9 * time) + leak * np.cos(2 * np.pi * 2.39e9 * time + 1.0)
    np.savetxt(folder / "feedthrough.txt", np.column_stack([time, 1.2 + difference / 2, 1.2 - difference / 2]),
               fmt="%.12e", header="time v(rfp) v(rfn)", comments="")


def test_ft_sweep_table(tmp_path, capsys):
    make_feedthrough(tmp_path / "run/spec/ft_sweep/tt_code_64", 64, 0.0, 0.003)
    make_feedthrough(tmp_path / "run/spec/ft_sweep/tt_code_56", 56, -2.58, 0.03)
    assert characterise.main(["ft-sweep", str(tmp_path), "--codes", "64,56"]) == 0
    rows = read_csv(tmp_path / "ft_sweep.csv")
    assert rows[0] == ["code", "offset_input_mv", "ft_dbc"]
    assert rows[1][:2] == ["56", "-2.58"] and float(rows[1][2]) == pytest.approx(-20, abs=0.02)
    assert rows[2][0] == "64" and float(rows[2][2]) == pytest.approx(-40, abs=0.02)


def test_ft_sweep_refuses_a_missing_code(tmp_path, capsys):
    make_feedthrough(tmp_path / "run/spec/ft_sweep/tt_code_64", 64, 0.0, 0.003)
    refused(["ft-sweep", tmp_path, "--codes", "64,56"], capsys, "expected [56.0, 64.0]")


def test_ft_sweep_refuses_a_missing_offset(tmp_path, capsys):
    make_feedthrough(tmp_path / "run/spec/ft_sweep/tt_code_64", 64, 0.0, 0.003)
    (tmp_path / "run/spec/ft_sweep/tt_code_64/run.log").write_text("code = 6.4e+01\n")
    refused(["ft-sweep", tmp_path, "--codes", "64"], capsys, "no figure offset_input_mv")


# FEEDTHROUGH AGAINST IF LEVEL

SS_COLD_TITLE = "* run at ss, 1.08 V, -20 C, res wcs, cap wcs, hbt wcs"


def make_if_level(out, code, scale, leak, dc, sample=1, static=0.01):
    name = f"ss_cold_code_offset_{code - 84:.1f}_if_scale_{scale:.1f}_sample_{sample}"
    folder = make_run(out / "run/spec/ft_if_level" / name, sample=sample, title=SS_COLD_TITLE, temp=-20)
    (folder / "run.log").write_text(f"code = {code:.6e}\nresidual_mv = {static:.6e}\n"
                                    f"if_amplitude_mv = {89.4 * scale:.6e}\n")
    time = np.arange(0, 131e-9, 2.5e-12)
    rf = 0.3 * scale * np.cos(2 * np.pi * 2.40e9 * time) + leak * np.cos(2 * np.pi * 2.39e9 * time + 1.0)
    if_out = dc + 0.05 * scale * np.sin(2 * np.pi * 10e6 * time)
    columns = [time, 1.2 + rf / 2, 1.2 - rf / 2, 0.6 + if_out / 2, 0.6 - if_out / 2]
    np.savetxt(folder / "feedthrough.txt", np.column_stack(columns), fmt="%.12e", comments="",
               header="time v(rfp) v(rfn) v(xdut.xtop.if_outp) v(xdut.xtop.if_outn)")


def if_level_runs(out):
    make_if_level(out, 84, 1.0, 0.003, -0.9e-3)
    make_if_level(out, 84, 0.0, 0.0003, 0.2e-3)
    make_if_level(out, 83, 1.0, 0.03, -0.1e-3)
    make_if_level(out, 83, 0.0, 0.0003, 1.0e-3)


def test_ft_if_level_table(tmp_path, capsys):
    if_level_runs(tmp_path)
    argv = ["ft-if-level", str(tmp_path), "--corner", "ss_cold", "--sample", "1", "--code-offsets=-1,0",
            "--if-scales", "0,1"]
    assert characterise.main(argv) == 0
    rows = read_csv(tmp_path / "ft_if_level_sample_1.csv")
    assert rows[0] == ["code", "if_dbm", "if_out_dc_rest_mv", "if_out_dc_mv", "leak_mv", "ft_dbc"]
    rest_83, rest_84, full_83, full_84 = rows[1:]
    assert rest_83[:2] == ["83", "rest"] and full_84[:2] == ["84", "-20.0"]
    assert float(full_84[5]) == pytest.approx(-40, abs=0.02)
    assert float(full_83[5]) == pytest.approx(-20, abs=0.02)
    assert float(rest_84[5]) == pytest.approx(-60, abs=0.02)
    assert float(full_84[3]) == pytest.approx(-0.9, abs=1e-3) and float(rest_83[3]) == pytest.approx(1.0, abs=1e-3)
    assert float(full_83[4]) == pytest.approx(30, rel=1e-3)


def test_ft_if_level_refuses_a_missing_run(tmp_path, capsys):
    if_level_runs(tmp_path)
    shutil.rmtree(tmp_path / "run/spec/ft_if_level/ss_cold_code_offset_-1.0_if_scale_0.0_sample_1")
    refused(["ft-if-level", tmp_path, "--corner", "ss_cold", "--sample", "1", "--code-offsets=-1,0",
             "--if-scales", "0,1"], capsys, "3 runs of sample 1, expected 4")


def test_ft_if_level_refuses_a_missing_if_out_column(tmp_path, capsys):
    if_level_runs(tmp_path)
    record = tmp_path / "run/spec/ft_if_level/ss_cold_code_offset_0.0_if_scale_1.0_sample_1/feedthrough.txt"
    lines = record.read_text().splitlines()
    record.write_text("\n".join(" ".join(line.split()[:3]) for line in lines) + "\n")
    refused(["ft-if-level", tmp_path, "--corner", "ss_cold", "--sample", "1", "--code-offsets=-1,0",
             "--if-scales", "0,1"], capsys, "no column v(xdut.xtop.if_outp)")


def test_ft_if_level_refuses_the_wrong_corner(tmp_path, capsys):
    if_level_runs(tmp_path)
    refused(["ft-if-level", tmp_path, "--corner", "tt", "--sample", "1", "--code-offsets=-1,0",
             "--if-scales", "0,1"], capsys, "is not corner tt")


# NOISE

def test_thermal_density_of_one_kilohm():
    assert characterise.thermal_density(1000, 27) == pytest.approx(4.0717e-9, rel=1e-4)


def test_channel_gamma_known_answer():
    gm, gain = 2e-3, 4.0
    current = math.sqrt(4 * characterise.BOLTZMANN * 300.15 * 0.7 * gm)
    assert characterise.channel_gamma(current * gain / gm, gm, gain, 27) == pytest.approx(0.7, rel=1e-9)


def test_device_totals_leave_parts_out():
    listed = characterise.listed_values((CASES / "noise_valid.log").read_text(), "noise_listing_begin", "noise_listing_end")
    totals = characterise.device_totals(listed)
    assert set(totals) == {"n.xdut.xtop.xcore.x1.nsg13_lv_nmos", "n.xdut.xtop.xcore.x2.nsg13_lv_nmos",
                           "n.xdut.xtop.xdac.xms6.nsg13_lv_nmos", "n.xdut.xtop.xcore.x3.nr1", "rifa"}


def test_fingers_in_both_orientations_add_in_power():
    devices = characterise.extracted_devices((CASES / "cells_core.spice").read_text())
    totals = {"n.xdut.xtop.xcore.x1.nsg13_lv_nmos": 1e-9, "n.xdut.xtop.xcore.x2.nsg13_lv_nmos": 1e-9,
              "n.xdut.xtop.xdac.xms6.nsg13_lv_nmos": 1.2e-9}
    groups = characterise.grouped_contributors(totals, devices)
    assert groups[0] == ("core sg13_lv_nmos RFP VSS gp VSS", pytest.approx(math.sqrt(2) * 1e-9))
    assert groups[1] == ("xdut.xtop.xdac.xms6.nsg13_lv_nmos", pytest.approx(1.2e-9))


def make_noise(out, check="noise_check_valid.log", mixer="noise_valid.log"):
    make_run(out / "check/spec/noise_check/tt", check)
    make_run(out / "mixer/spec/noise/tt", mixer)
    shutil.copy(CASES / "cells_core.spice", out / "mixer/spec/noise/tt/cells.spice")


def test_noise_report(tmp_path, capsys):
    make_noise(tmp_path)
    assert characterise.main(["noise", str(tmp_path)]) == 0
    report = (tmp_path / "noise.txt").read_text()
    assert "(ratio 1.0000)" in report
    assert "channel noise factor 0.667" in report
    assert "2.550 nV/rtHz" in report
    assert "1.414 nV/rtHz   30.8 %  core sg13_lv_nmos RFP VSS gp VSS" in report


@pytest.mark.parametrize("check, mixer, words", [
    ("noise_check_quiet.log", "noise_valid.log", "does not make its thermal noise"),
    ("noise_check_valid.log", "noise_no_end.log", "expected one noise_listing_begin"),
    ("noise_check_valid.log", "noise_short_sum.log", "contributions add to"),
])
def test_noise_refuses_a_bad_log(tmp_path, capsys, check, mixer, words):
    make_noise(tmp_path, check, mixer)
    refused(["noise", tmp_path], capsys, words)


def test_noise_refuses_a_missing_run(tmp_path, capsys):
    make_run(tmp_path / "check/spec/noise_check/tt", "noise_check_valid.log")
    refused(["noise", tmp_path], capsys, "run.sp")


# TABLES

def test_csv_writer_refuses_no_rows(tmp_path):
    with pytest.raises(characterise.InputError):
        characterise.write_csv(tmp_path / "empty.csv", ["code"], [])
    assert not (tmp_path / "empty.csv").exists()


def test_csv_writer_refuses_a_short_row(tmp_path):
    with pytest.raises(characterise.InputError):
        characterise.write_csv(tmp_path / "short.csv", ["code", "offset_mv"], [[64]])


def test_noise_refuses_a_phase_hold_off_the_lo_peak(tmp_path, capsys):
    make_noise(tmp_path)
    log = tmp_path / "mixer/spec/noise/tt/run.log"
    log.write_text(log.read_text().replace("lgp_v = 1.7001", "lgp_v = 1.2001"))
    refused(["noise", tmp_path], capsys, "LGP and LGN are 1.440 V apart")


# OFFSET SPREAD

def make_offset(out, view, sample, offset_mv, log="offset_valid.log", lsb_mv=0.32):
    folder = make_run(out / view / f"spec/offset/tt_sample_{sample}", sample=sample, extracted=view == "extracted")
    code = min(127, max(0, round(64 - offset_mv / lsb_mv)))
    text = (CASES / log).read_text().replace("offset_mv = -1.2000000000e+00", f"offset_mv = {offset_mv:.10e}")
    (folder / "run.log").write_text(text.replace("code = 6.8000000000e+01", f"code = {code:.10e}"))
    return folder


def make_spread(out, extracted, schematic):
    for view, offsets in (("extracted", extracted), ("schematic", schematic)):
        for sample, offset in enumerate(offsets, 1):
            make_offset(out, view, sample, offset)


def test_f_distribution_with_two_degrees_matches_its_closed_form():
    for value, second in ((1.5, 10), (3.0, 29), (0.4, 7)):
        assert 1 - characterise.f_cdf(value, 2, second) == pytest.approx((1 + 2 * value / second) ** (-second / 2), rel=1e-9)


def test_f_quantiles_from_the_tables():
    assert characterise.f_quantile(0.95, 10, 10) == pytest.approx(2.978, abs=1e-3)
    assert characterise.f_quantile(0.975, 29, 29) == pytest.approx(2.101, abs=1e-3)


@pytest.mark.parametrize("first, second, ratio", [([2, -2, 0], [1, -1, 0], 2.0), ([1, -1, 0], [2, -2, 0], 0.5)])
def test_variance_test_is_two_sided(first, second, ratio):
    test = characterise.variance_test(first, second)
    assert test["sigma_ratio"] == pytest.approx(ratio, rel=1e-9)
    assert test["p_value"] == pytest.approx(0.4, rel=1e-6)


@pytest.mark.parametrize("values", [[3.0, -4.0, 0.5], [-4.0, 3.0, 0.5]])
def test_spread_keeps_the_sign_of_the_worst(values):
    assert characterise.spread(values)["worst"] == -4.0


def test_offset_spread_known_answer(tmp_path, capsys):
    make_spread(tmp_path, [2, -2, 2, -2, 0], [1, -1, 1, -1, 0])
    assert characterise.main(["offset-spread", str(tmp_path), "--samples", "5"]) == 0
    report = (tmp_path / "offset_spread.txt").read_text()
    assert "extracted: mean +0.000 mV, sigma 2.000 mV, rms 1.789 mV, worst +2.000 mV" in report
    assert "schematic: mean +0.000 mV, sigma 1.000 mV, rms 0.894 mV" in report
    assert "sigma ratio extracted/schematic 2.000" in report and "p = 0.208" in report
    rows = read_csv(tmp_path / "offset_spread.csv")
    assert rows[0] == ["view", "sample", "offset_mv", "dc_gain", "code", "lsb_mv"]
    assert rows[1] == ["extracted", "1", "2", "-3.47", "58", "0.32"] and len(rows) == 11


def test_offset_spread_narrower_extracted(tmp_path, capsys):
    make_spread(tmp_path, [1, -1, 1, -1, 0], [2, -2, 2, -2, 0])
    assert characterise.main(["offset-spread", str(tmp_path), "--samples", "5"]) == 0
    assert "sigma ratio extracted/schematic 0.500" in capsys.readouterr().out


@pytest.mark.parametrize("log, words", [
    ("offset_garbled.log", "no figure offset_mv"),
    ("offset_no_gain.log", "no figure dc_gain"),
    ("offset_code_moved.log", "does not null an offset"),
    ("transient_op.log", "transient fallback"),
])
def test_offset_spread_refuses_a_bad_log(tmp_path, capsys, log, words):
    make_spread(tmp_path, [2, -2, 1], [1, -1, 0.5])
    shutil.copy(CASES / log, tmp_path / "schematic/spec/offset/tt_sample_2/run.log")
    refused(["offset-spread", tmp_path, "--samples", "3"], capsys, words)
    assert not (tmp_path / "offset_spread.csv").exists()


def test_offset_spread_refuses_a_missing_sample(tmp_path, capsys):
    make_spread(tmp_path, [2, -2, 1], [1, -1])
    refused(["offset-spread", tmp_path, "--samples", "3"], capsys, "tt_sample_3")


def test_offset_spread_refuses_an_extracted_core_as_schematic(tmp_path, capsys):
    make_spread(tmp_path, [2, -2, 1], [1, -1, 0.5])
    make_run(tmp_path / "schematic/spec/offset/tt_sample_1", "offset_valid.log", sample=1)
    refused(["offset-spread", tmp_path, "--samples", "3"], capsys, "not the schematic")


def test_offset_spread_refuses_a_sample_without_mismatch(tmp_path, capsys):
    make_spread(tmp_path, [2, -2, 1], [1, -1, 0.5])
    make_run(tmp_path / "extracted/spec/offset/tt_sample_2", "offset_valid.log", sample=0)
    refused(["offset-spread", tmp_path, "--samples", "3"], capsys, "mismatch models missing")


# CALIBRATION RECORDS
def make_command_run(folder, figures, sample=0, deck=None):
    folder.mkdir(parents=True, exist_ok=True)
    library = LIBRARY + "_mismatch" * bool(sample)
    (folder / "header.spice").write_text(f"* tt\n{library}\n.option seed={sample or 1} reltol=1e-4\n.temp 27\n")
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    if deck is not None:
        (folder / "calibration.sp").write_text(deck)
    return folder


def calibration_figures(code, residual, reference=64):
    return {"code_found": code, "code_reference": reference, "residual_lsb": residual, "done_us": 2.954}


def make_step_runs(out, runs):
    for step, (code, residual) in runs.items():
        make_command_run(out / f"step_{step}/spec/calibration/tt_max_step_ps_{step}.0", calibration_figures(code, residual),
                         deck=f"Title\n.param max_step_ps={step}\n")


def test_calibration_step_met(tmp_path, capsys):
    make_step_runs(tmp_path, {500: (64, 0.12), 250: (64, 0.15)})
    assert characterise.main(["calibration-step", str(tmp_path), "--steps", "500,250"]) == 0
    report = (tmp_path / "calibration_step.txt").read_text()
    assert "residual moved 0.0300 LSB" in report and report.endswith("met\n")


@pytest.mark.parametrize("runs", [{500: (64, 0.12), 250: (64, 0.20)}, {500: (64, 0.20), 250: (64, 0.12)}])
def test_calibration_step_missed_by_the_residual_in_either_order(tmp_path, capsys, runs):
    make_step_runs(tmp_path, runs)
    assert characterise.main(["calibration-step", str(tmp_path), "--steps", "500,250"]) == 0
    report = (tmp_path / "calibration_step.txt").read_text()
    assert "residual moved 0.0800 LSB" in report and report.endswith("missed\n")


def test_calibration_step_missed_by_the_code(tmp_path, capsys):
    make_step_runs(tmp_path, {500: (63, 0.12), 250: (64, 0.12)})
    characterise.main(["calibration-step", str(tmp_path), "--steps", "500,250"])
    assert "code changed" in (tmp_path / "calibration_step.txt").read_text()


def test_calibration_step_refuses_a_step_that_is_not_half(tmp_path, capsys):
    make_step_runs(tmp_path, {500: (64, 0.1), 200: (64, 0.1)})
    refused(["calibration-step", tmp_path, "--steps", "500,200"], capsys, "its half")


def test_calibration_step_refuses_a_deck_with_another_step(tmp_path, capsys):
    make_step_runs(tmp_path, {500: (64, 0.1), 250: (64, 0.1)})
    (tmp_path / "step_250/spec/calibration/tt_max_step_ps_250.0/calibration.sp").write_text("Title\n.param max_step_ps=500\n")
    refused(["calibration-step", tmp_path, "--steps", "500,250"], capsys, "does not set max_step_ps=250")


def test_calibration_step_refuses_a_missing_figure(tmp_path, capsys):
    make_step_runs(tmp_path, {500: (64, 0.1), 250: (64, 0.1)})
    (tmp_path / "step_500/spec/calibration/tt_max_step_ps_500.0/command.log").write_text("code_found = 64\n")
    refused(["calibration-step", tmp_path, "--steps", "500,250"], capsys, "no figure code_reference")


def make_calibrated_ft(out, corner, rows):
    for sample, (code, reference, ft) in enumerate(rows, 1):
        make_command_run(out / f"run/spec/calibrated_ft/{corner}_sample_{sample}",
                         {"code_found": code, "code_reference": reference, "ft_dbc": ft}, sample=sample)


def test_calibrated_ft_table_takes_the_worst_sample(tmp_path, capsys):
    make_calibrated_ft(tmp_path, "tt", [(66, 66, -45.2), (80, 81, -38.9), (60, 60, -41.0)])
    assert characterise.main(["calibrated-ft", str(tmp_path), "--corners", "tt", "--samples", "3"]) == 0
    assert "tt: worst -38.90 dBc at sample 2, code errors at most 1 LSB" in capsys.readouterr().out
    rows = read_csv(tmp_path / "calibrated_ft.csv")
    assert rows[0] == ["corner", "sample", "code", "reference_code", "ft_dbc"] and len(rows) == 4


def test_calibrated_ft_refuses_a_sample_without_mismatch(tmp_path, capsys):
    make_calibrated_ft(tmp_path, "tt", [(66, 66, -45.2), (80, 81, -38.9)])
    make_command_run(tmp_path / "run/spec/calibrated_ft/tt_sample_2",
                     {"code_found": 80, "code_reference": 81, "ft_dbc": -38.9}, sample=0)
    refused(["calibrated-ft", tmp_path, "--corners", "tt", "--samples", "2"], capsys, "is not mismatch sample 2")


def test_calibrated_ft_refuses_a_missing_sample(tmp_path, capsys):
    make_calibrated_ft(tmp_path, "tt", [(66, 66, -45.2)])
    refused(["calibrated-ft", tmp_path, "--corners", "tt", "--samples", "2"], capsys, "tt_sample_2")
