import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def cards(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "sg13_lv_nmos" in words:
            parameters = dict(word.split("=", 1) for word in words[6:])
            found[words[2], parameters["w"]] = (words[1], words[3], parameters)
    return found


@pytest.fixture
def merged():
    return merge_fingers.merge((CASES / "int1_fingers.spice").read_text())


def test_three_parallel_fingers_become_one_device(merged):
    text, (fingers, devices) = merged
    assert (fingers, devices) == (6, 3)
    drain, source, parameters = cards(text)["g1", "3e-06"]
    assert (drain, source) == ("mid", "outp")
    assert parameters["ng"] == "3"
    assert parameters["l"] == "0.13u"


def test_areas_go_to_their_own_net_whichever_way_a_finger_faces(merged):
    _, _, parameters = cards(merged[0])["g1", "3e-06"]
    # mid is x0's source, x1's drain and x2's source
    assert float(parameters["ad"]) == pytest.approx(0.5e-12 + 0.2e-12 + 0.34e-12)
    assert float(parameters["as"]) == pytest.approx(0.34e-12 + 0.34e-12 + 0.34e-12)
    assert float(parameters["pd"]) == pytest.approx((3.0 + 1.5 + 2.68) * 1e-6)
    assert float(parameters["ps"]) == pytest.approx(3 * 2.68e-6)


def test_other_gate_or_finger_width_stays_apart(merged):
    found = cards(merged[0])
    assert found["g2", "1e-06"][2]["ng"] == "1"
    assert found["g1", "2e-06"][2]["ng"] == "1"


def test_dummy_is_dropped_and_other_cards_kept(merged):
    text = merged[0]
    assert "sg13_lv_pmos" not in text
    assert "X6 inp outp cap_cmim l=18.2u w=18.2u" in text
    assert "Cw0 outp vss 4.1f" in text
    assert ".ends int1" in text


@pytest.mark.parametrize("change", [
    ("w=2u l=0.13u", "l=0.13u"),
    ("ad=0.34p pd=2.68u as=0.5p", "ad=0.34p pd=2.68u as=half"),
    ("X3 outp g2 mid vss", "X3 outp g2 mid"),
    ("ps=2.68u w=1u l=1u", "ps=2.68u w=1u l=1u ng=2"),
])
def test_garbled_transistor_fails(change):
    text = (CASES / "int1_fingers.spice").read_text().replace(*change)
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(text)


@pytest.mark.parametrize("text", ["", "* no subcircuit\nX0 a b c d sg13_lv_nmos w=1u l=1u\n",
                                  ".subckt int1 a b\nCw0 a b 1f\n.ends\n"])
def test_netlist_without_transistors_fails(text):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(text)


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
