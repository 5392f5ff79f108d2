import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_fingers  # noqa: E402

SCHEMATIC = """* two switches
.subckt pair rf g_a g_b x_a x_b vss
xa rf g_a x_a vss sg13_lv_nmos w=16u l=0.13u ng=2
xb rf g_b x_b vss sg13_lv_nmos w=8u l=0.13u ng=1
.ends pair
"""

# Magic's order: the second finger has its drain on x_a, and vss is no port
EXTRACTED = """* NGSPICE file created from pair_flat.ext - technology: ihp-sg13g2

.subckt pair_flat rf g_a g_b x_a x_b
X0 rf g_a x_a vss sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.13u
X1 x_a g_a rf vss sg13_lv_nmos ad=1.52p pd=8.38u as=2.0p ps=10u w=8u l=0.13u
X2 rf g_b x_b vss sg13_lv_nmos ad=1p pd=5u
+ as=1p ps=5u w=8u l=0.13u
X3 rf g_b x_b vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=8u l=0.2u
C0 g_a vss 4.1f $ **FLOATING
C1 rf x_a 11.5865f
C2 vss vss 1f
.ends
"""


def run(tmp_path, extracted=EXTRACTED, schematic=SCHEMATIC, cell="pair"):
    (tmp_path / "magic.spice").write_text(extracted)
    (tmp_path / "cell.spice").write_text(schematic)
    code = merge_fingers.main([str(tmp_path / "magic.spice"), str(tmp_path / "cell.spice"), cell, str(tmp_path / "out.spice")])
    return code, (tmp_path / "out.spice").read_text() if code == 0 else ""


def devices(text):
    found = []
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            found.append((words[1:6], dict(word.split("=") for word in words[6:])))
    return found


def test_fingers_merge_with_junctions_by_net(tmp_path):
    code, text = run(tmp_path)
    assert code == 0
    (nodes, values), *_ = devices(text)
    assert nodes == ["rf", "g_a", "x_a", "vss", "sg13_lv_nmos"]
    assert values["w"] == "16u" and values["ng"] == "2" and values["l"] == "0.13u"
    # rf carries 2.72p from the first finger and 2.0p from the second
    assert float(values["ad"][:-1]) == pytest.approx(4.72)
    assert float(values["as"][:-1]) == pytest.approx(3.04)
    assert float(values["pd"][:-1]) == pytest.approx(26.68)
    assert float(values["ps"][:-1]) == pytest.approx(16.76)
    # the kit's pre-layout gate overlap stays, since Magic extracts no gate-to-contact coupling
    assert "pre_layout" not in values


def test_other_gate_or_length_stays_apart(tmp_path):
    code, text = run(tmp_path)
    found = devices(text)
    assert len(found) == 3
    assert [values["l"] for _, values in found] == ["0.13u", "0.13u", "0.2u"]
    assert [values["ng"] for _, values in found] == ["2", "1", "1"]


def test_ports_follow_the_schematic(tmp_path):
    code, text = run(tmp_path)
    assert ".subckt pair rf g_a g_b x_a x_b vss" in text.splitlines()
    assert text.rstrip().endswith(".ends pair")


def test_capacitors_kept_and_comments_dropped(tmp_path):
    code, text = run(tmp_path)
    capacitors = [line for line in text.splitlines() if line.startswith("C")]
    assert capacitors == ["Cw0 g_a vss 4.1e-15", "Cw1 rf x_a 1.15865e-14"]
    assert "FLOATING" not in text and "$" not in text


def test_shorted_dummy_keeps_its_area_on_one_net(tmp_path):
    extracted = EXTRACTED.replace("X3 rf g_b x_b vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=8u l=0.2u",
                                  "X3 vss vss vss vss sg13_lv_nmos ad=1p pd=5u as=3p ps=7u w=8u l=0.13u")
    code, text = run(tmp_path, extracted)
    dummy = [values for nodes, values in devices(text) if nodes[:4] == ["vss"] * 4]
    assert len(dummy) == 1
    assert float(dummy[0]["ad"][:-1]) == pytest.approx(4.0) and float(dummy[0]["as"][:-1]) == 0.0


@pytest.mark.parametrize("broken, problem", [
    ("w=8u l=0.13u\nX1", "w=8x l=0.13u\nX1"),
    ("C1 rf x_a 11.5865f", "R1 rf x_a 10"),
    ("C1 rf x_a 11.5865f", "C1 rf x_a"),
    ("X2 rf g_b x_b vss sg13_lv_nmos ad=1p", "X2 rf g_b x_b vss nfet ad=1p"),
    ("X2 rf g_b x_b vss sg13_lv_nmos ad=1p", "X2 rf g_b x_b vss sg13_lv_nmos M=2 ad=1p"),
    (".ends\n", ""),
])
def test_garbled_extraction_fails(tmp_path, capsys, broken, problem):
    extracted = EXTRACTED.replace(broken, problem, 1)
    assert extracted != EXTRACTED
    code, _ = run(tmp_path, extracted)
    assert code == 1
    assert re.search(r"merge_fingers: ", capsys.readouterr().err)


def test_missing_extraction_fails(tmp_path):
    (tmp_path / "cell.spice").write_text(SCHEMATIC)
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "cell.spice"), "pair", str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_schematic_without_the_cell_fails(tmp_path):
    code, _ = run(tmp_path, cell="other")
    assert code == 1
