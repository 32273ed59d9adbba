import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model_blocks"
sys.path.insert(0, str(ROOT / "tools"))

import model_bench  # noqa: E402
import model_blocks  # noqa: E402

FAILURES = model_blocks.FAILURES
FEMTO = 1e-15


def parameters(**changes):
    values = {"A1": 3.75, "A3": -15.2, "ZIN": 1262.0, "K_USB": 0.52, "K_LSB": 0.53, "C3": 0.55, "H_USB": 3.19,
              "H_LSB": 3.0, "H_LO": 3.1, "VOS_MV": -0.01, "LSB_MV": 0.32, "RESIDUAL_V": 1.8e-4}
    values.update(changes)
    return values


def views():
    return {name: "tt, extracted core net capacitance" for name in model_blocks.PARAMETERS}


# NET CAPACITANCE
def test_total_capacitance_per_net():
    found = model_blocks.net_capacitance(CASES / "cells.spice")
    assert found["QP"] == pytest.approx(10.0 * FEMTO, rel=1e-9)  # to VSS both ways round, and to QN
    assert found["QN"] == pytest.approx(10.0 * FEMTO, rel=1e-9)
    assert found["GP"] == pytest.approx(15.34 * FEMTO, rel=1e-9)
    assert found["GN"] == pytest.approx(11.2 * FEMTO, rel=1e-9)
    assert found["LGP"] == pytest.approx(15.22 * FEMTO, rel=1e-9)
    assert found["LGN"] == pytest.approx(14.18 * FEMTO, rel=1e-9)
    assert found["IF_OUTP"] == pytest.approx(21.22 * FEMTO, rel=1e-9)
    assert found["IF_OUTN"] == pytest.approx(19.68 * FEMTO, rel=1e-9)
    assert found["RFP"] == pytest.approx(4.6 * FEMTO, rel=1e-9)
    assert found["RFN"] == pytest.approx(4.0 * FEMTO, rel=1e-9)
    assert set(found) == set(model_blocks.INNER_NETS)


def test_views_from_the_netlist_comments():
    assert model_blocks.cell_views(CASES / "cells.spice") == {
        "core": "extracted", "bias": "schematic", "trim_dac": "schematic", "tank": "schematic",
        "comparator": "schematic"}
    assert model_blocks.cell_views(CASES / "schematic_core.spice")["core"] == "schematic"


def test_project_extraction_counts_as_extracted(tmp_path):
    text = (CASES / "cells.spice").read_text().replace("* core, extracted by Magic",
                                                        "* core, extracted by the project\n* core")
    (tmp_path / "cells.spice").write_text(text)
    assert model_blocks.cell_views(tmp_path / "cells.spice")["core"] == "extracted"
    (tmp_path / "cells.spice").write_text(text.replace("* core, extracted by the project\n* core\n", "* core\n"))
    assert model_blocks.cell_views(tmp_path / "cells.spice")["core"] == "schematic"


@pytest.mark.parametrize("name", ["no_rfn_capacitance.spice", "no_rfn_net.spice", "garbled_capacitor.spice",
                                  "schematic_core.spice", "absent.spice"])
def test_bad_netlist_fails(name):
    with pytest.raises(FAILURES):
        model_blocks.net_capacitance(CASES / name)


def test_schematic_core_is_refused(tmp_path):
    with pytest.raises(model_blocks.InputError, match="not extracted"):
        model_blocks.Runner(tmp_path, CASES / "header.spice", CASES / "schematic_core.spice")


def test_missing_header_is_refused(tmp_path):
    with pytest.raises(model_blocks.InputError, match="no such file"):
        model_blocks.Runner(tmp_path, CASES / "absent.spice", CASES / "cells.spice")


# WIRE LOADS AND DECK TEXT
def test_wire_loads():
    loads = model_blocks.wire_loads(CASES / "wires.sp")
    assert loads == {"IFP": "XW1 ifp 0 cparasitic c=12f", "RFP": "XW5 rfp 0 cparasitic c=20f",
                     "RFN": "XW6 rfn 0 cparasitic c=20f"}


def test_wire_load_between_two_nets_fails():
    with pytest.raises(model_blocks.InputError, match="XW"):
        model_blocks.wire_loads(CASES / "wires_garbled.sp")


