import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "coupling"
sys.path.insert(0, str(ROOT / "tools"))

import coupling  # noqa: E402


def run(argv, capsys):
    try:
        code = coupling.main([str(arg) for arg in argv])
    except SystemExit as stop:
        code = stop.code
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    values = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


# KNOWN ANSWERS
def test_gate_side_worst(capsys):
    code, out, _ = run([CASES / "gates_worst.spice"], capsys)
    assert code == 0
    values = figures(out)
    assert values["c_lgp_qp_ff"] == pytest.approx(0.35)  # two capacitors, one in reverse order
    assert values["c_lgn_qp_ff"] == pytest.approx(0.20)
    assert values["imbalance_lgp_qp_ff"] == pytest.approx(0.15)
    assert values["c_lgp_gn_ff"] == pytest.approx(0.02)
    assert values["c_lgn_gn_ff"] == pytest.approx(0.26)
    assert values["imbalance_lgp_gn_ff"] == pytest.approx(0.24)
    assert values["imbalance_lgp_gp_ff"] == pytest.approx(0.0)
    assert values["c_lop_rfp_ff"] == pytest.approx(0.05)
    assert values["c_lon_rfp_ff"] == pytest.approx(0.12)
    assert values["imbalance_lop_rfp_ff"] == pytest.approx(0.07)
    assert values["c_lop_qn_ff"] == pytest.approx(0.0)
    assert "LGP/LGN against GN" in out
    assert out.splitlines()[-1] == "imbalance_ff = 0.2400"


def test_pin_side_worst(capsys):
    code, out, _ = run([CASES / "pins_worst.spice"], capsys)
    assert code == 0
    values = figures(out)
    assert values["imbalance_lop_rfp_ff"] == pytest.approx(0.40)
    assert values["imbalance_lgp_gn_ff"] == pytest.approx(0.24)
    assert "LOP/LON against RFP" in out
    assert out.splitlines()[-1] == "imbalance_ff = 0.4000"


def test_other_subcircuit_ignored():
    capacitance, nets = coupling.read_capacitance(CASES / "gates_worst.spice", "core")
    assert capacitance[frozenset(("lgp", "qp"))] == pytest.approx(0.35)
    assert capacitance[frozenset(("lgp", "untied_substrate"))] == pytest.approx(1.5)
    assert "gp" in nets and "vb7" in nets


def test_net_options(capsys):
    code, out, _ = run([CASES / "gates_worst.spice", "--gates", "lgn,lgp", "--victims", "QP,X=GN"], capsys)
    assert code == 0
    values = figures(out)
    assert values["c_lgn_x_ff"] == pytest.approx(0.26)
    assert values["imbalance_ff"] == pytest.approx(0.24)


@pytest.mark.parametrize("text, farads", [("3e-16", 3e-16), ("0.26f", 0.26e-15), ("1.5fF", 1.5e-15),
                                          ("2p", 2e-12), ("1MEG", 1e6), ("4m", 4e-3)])
def test_values(text, farads):
    assert coupling.parse_value(text) == pytest.approx(farads)


def test_command_line():
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "coupling.py"), str(CASES / "pins_worst.spice")],
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "imbalance_ff = 0.4000"


# BAD INPUT
@pytest.mark.parametrize("case, message", [
    ("missing_net.spice", "net GN is not in the netlist"),
    ("garbled_value.spice", "bad capacitance"),
    ("short_line.spice", "capacitor line"),
    ("no_capacitors.spice", "no capacitors"),
    ("no_core.spice", "no subcircuit core"),
    ("empty.spice", "no capacitors"),
    ("absent.spice", "No such file"),
])
def test_bad_input_fails(case, message, capsys):
    code, out, err = run([CASES / case], capsys)
    assert code == 1
    assert message in err
    assert "imbalance_ff" not in out


def test_missing_named_net_fails(capsys):
    code, _, err = run([CASES / "gates_worst.spice", "--victims", "QP,GP=xout_gq"], capsys)
    assert code == 1
    assert "xout_gq" in err


def test_unpaired_nets_fail(capsys):
    code, _, err = run([CASES / "gates_worst.spice", "--pins", "LOP"], capsys)
    assert code == 1
    assert "two nets" in err


def test_negative_value_fails():
    with pytest.raises(ValueError):
        coupling.parse_value("-1e-16")
