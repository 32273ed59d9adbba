import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import reduce_fingers  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "reduce_fingers"


def device(text, name):
    lines = [line for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1
    fields = lines[0].split()
    return fields[1:6], dict(field.split("=") for field in fields[6:])


def test_parallel_fingers_become_one_instance():
    text, before, after = reduce_fingers.reduce((CASES / "fingers.spice").read_text())
    assert (before, after) == (5, 3)
    nets, params = device(text, "X0")
    assert nets == ["D1", "G1", "VSS", "VSS", "sg13_lv_nmos"]
    assert params["m"] == "3" and params["w"] == "2u" and params["l"] == "0.13u"
    # X1 is drawn the other way round, so its source area lands on D1
    assert float(params["ad"]) == pytest.approx((0.4 + 0.4 + 0.4) / 3 * 1e-12)
    assert float(params["as"]) == pytest.approx((0.7 + 0.3 + 0.7) / 3 * 1e-12)
    assert float(params["pd"]) == pytest.approx((2.4 + 2.4 + 2.4) / 3 * 1e-6)
    assert float(params["ps"]) == pytest.approx((4.7 + 2.3 + 4.7) / 3 * 1e-6)
    assert "X1" not in text.split() and "X4" not in text.split()


def test_other_gate_or_length_stays_apart():
    text, _, _ = reduce_fingers.reduce((CASES / "fingers.spice").read_text())
    assert device(text, "X2")[1]["m"] == "1"
    assert device(text, "X3")[1]["l"] == "0.26u"
    assert "X5 D1 VSS rppd l=38.4u w=0.5u b=0" in text and "C0 D1 VSS 1.5f" in text
    assert text.index("X0 ") < text.index("X2 ") < text.index("X3 ") < text.index("X5 ")


@pytest.mark.parametrize("line, words", [
    ("X9 D1 G1 VSS VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.7p ps=4.7u l=0.13u", "has no w"),
    ("X9 D1 G1 VSS VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.7p ps=4.7u w=2u l=0.13u m=2", "carries m"),
    ("X9 D1 G1 D1 VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.7p ps=4.7u w=2u l=0.13u", "drain and source on one net"),
    ("X9 D1 G1 VSS VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.7q ps=4.7u w=2u l=0.13u", "is not a number"),
])
def test_garbled_device_fails(line, words):
    text = (CASES / "fingers.spice").read_text().replace(".ends pair", line + "\n.ends pair")
    with pytest.raises(reduce_fingers.InputError, match=words):
        reduce_fingers.reduce(text)


def test_missing_or_empty_netlist_fails(tmp_path, capsys):
    assert reduce_fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 2
    (tmp_path / "empty.spice").write_text("* nothing\n")
    assert reduce_fingers.main([str(tmp_path / "empty.spice"), str(tmp_path / "out.spice")]) == 2
    assert "no .subckt" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