def test_includes_are_inlined():
    assert model_bench.inlined(CASES / "deck.sp") == [
        "VIF ifa ifb dc 0 sin(0 89.4m 10meg)", "VT6 tb6 0 {vdd*floor(code/64)}", "RT6 tb6 tr6 1k", "CLP rfp 0 150f"]
    with pytest.raises(model_blocks.InputError):
        model_bench.inlined(CASES / "deck_missing_include.sp")


# DECK FILES
DECK_VALUES = {"HEADER": "/run/header.spice", "IF_HZ": "1.000000e+07",
               "LOADS": lambda *nets: "\n".join(f"C{net} {net.lower()} 0 1f" for net in nets)}


def test_deck_fills():
    text = model_blocks.fill(model_blocks.read_deck("block", CASES / "decks"), DECK_VALUES)
    assert text.splitlines() == [
        "Block run with every kind of placeholder", ".include /run/header.spice", ".param if_hz=1.000000e+07",
        "CIFP ifp 0 1f", "CRFP rfp 0 1f", ".control", "ac lin 1 1.000000e+07 1.000000e+07", "print @m.xq.m1[gm]",
        ".endc", ".end"]


def test_placeholder_left_unfilled_fails():
    values = {name: value for name, value in DECK_VALUES.items() if name != "IF_HZ"}
    with pytest.raises(model_blocks.InputError, match="no value for @IF_HZ@"):
        model_blocks.fill(model_blocks.read_deck("block", CASES / "decks"), values)


def test_value_without_placeholder_fails():
    text = model_blocks.read_deck("block", CASES / "decks")
    with pytest.raises(model_blocks.InputError, match="no placeholder @LO_HZ@"):
        model_blocks.fill(text, {**DECK_VALUES, "LO_HZ": "2.39e9"})
    assert "2.39e9" not in model_blocks.fill(text, {**DECK_VALUES, "LO_HZ": "2.39e9"}, optional=("LO_HZ",))


@pytest.mark.parametrize("name", ["unterminated", "lower_case"])
def test_placeholder_out_of_form_fails(name):
    with pytest.raises(model_blocks.InputError, match="outside a placeholder"):
        model_blocks.fill(model_blocks.read_deck(name, CASES / "decks"), DECK_VALUES)


def test_words_on_a_plain_value_fail():
    with pytest.raises(model_blocks.InputError, match="takes no words"):
        model_blocks.fill("T\n.include @HEADER@\n.param if_hz=@IF_HZ IFP@\n@LOADS IFP@\n", DECK_VALUES)


def test_missing_deck_fails():
    with pytest.raises(model_blocks.InputError, match="absent.sp"):
        model_blocks.read_deck("absent", CASES / "decks")


class Written(Exception):
    pass


def test_every_deck_is_filled_by_its_run(tmp_path, monkeypatch):
    def written(folder, deck, log):
        raise Written(Path(deck).name)

    monkeypatch.setattr(model_blocks, "run_ngspice", written)
    runner = model_blocks.Runner(tmp_path, CASES / "header.spice", CASES / "cells.spice")
    stage = {"level": 0.45, "rout": 1470.0, "a1": 3.75, "pin_share": 0.93}
    runs = {"if_stage": runner.if_stage, "output_pair_ac": runner.output_pair,
            "output_pair_dc": lambda: runner.simulate("output_pair_dc"), "quad_tran": lambda: runner.quad(stage),
            "quad_two_tone": lambda: runner.quad_two_tone(stage, {"k_usb": 0.52, "k_lsb": 0.53}),
            "trim_op": runner.trim, "mixer_lo7": lambda: model_bench.transistor_run(runner)}
    assert sorted(runs) == sorted(path.stem for path in model_blocks.DECKS.glob("*.sp"))
    for name, run in runs.items():
        with pytest.raises(Written, match=f"{name}.sp"):
            run()
        text = (tmp_path / f"{name}.sp").read_text()
        assert text.startswith("Sirmix ")
        assert f".include {(CASES / 'header.spice').resolve()}" in text
        assert f".include {(CASES / 'cells.spice').resolve()}" in text
        assert "@" not in text
    assert "alter vt6 dc = 1.200000e+00" in (tmp_path / "trim_op.sp").read_text()
    assert "XW7 if_outp 0 cparasitic c=17f" in (tmp_path / "quad_tran.sp").read_text()


