import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import record  # noqa: E402


def tree(root, ota="xm1 d1 in_p tail tail sg13_lv_pmos w=4800u l=1u ng=120\n"):
    for name, text in {"circuits/ota_amplifier.spice": ota, "layout/ota.tcl": "box 0 0 1 1\n",
                       "benches/twotone.sp": "* two tones\n"}.items():
        os.makedirs(os.path.join(root, os.path.dirname(name)), exist_ok=True)
        with open(os.path.join(root, name), "w") as handle:
            handle.write(text)


def test_round_trip(tmp_path):
    tree(tmp_path)
    path = os.path.join(tmp_path, "record.txt")
    record.write(path, {"tt": (15.94, "bound", 4.33), "ss_hot": (8.43, "figure", 8.2)}, "make twotone", root=tmp_path)
    assert record.current_iip3("ss_hot", path, root=tmp_path) == (8.43, "figure")
    assert record.current_iip3("tt", path, root=tmp_path) == (15.94, "bound")
    with pytest.raises(record.RecordError):
        record.current_iip3("ff_cold", path, root=tmp_path)


def test_moved_design_refused(tmp_path):
    tree(tmp_path)
    path = os.path.join(tmp_path, "record.txt")
    record.write(path, {"tt": (15.94, "figure", 15.1)}, "make twotone", root=tmp_path)
    tree(tmp_path, ota="xm1 d1 in_p tail tail sg13_lv_pmos w=4700u l=1u ng=120\n")
    with pytest.raises(record.RecordError, match="moved"):
        record.current_iip3("tt", path, root=tmp_path)


def test_new_file_moves_digest(tmp_path):
    tree(tmp_path)
    before = record.digest(tmp_path)
    with open(os.path.join(tmp_path, "circuits", "lo_divider.spice"), "w") as handle:
        handle.write("* divider\n")
    assert record.digest(tmp_path) != before


@pytest.mark.parametrize("text", [
    "",
    "tt +15.9 figure\n",
    "digest 1234\ntt +15.9 figure\n",
    "digest " + "a" * 64 + "\ntt +15.9\n",
    "digest " + "a" * 64 + "\ntt +15.9 figure\n",
    "digest " + "a" * 64 + "\ntt +15.9 bound low\n",
    "digest " + "a" * 64 + "\ntt fifteen figure +15.0\n",
    "digest " + "a" * 64 + "\ntt +15.9 figure +15.9\ntt +15.0 figure +15.0\n",
    "digest " + "a" * 64 + "\n",
])
def test_garbled_record_fails(tmp_path, text):
    path = os.path.join(tmp_path, "record.txt")
    with open(path, "w") as handle:
        handle.write(text)
    with pytest.raises(record.RecordError):
        record.read(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(record.RecordError):
        record.read(os.path.join(tmp_path, "none.txt"))
