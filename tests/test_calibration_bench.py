import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import calibration_bench  # noqa: E402
import model_blocks  # noqa: E402
from calibration_bench import InputError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "calibration_bench"


# DECKS
def test_deck_takes_header_netlist_and_parameters():
    text = calibration_bench.deck_text(CASES / "deck.sp", "/run/header.spice", "/run/cells.spice",
                                       {"code": 71, "mixing": 0})
    lines = text.splitlines()
    assert lines[0] == "Test deck: a calibration bench in small"
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".param code=71" in lines and ".param mixing=0" in lines
    assert ".param code=64" not in lines and ".param mixing=1" not in lines
    assert not any(line.startswith(".param vdd") for line in lines)
    assert "RFRAGMENT a 0 1k" in lines
    assert any(line.startswith(".subckt sirmix_fb ") for line in lines)
    assert any(line.startswith(".subckt sirmix ") for line in lines)
    assert "$ROOT" not in text and str(calibration_bench.ROOT / "build/cosim/cal_cosim.vvp") in text


def test_deck_writes_parameters_as_plain_numbers():
    lines = calibration_bench.deck_text(CASES / "deck.sp", "h", "n", {"code": "71.0"}).splitlines()
    assert ".param code=71" in lines
    with pytest.raises(InputError, match="not a number"):
        calibration_bench.deck_text(CASES / "deck.sp", "h", "n", {"code": "seventy"})


def test_deck_keeps_its_own_values_unless_told():
    lines = calibration_bench.deck_text(CASES / "deck.sp", "h", "n").splitlines()
    assert ".param code=64" in lines and ".param mixing=1" in lines


def test_deck_without_the_parameter_fails():
    with pytest.raises(InputError, match="no .param max_step_ps"):
        calibration_bench.deck_text(CASES / "deck.sp", "h", "n", {"max_step_ps": 250})


def test_deck_without_the_circuit_fails():
    with pytest.raises(InputError, match="no .include of ../circuit/sirmix.sp"):
        calibration_bench.deck_text(CASES / "no_circuit.sp", "h", "n")


def test_missing_deck_fails():
    with pytest.raises(InputError):
        calibration_bench.deck_text(CASES / "absent.sp", "h", "n")


# FIGURES
@pytest.mark.parametrize("code", [64.5, 128.0, -1.0])
def test_found_code_must_be_a_trim_code(code):
    with pytest.raises(InputError, match="no trim code"):
        calibration_bench.found_code({"code_found": code})


def test_found_code():
    assert calibration_bench.found_code({"code_found": 81.0}) == 81


def test_sample_offset_in_both_orders():
    lsb = {"lsb_out_mv": 0.5}
    assert calibration_bench.sample_offset_lsb({"residual_mv": 1.0}, {**lsb, "offset_calibrated_mv": 0.9}) \
        == pytest.approx(0.2)
    assert calibration_bench.sample_offset_lsb({"residual_mv": 0.9}, {**lsb, "offset_calibrated_mv": 1.0}) \
        == pytest.approx(0.2)


def test_sample_offset_needs_an_lsb():
    with pytest.raises(InputError, match="no LSB"):
        calibration_bench.sample_offset_lsb({"residual_mv": 1.0}, {"lsb_out_mv": 0.0, "offset_calibrated_mv": 1.0})


@pytest.mark.parametrize("found, reference", [(70.0, 66.0), (62.0, 66.0)])
def test_code_error_is_the_distance(found, reference):
    transient = {"code_found": found, "done_us": 2.96, "oor": 0.0, "residual_mv": -0.5}
    operating_point = {"code_reference": reference, "lsb_out_mv": 1.0}
    values = calibration_bench.figures(transient, operating_point, 0.01)
    assert values["code_error_lsb"] == 4.0
    assert values["residual_lsb"] == pytest.approx(-0.5)


def test_run_outside_signoff_fails(monkeypatch, capsys):
    for name in ("DIR", "HEADER", "NETLIST"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert calibration_bench.main(["calibration"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# LOGS
def test_singular_matrix_that_gmin_stepping_completes_is_let_through():
    assert "Data Rows" in model_blocks.check_settled_log(CASES / "singular_recovered.log")


@pytest.mark.parametrize("name, words", [("singular_failed.log", "singular matrix"), ("timestep.log", "Timestep too small"),
                                         ("absent.log", "absent.log")])
def test_bad_log_fails(name, words):
    with pytest.raises(InputError, match=words):
        model_blocks.check_settled_log(CASES / name)