def test_unknown_net_or_drive_element_fails(tmp_path):
    runner = model_blocks.Runner(tmp_path, CASES / "header.spice", CASES / "cells.spice")
    with pytest.raises(model_blocks.InputError, match="VBS"):
        runner.loads("IF_OUTP", "VBS")
    with pytest.raises(model_blocks.InputError, match="VLOB"):
        runner.drive_lines("IREF", "VLOB")


def test_header_vdd():
    assert model_blocks.header_vdd(CASES / "header.spice") == pytest.approx(1.2)
    with pytest.raises(FAILURES):
        model_blocks.header_vdd(CASES / "wires.sp")


# ODD FIT
def test_odd_fit_on_a_known_cubic():
    x = np.linspace(-0.1, 0.1, 201)
    y = 0.45 - 3.75 * x + 0.8 * x ** 2 + 15.2 * x ** 3 - 6.0 * x ** 4 + 40.0 * x ** 5
    terms = model_blocks.odd_fit(x, y)
    assert terms[1] == pytest.approx(-3.75, rel=1e-9)
    assert terms[3] == pytest.approx(15.2, rel=1e-6)
    assert terms[5] == pytest.approx(40.0, rel=1e-4)


@pytest.mark.parametrize("linear, cubic, expected", [(-3.75, 15.2, -15.2), (3.75, -15.2, -15.2),
                                                     (-3.75, -15.2, 15.2), (3.75, 15.2, 15.2)])
def test_stage_cubic_is_signed_against_the_linear_term(linear, cubic, expected):
    x = np.linspace(-0.11, 0.11, 221)
    found = model_blocks.stage_terms(x, linear * x + cubic * x ** 3)
    assert found["a1_dc"] == pytest.approx(3.75, rel=1e-9)
    assert found["a3"] == pytest.approx(expected, rel=1e-6)


def test_pair_cubic_over_linear():
    v = np.linspace(-0.2, 0.2, 201)
    found = model_blocks.pair_terms(v, 4.14e-3 * (v + 0.55 * v ** 3))
    assert found["g1"] == pytest.approx(4.14e-3, rel=1e-9)
    assert found["c3"] == pytest.approx(0.55, rel=1e-6)
    assert model_blocks.pair_terms(v, 4.14e-3 * (v - 0.55 * v ** 3))["c3"] == pytest.approx(-0.55, rel=1e-6)
    with pytest.raises(model_blocks.InputError, match="falls"):
        model_blocks.pair_terms(v, -4.14e-3 * v)


@pytest.mark.parametrize("x, y", [
    (np.linspace(-0.1, 0.1, 201), np.where(np.linspace(-0.1, 0.1, 201) > 0, 1.0, -1.0)),  # a step, no polynomial
    (np.linspace(0.0, 0.1, 201), np.linspace(0.0, 0.1, 201)),  # one side of zero
    (np.linspace(-0.1, 0.1, 6), np.linspace(-0.1, 0.1, 6)),  # too few points
    (np.linspace(-0.1, 0.1, 201), np.full(201, 0.45)),  # no response
    (np.linspace(-0.1, 0.1, 201), np.append(np.linspace(-0.1, 0.1, 200), np.nan)),
])
def test_bad_sweep_fails(x, y):
    with pytest.raises(model_blocks.InputError):
        model_blocks.odd_fit(x, y)


# TRIM
def test_trim_offset_and_step():
    found = model_blocks.trim_terms(out_64=3.47e-6, out_plus=-3.47e-3, out_minus=3.47e-3, out_32=0.0358,
                                    out_96=-0.0358)
    assert found["dc_gain"] == pytest.approx(-3.47, rel=1e-9)
    assert found["vos_mv"] == pytest.approx(-1e-3, rel=1e-9)
    assert found["lsb_mv"] == pytest.approx(0.0716 / 3.47 * 1e3 / 64, rel=1e-9)


def test_trim_step_keeps_its_sign():
    found = model_blocks.trim_terms(out_64=-3.47e-6, out_plus=-3.47e-3, out_minus=3.47e-3, out_32=-0.0358,
                                    out_96=0.0358)
    assert found["vos_mv"] == pytest.approx(1e-3, rel=1e-9)
    assert found["lsb_mv"] == pytest.approx(-0.0716 / 3.47 * 1e3 / 64, rel=1e-9)


