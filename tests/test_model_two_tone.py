import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases" / "model_two_tone"
sys.path.insert(0, str(HERE.parent / "tools"))

import model_blocks  # noqa: E402

LO_HZ = 2.39e9
LOW_HZ, HIGH_HZ = 10e6, 12e6


def write_record(path, cubic, amplitude=0.02, extra_high=0.0):
    times = model_blocks.TWO_TONE_SETTLE + model_blocks.STEP * np.arange(50001)
    drive = amplitude * (np.cos(2 * np.pi * LOW_HZ * times) + np.cos(2 * np.pi * HIGH_HZ * times))
    envelope = 2.5 * (drive + cubic * drive ** 3) + extra_high * np.cos(2 * np.pi * (2 * HIGH_HZ - LOW_HZ) * times)
    rf = envelope * np.cos(2 * np.pi * LO_HZ * times)
    rows = "\n".join(f"{t:.12e} {v / 2:.12e} {-v / 2:.12e}" for t, v in zip(times, rf))
    path.write_text("time v(rfp) v(rfn)\n" + rows + "\n")
    return amplitude


# KNOWN ANSWERS
@pytest.mark.parametrize("cubic", [0.6, 1.2, -0.6])
def test_chain_cubic_reads_the_cubic_of_a_modulated_envelope(tmp_path, cubic):
    amplitude = write_record(tmp_path / "rf.txt", cubic)
    low, high = model_blocks.chain_cubic(tmp_path / "rf.txt", amplitude, LO_HZ, LOW_HZ, HIGH_HZ)
    assert low.real == pytest.approx(cubic, rel=2e-3)
    assert high.real == pytest.approx(cubic, rel=2e-3)
    assert abs(low.imag) < 1e-3 and abs(high.imag) < 1e-3


def test_cubic_ratios_of_plain_lines():
    cubic = -0.5
    low, high = model_blocks.cubic_ratios([2.0, 2.0, 1.5 * cubic, 1.5 * cubic], 1.0)
    assert low == pytest.approx(cubic) and high == pytest.approx(cubic)


# LINE ORDER
def test_an_extra_upper_line_moves_the_upper_ratio_alone(tmp_path):
    amplitude = write_record(tmp_path / "rf.txt", 0.6, extra_high=1e-5)
    low, high = model_blocks.chain_cubic(tmp_path / "rf.txt", amplitude, LO_HZ, LOW_HZ, HIGH_HZ)
    assert low.real == pytest.approx(0.6, rel=2e-3)
    assert high.real > 0.6 * 1.05


def test_lines_in_the_other_order_swap_the_ratios():
    lines = [2.0, 2.0, 1.5 * 0.3, 1.5 * -0.9]
    low, high = model_blocks.cubic_ratios(lines, 1.0)
    swapped = model_blocks.cubic_ratios([lines[1], lines[0], lines[3], lines[2]], 1.0)
    assert (low, high) == pytest.approx((0.3, -0.9))
    assert swapped == pytest.approx((-0.9, 0.3))


# BAD INPUT
@pytest.mark.parametrize("name", ["rf_garbled.txt", "rf_no_column.txt", "absent.txt"])
def test_bad_record_fails(name):
    with pytest.raises(model_blocks.FAILURES):
        model_blocks.chain_cubic(CASES / name, 0.08, LO_HZ, LOW_HZ, HIGH_HZ)


def test_zero_fundamental_fails():
    with pytest.raises(model_blocks.InputError):
        model_blocks.cubic_ratios([0.0, 1.0, 1e-6, 1e-6], 1.0)


def test_zero_amplitude_fails():
    with pytest.raises(model_blocks.InputError):
        model_blocks.cubic_ratios([1.0, 1.0, 1e-6, 1e-6], 0.0)
