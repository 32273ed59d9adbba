import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import mixer_figures  # noqa: E402

IF_PINS = 0.085
IF_STAGE = 0.34


def write_record(path, wanted, leak, gates=True, image=None):
    """A differential record: IF at the pins, RF tones at the output, sidebands k*(2/pi)*IF_STAGE at the gates."""
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate([np.linspace(0, 140e-9, 40001), rng.uniform(0, 140e-9, 3000)]))
    time = np.unique(time)
    columns = {
        "v(rfp)": 1.2 + 0.5 * (wanted * np.cos(2 * np.pi * 2.40e9 * time + 0.3) + leak * np.cos(2 * np.pi * 2.39e9 * time - 1.0)
                               + (image if image is not None else wanted) * np.cos(2 * np.pi * 2.38e9 * time + 2.0)),
        "v(ifp)": 0.45 + 0.5 * IF_PINS * np.sin(2 * np.pi * 10e6 * time),
    }
    columns["v(rfn)"] = 2.4 - columns["v(rfp)"]
    columns["v(ifn)"] = 0.9 - columns["v(ifp)"]
    if gates:
        upper, lower = 0.6 * 2 / math.pi * IF_STAGE, 0.5 * 2 / math.pi * IF_STAGE
        gate = upper * np.cos(2 * np.pi * 2.40e9 * time) + lower * np.cos(2 * np.pi * 2.38e9 * time)
        columns["v(xdut.xtop.xcore.gp)"] = 0.6 + gate / 2
        columns["v(xdut.xtop.xcore.gn)"] = 0.6 - gate / 2
        columns["v(xdut.xtop.if_outp)"] = 0.45 - 0.5 * IF_STAGE * np.sin(2 * np.pi * 10e6 * time)
        columns["v(xdut.xtop.if_outn)"] = 0.9 - columns["v(xdut.xtop.if_outp)"]
    names = ["time", *columns]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.column_stack([time, *columns.values()]):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


@pytest.fixture
def folder(tmp_path):
    write_record(tmp_path / "lo7.txt", wanted=4 * IF_PINS, leak=0.04 * IF_PINS)
    write_record(tmp_path / "lo5.txt", wanted=2 * IF_PINS, leak=0.01 * IF_PINS, gates=False)
    return tmp_path


def test_gain_delta_and_feedthrough(folder):
    found = mixer_figures.figures(folder)
    assert found["gain_db"] == pytest.approx(20 * math.log10(4), abs=0.01)
    assert found["gain5_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert found["lo5_delta_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert found["ft_code64_dbc"] == pytest.approx(20 * math.log10(0.01), abs=0.05)


def test_delta_is_unsigned_in_both_orders(tmp_path):
    write_record(tmp_path / "lo7.txt", wanted=2 * IF_PINS, leak=0.01)
    write_record(tmp_path / "lo5.txt", wanted=4 * IF_PINS, leak=0.01, gates=False)
    found = mixer_figures.figures(tmp_path)
    assert found["gain5_db"] > found["gain_db"]
    assert found["lo5_delta_db"] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_image_is_not_counted(tmp_path):
    write_record(tmp_path / "lo7.txt", wanted=3 * IF_PINS, leak=0.01, image=9 * IF_PINS)
    write_record(tmp_path / "lo5.txt", wanted=3 * IF_PINS, leak=0.01, gates=False, image=0.1)
    assert mixer_figures.figures(tmp_path)["gain_db"] == pytest.approx(20 * math.log10(3), abs=0.01)


def test_sidebands_at_the_gates(folder):
    found = mixer_figures.figures(folder)
    assert found["k_upper"] == pytest.approx(0.6, rel=0.005)
    assert found["k_lower"] == pytest.approx(0.5, rel=0.005)
    assert found["gate_envelope"] == pytest.approx((0.6 + 0.5) * 2 / math.pi, rel=0.01)


def test_main_prints_figures(folder, capsys):
    assert mixer_figures.main([str(folder)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("gain_db = ")
    assert all(" = " in line for line in lines)


@pytest.mark.parametrize("broken", ["missing", "no_gates", "garbled"])
def test_bad_input_fails(folder, broken, capsys):
    if broken == "missing":
        (folder / "lo5.txt").unlink()
    elif broken == "no_gates":
        write_record(folder / "lo7.txt", wanted=4 * IF_PINS, leak=0.01, gates=False)
    else:
        text = (folder / "lo7.txt").read_text().splitlines()
        text[5] = text[5].replace("e", "x", 1)
        (folder / "lo7.txt").write_text("\n".join(text) + "\n")
    assert mixer_figures.main([str(folder)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error" in captured.err


def test_usage():
    assert mixer_figures.main([]) == 2