def test_trim_without_gain_fails():
    with pytest.raises(model_blocks.InputError, match="DC gain"):
        model_blocks.trim_terms(out_64=0.0, out_plus=1e-3, out_minus=1e-3, out_32=0.03, out_96=-0.03)


# QUAD TONES
def write_quad_record(path, upper, lower, residual, amplitude):
    time = np.linspace(0.0, 131e-9, 65501)
    gate = 2 / math.pi * amplitude * (upper * np.cos(2 * np.pi * 2.40e9 * time + 0.4)
                                      + lower * np.cos(2 * np.pi * 2.38e9 * time - 1.1))
    rf = 3.0 * gate + residual * np.sin(2 * np.pi * 2.39e9 * time + 0.2)
    columns = [time, 0.6 + gate / 2, 0.6 - gate / 2, 1.2 + rf / 2, 1.2 - rf / 2]
    with open(path, "w") as handle:
        handle.write("time v(gp) v(gn) v(rfp) v(rfn)\n")
        for row in np.column_stack(columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


@pytest.mark.parametrize("upper, lower", [(0.6, 0.5), (0.5, 0.6)])
def test_quad_factors_on_known_lines(tmp_path, upper, lower):
    write_quad_record(tmp_path / "quad.txt", upper, lower, residual=2e-3, amplitude=0.31)
    found = model_blocks.quad_terms(tmp_path / "quad.txt", 0.31, 2.39e9, 10e6)
    assert found["k_usb"] == pytest.approx(upper, rel=2e-3)
    assert found["k_lsb"] == pytest.approx(lower, rel=2e-3)
    assert found["residual_v"] == pytest.approx(2e-3, rel=1e-2)


def test_quad_record_missing_a_column_fails(tmp_path):
    path = tmp_path / "quad.txt"
    path.write_text("time v(gp) v(rfp) v(rfn)\n0 0 0 0\n1e-7 0 0 0\n")
    with pytest.raises(FAILURES):
        model_blocks.quad_terms(path, 0.31, 2.39e9, 10e6)
    with pytest.raises(FAILURES):
        model_blocks.quad_terms(tmp_path / "absent.txt", 0.31, 2.39e9, 10e6)


# SIMULATOR OUTPUT
def test_sweep_table():
    table = model_blocks.read_table(CASES / "sweep.txt", ("v(ifp)", "v(ifn)", "v(if_outp)", "v(if_outn)"))
    assert list(table["v(ifp)"] - table["v(ifn)"]) == pytest.approx([-1e-3, 0.0, 1e-3], abs=1e-12)
    assert list(table["v(if_outp)"] - table["v(if_outn)"]) == pytest.approx([7e-3, 0.0, -7e-3], abs=1e-12)


@pytest.mark.parametrize("name, columns", [("sweep_garbled.txt", ("v(ifp)",)), ("sweep_short_row.txt", ("v(ifp)",)),
                                           ("sweep.txt", ("v(gp)",)), ("absent.txt", ("v(ifp)",))])
def test_bad_table_fails(name, columns):
    with pytest.raises(model_blocks.InputError):
        model_blocks.read_table(CASES / name, columns)


def test_clean_log_gives_values():
    text = model_blocks.check_log(CASES / "clean.log")
    found = model_blocks.printed_values(text, ("a1", "zin", "rout"))
    assert found == {"a1": pytest.approx(3.751656802), "zin": pytest.approx(1262.261141),
                     "rout": pytest.approx(1471.680967)}


def test_singular_matrix_that_gmin_stepping_completes_is_let_through():
    text = model_blocks.check_log(CASES / "singular_recovered.log")
    assert model_blocks.printed_values(text, ("out_64",)) == {"out_64": pytest.approx(3.0144284929e-07)}


def test_singular_matrix_inside_a_line_is_let_through_where_gmin_stepping_completes():
    text = model_blocks.check_log(CASES / "singular_midline.log")
    assert model_blocks.printed_values(text, ("lsb_out_mv",)) == {"lsb_out_mv": pytest.approx(1.0046120234)}


def test_singular_matrix_that_true_gmin_stepping_completes_is_let_through():
    assert "out_64" in model_blocks.check_log(CASES / "singular_true_gmin.log")


@pytest.mark.parametrize("name", ["timestep.log", "error.log", "absent.log", "singular_failed.log"])
def test_failed_simulation_fails(name):
    with pytest.raises(model_blocks.InputError):
        model_blocks.check_log(CASES / name)


def test_missing_or_repeated_value_fails():
    text = (CASES / "clean.log").read_text()
    with pytest.raises(model_blocks.InputError, match="h_usb"):
        model_blocks.printed_values(text, ("a1", "h_usb"))
    with pytest.raises(model_blocks.InputError, match="twice"):
        model_blocks.printed_values(text + "a1 = 4.0\n", ("a1",))
    with pytest.raises(model_blocks.InputError, match="finite"):
        model_blocks.printed_values("a1 = inf\n", ("a1",))


# PARAMETER FILE
def test_parameter_file(tmp_path):
    path = tmp_path / "sirmix_params.svh"
    model_blocks.write_parameters(path, parameters(), views())
    lines = path.read_text().splitlines()
    assert [line.split()[1] for line in lines] == [f"SIRMIX_{name}" for name in model_blocks.PARAMETERS]
    assert all(line.startswith("`define ") and " // tt, extracted core" in line for line in lines)
    assert float(lines[0].split()[2]) == pytest.approx(3.75, rel=1e-9)
    assert float(lines[1].split()[2]) == pytest.approx(-15.2, rel=1e-9)


@pytest.mark.parametrize("changes", [{"A3": math.nan}, {"K_USB": math.inf}, {"H_LO": -math.inf}, {"A1": 0.0},
                                     {"ZIN": -50.0}, {"LSB_MV": 0.0}, {"C3": "0.55"}])
def test_parameter_file_refuses_a_bad_value(tmp_path, changes):
    path = tmp_path / "sirmix_params.svh"
    with pytest.raises(model_blocks.InputError):
        model_blocks.write_parameters(path, parameters(**changes), views())
    assert not path.exists()


def test_parameter_file_refuses_a_missing_or_extra_name(tmp_path):
    values = parameters()
    del values["RESIDUAL_V"]
    with pytest.raises(model_blocks.InputError, match="RESIDUAL_V"):
        model_blocks.write_parameters(tmp_path / "p.svh", values, views())
    with pytest.raises(model_blocks.InputError, match="A5"):
        model_blocks.write_parameters(tmp_path / "p.svh", parameters(A5=1.0), views())
    without_view = views()
    del without_view["H_USB"]
    with pytest.raises(model_blocks.InputError, match="H_USB"):
        model_blocks.write_parameters(tmp_path / "p.svh", parameters(), without_view)


# MODEL BENCH
def test_model_output():
    found = model_bench.model_figures((CASES / "model_ok.txt").read_text())
    assert found == {"gain_db": pytest.approx(11.898658), "iip3_dbm": pytest.approx(1.348361),
                     "ft_code64_dbc": pytest.approx(-65.106732)}


@pytest.mark.parametrize("name", ["model_fatal.txt", "model_nan.txt", "model_no_iip3.txt"])
def test_bad_model_output_fails(name):
    with pytest.raises(model_blocks.InputError):
        model_bench.model_figures((CASES / name).read_text())


def test_gain_error_in_both_orders():
    assert model_bench.gain_error(11.9, 12.1) == pytest.approx(0.2)
    assert model_bench.gain_error(12.1, 11.9) == pytest.approx(0.2)


def test_figures_refuse_a_value_that_is_not_finite():
    model = {"gain_db": 11.9, "iip3_dbm": 1.3, "ft_code64_dbc": -65.0}
    transistor = {"gain_db": 12.1, "ft_code64_dbc": -51.5, "k_upper": 0.92, "k_lower": 0.94, "gate_envelope": 1.19}
    found = model_bench.figures(parameters(), model, transistor)
    assert found["gain_error_db"] == pytest.approx(0.2)
    assert found["k_usb"] == pytest.approx(0.52)
    with pytest.raises(model_blocks.InputError, match="not finite"):
        model_bench.figures(parameters(), model, {**transistor, "gain_db": math.nan})
