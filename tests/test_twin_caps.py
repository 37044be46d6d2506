import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("twin_caps", ROOT / "layout" / "twin_caps.py")
twin_caps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(twin_caps)

TEXT = (CASES / "int1_twin_caps.spice").read_text()


def test_totals_ratio_coupling_and_load():
    (a, b, ca, cb, ratio, cab, load), = twin_caps.pairs(TEXT, [("outp", "outn")])
    # outp: 100 + 5 + 3; outn: 120 + 5 + 2.5
    assert (ca, cb) == (pytest.approx(108.0), pytest.approx(127.5))
    assert ratio == pytest.approx(127.5 / 108.0)
    assert cab == pytest.approx(5.0)
    # larger side with the coupling counted twice, 132.5, rounded up to 5 fF
    assert load == 135


def test_either_order_gives_the_same_ratio_and_load():
    forward = twin_caps.pairs(TEXT, [("outp", "outn")])[0]
    backward = twin_caps.pairs(TEXT, [("outn", "outp")])[0]
    assert (backward[2], backward[3]) == (forward[3], forward[2])
    assert backward[4:] == forward[4:]
    assert forward[4] > 1.1


def test_equal_twins_and_a_load_on_the_step():
    (_, _, ca, cb, ratio, cab, load), = twin_caps.pairs(TEXT, [("xota_d1n", "xota_d1p")])
    assert (ca, cb, cab) == (pytest.approx(42.0), pytest.approx(44.5), pytest.approx(2.0))
    assert ratio == pytest.approx(44.5 / 42.0)
    assert load == 50
    assert twin_caps.singles(TEXT, ["cmc"]) == [("cmc", pytest.approx(61.0), 65)]


@pytest.mark.parametrize("change", [
    ("Cw1 outn vss 0.12p", "Cw1 outn vss twelve"),
    ("Cw1 outn vss 0.12p", "Cw1 outn vss"),
    ("Cw1 outn vss 0.12p", "Cw1 outn vss -0.12p"),
    (".subckt int1 vdd vss outp outn", "* no subcircuit"),
])
def test_garbled_netlist_fails(change):
    with pytest.raises(twin_caps.CapError):
        twin_caps.pairs(TEXT.replace(*change), [("outp", "outn")])


def test_missing_net_fails():
    with pytest.raises(twin_caps.CapError):
        twin_caps.pairs(TEXT, [("vgp", "vgn")])


def test_missing_file_fails(tmp_path):
    assert twin_caps.main(["twin_caps.py", str(tmp_path / "none.spice")]) == 1
