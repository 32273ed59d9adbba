import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic_bench"
sys.path.insert(0, str(ROOT / "tools"))

import logic_bench  # noqa: E402

FAILURES = logic_bench.FAILURES


# WHOLE-CIRCUIT DECK
def test_trim_word_for_code_96():
    lines = logic_bench.alter_code(96, 1.2).splitlines()
    assert lines[0] == "alter vt6 dc = 1.200000e+00"
    assert lines[1] == "alter vt5 dc = 1.200000e+00"
    assert all(line.endswith("= 0.000000e+00") for line in lines[2:])
    assert len(lines) == 7


def test_trim_word_for_code_32_sets_bit_5_alone():
    lines = logic_bench.alter_code(32, 1.08).splitlines()
    assert [line.split()[1] for line in lines if not line.endswith("= 0.000000e+00")] == ["vt5"]


def test_operating_point_values(tmp_path):
    log = tmp_path / "trim_op.log"
    log.write_text("Doing analysis at TEMP = 27\ndiff_32 = 3.580219e-02\ndiff_96 = -3.580126e-02\n")
    assert logic_bench.differences(log) == {32: pytest.approx(35.80219e-3), 96: pytest.approx(-35.80126e-3)}


@pytest.mark.parametrize("text", ["diff_32 = 3.58e-02\n",
                                  "diff_32 = 3.58e-02\ndiff_96 = -3.58e-02\nTransient op finished successfully\n",
                                  "Error: no such vector xdut.xtop.if_outp\ndiff_32 = 1\ndiff_96 = 2\n"])
def test_bad_operating_point_fails(tmp_path, text):
    log = tmp_path / "trim_op.log"
    log.write_text(text)
    with pytest.raises(FAILURES):
        logic_bench.differences(log)


# TESTBENCH OUTPUT
def test_testbench_figures():
    found = logic_bench.figures((CASES / "testbench.log").read_text(), logic_bench.TESTBENCH_FIGURES, "case")
    assert found["failures"] == 0
    assert found["noise_share_370uv_pct"] == pytest.approx(99.75)
    assert found["cases_offset"] == 168


@pytest.mark.parametrize("name", ["testbench_no_failures.log", "testbench_no_offset_cases.log", "testbench_fatal.log",
                                  "testbench_garbled.log"])
def test_bad_testbench_output_fails(name):
    with pytest.raises(FAILURES):
        logic_bench.figures((CASES / name).read_text(), logic_bench.TESTBENCH_FIGURES, name)


# TESTBENCH AROUND THE RTL
def test_rtl_passes_with_the_transistor_sign(tmp_path):
    found = logic_bench.testbench(tmp_path, [logic_bench.RTL], {32: 35.8e-3, 96: -35.8e-3})
    assert found["failures"] == 0
    assert found["reset_unknowns"] == 0
    assert found["transistor_ideal_code"] == 64


def test_offset_from_the_operating_point_moves_the_code(tmp_path):
    found = logic_bench.testbench(tmp_path, [logic_bench.RTL], {32: 25.0e-3, 96: -45.0e-3})
    assert found["transistor_ideal_code"] == 55
    assert found["failures"] == 0


def test_reversed_sign_fails(tmp_path):
    found = logic_bench.testbench(tmp_path, [logic_bench.RTL], {32: -35.8e-3, 96: 35.8e-3})
    assert found["failures"] >= 1


# DECK TEXT
def test_deck_sets_codes_32_and_96_through_the_pin_word():
    deck = logic_bench.operating_point_deck("header.spice", "cells.spice", 1.2)
    assert deck.splitlines()[0].startswith("Sirmix logic bench")
    assert "XDUT vdd 0 ifp ifn" in deck
    first, second = deck.index("print diff_32"), deck.index("print diff_96")
    assert deck.index("alter vt5 dc = 1.200000e+00") < first
    assert first < deck.index("alter vt6 dc = 1.200000e+00") < second
