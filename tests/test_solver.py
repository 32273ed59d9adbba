import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = sorted(ROOT.glob("signoff/*.toml")) + sorted(ROOT.glob("bench/*.toml"))
NOISE = re.compile(r"^\s*noise\s", re.IGNORECASE | re.MULTILINE)
SPARSE = re.compile(r"^\s*\.options?\s.*\bsparse\b", re.IGNORECASE | re.MULTILINE)
KLU = re.compile(r"^\s*\.options?\s.*\bklu\b", re.IGNORECASE | re.MULTILINE)


def decks():
    found = sorted(ROOT.glob("bench/*.sp")) + sorted(ROOT.glob("bench/model/*.sp"))
    assert len(found) > 20
    return found


def test_every_configuration_with_decks_sets_klu():
    checked = 0
    for path in CONFIGS:
        table = tomllib.loads(path.read_text())
        if "spice" not in table:
            continue
        assert "klu" in table["spice"]["options"].split(), path.name
        checked += 1
    assert checked >= 3


def test_noise_decks_name_the_sparse_solver_and_no_other_deck_does():
    noise = []
    for path in decks():
        text = path.read_text()
        assert not KLU.search(text), f"{path.name} names KLU, which the configuration already sets"
        if NOISE.search(text):
            noise.append(path.name)
            assert SPARSE.search(text), f"{path.name} runs .noise without the sparse solver"
        else:
            assert not SPARSE.search(text), f"{path.name} names the sparse solver but runs no .noise"
    assert sorted(noise) == ["comparator_noise.sp", "noise.sp", "noise_check.sp"]
