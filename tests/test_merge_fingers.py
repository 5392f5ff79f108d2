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
        if line[:1] in "Xx" and "mos" in line:
            words = line.split()
            found.append((words[1:6], dict(word.split("=") for word in words[6:])))
    return found


def names(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line[:1] in "Xx"}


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


# an amplifier half: a pair finger drawn each way, RA between drain and gate line, Cm in two
# plates, a shorted dummy
AMPLIFIER = """* half
.subckt half d1 in_p tail lg za out_p vss
xm1 d1 in_p tail tail sg13_lv_pmos w=80u l=1u ng=2
xra d1 lg vss rppd w=2u l=11.5u
xcc1 za out_p cap_cmim w=28.25u l=25u
xcc2 za out_p cap_cmim w=28.25u l=25u
.ends half
"""

AMPLIFIER_EXTRACTED = """* NGSPICE file created from half_flat.ext - technology: ihp-sg13g2

.subckt half_flat d1 in_p tail lg za out_p
X0 tail in_p d1 tail sg13_lv_pmos ad=12p pd=41u as=8p ps=40.6u w=40u l=1u
X1 d1 in_p tail tail sg13_lv_pmos ad=6p pd=40.3u as=10p ps=42u w=40u l=1u
X2 lg d1 vss rppd l=11.5u w=2u
X3 za out_p cap_cmim l=25u w=28.25u
X4 za out_p cap_cmim l=25u w=28.25u
X5 tail tail tail tail sg13_lv_pmos ad=3p pd=21u as=3p ps=21u w=20u l=1u
C0 d1 vss 46.2f $ **FLOATING
.ends
"""


def test_devices_take_their_schematic_names(tmp_path):
    code, text = run(tmp_path, AMPLIFIER_EXTRACTED, AMPLIFIER, "half")
    assert code == 0
    found = names(text)
    assert found["xra"] == ["lg", "d1", "vss", "rppd", "w=2u", "l=11.5u"]
    assert found["xcc1"] == ["za", "out_p", "cap_cmim", "w=28.25u", "l=25u"]
    assert found["xcc2"] == found["xcc1"]
    # the dummy has no counterpart and keeps a generic name, both junctions on its one net
    assert [nets for label, nets in found.items() if label.startswith("X")] == [
        ["tail", "tail", "tail", "tail", "sg13_lv_pmos", "w=20u", "l=1u", "ng=1", "ad=6p", "as=0p", "pd=42u", "ps=0u"]]


def test_named_transistor_turned_to_the_schematic_drain(tmp_path):
    code, text = run(tmp_path, AMPLIFIER_EXTRACTED, AMPLIFIER, "half")
    nets = names(text)["xm1"]
    assert nets[:5] == ["d1", "in_p", "tail", "tail", "sg13_lv_pmos"]
    values = dict(word.split("=") for word in nets[5:])
    assert values["w"] == "80u" and values["ng"] == "2"
    # d1 holds 8p from the first finger and 6p from the second; tail 12p and 10p
    assert float(values["ad"][:-1]) == pytest.approx(14.0)
    assert float(values["as"][:-1]) == pytest.approx(22.0)
    assert float(values["pd"][:-1]) == pytest.approx(80.9)
    assert float(values["ps"][:-1]) == pytest.approx(83.0)


@pytest.mark.parametrize("changed", [
    "xm1 d1 in_p tail tail sg13_lv_pmos w=40u l=1u ng=2",
    "xm1 d1 in_p tail tail sg13_lv_pmos w=80u l=2u ng=2",
    "xm1 d1 in_n tail tail sg13_lv_pmos w=80u l=1u ng=2",
    "xm1 d1 in_p tail vdd sg13_lv_pmos w=80u l=1u ng=2",
])
def test_other_size_or_nets_take_no_name(tmp_path, capsys, changed):
    schematic = AMPLIFIER.replace("xm1 d1 in_p tail tail sg13_lv_pmos w=80u l=1u ng=2", changed)
    assert schematic != AMPLIFIER
    code, text = run(tmp_path, AMPLIFIER_EXTRACTED, schematic, "half")
    assert code == 0
    assert "xm1" not in names(text)
    assert "xm1" in capsys.readouterr().err


def test_capacitor_plates_keep_their_order(tmp_path, capsys):
    schematic = AMPLIFIER.replace("xcc2 za out_p", "xcc2 out_p za")
    code, text = run(tmp_path, AMPLIFIER_EXTRACTED, schematic, "half")
    assert "xcc2" not in names(text)
    assert "xcc2" in capsys.readouterr().err


@pytest.mark.parametrize("broken, problem", [
    ("X2 lg d1 vss rppd l=11.5u w=2u", "X2 lg d1 vss rppd l=11.5u"),
    ("X2 lg d1 vss rppd l=11.5u w=2u", "X2 lg d1 rppd l=11.5u w=2u"),
    ("X3 za out_p cap_cmim l=25u w=28.25u", "X3 za out_p cap_cmim l=25u w=28.25u m=2"),
    ("X3 za out_p cap_cmim l=25u w=28.25u", "X3 za out_p vss cap_mim l=25u w=28.25u"),
])
def test_garbled_passive_fails(tmp_path, capsys, broken, problem):
    extracted = AMPLIFIER_EXTRACTED.replace(broken, problem)
    assert extracted != AMPLIFIER_EXTRACTED
    code, _ = run(tmp_path, extracted, AMPLIFIER, "half")
    assert code == 1
    assert "merge_fingers: " in capsys.readouterr().err


def test_floating_net_loses_its_capacitors(tmp_path):
    extracted = AMPLIFIER_EXTRACTED.replace(
        "C0 d1 vss 46.2f $ **FLOATING",
        "C0 d1 vss 46.2f $ **FLOATING\nC1 a_n1100_19090# d1 0.1f\nC2 a_n1100_19090# out_p 0.27f\nC3 lg out_p 2f")
    code, text = run(tmp_path, extracted, AMPLIFIER, "half")
    assert code == 0
    capacitors = [line for line in text.splitlines() if line.startswith("C")]
    assert capacitors == ["Cw0 d1 vss 4.62e-14", "Cw1 lg out_p 2e-15"]
