import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import model_if  # noqa: E402
from records import write_record  # noqa: E402

DECK = """* Gurquad model: tone at LO + 20 MHz
vrf rf_src 0 sin(0 10m 2420000000.0)
rrf rf_src rf 50
.save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(xdut.g_ip)
.control
tran 1p 105n 0 2p
wrdata model_20mhz.dat v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(xdut.g_ip)
.endc
.end
"""
NAMES = ["v(if_i_p)", "v(if_i_n)", "v(if_q_p)", "v(if_q_n)"]


def record(path, gains_db, sign=1.0):
    """Every tone at its own gain on I and, 90 deg later, on Q."""
    time = np.arange(0, model_if.SETTLE + model_if.WINDOW + 1e-9, 0.5e-9)
    i = np.zeros_like(time)
    q = np.zeros_like(time)
    for offset, gain in zip(model_if.OFFSETS, gains_db):
        amplitude = model_if.TONE * 10 ** (gain / 20)
        i += amplitude * np.cos(2 * math.pi * offset * time)
        q += sign * amplitude * np.sin(2 * math.pi * offset * time)
    write_record(path, NAMES, time, [0.3 + i / 2, 0.3 - i / 2, 0.3 + q / 2, 0.3 - q / 2], digits=9)


def test_gains_of_known_tones(tmp_path):
    gains_db = np.linspace(9.0, 5.0, len(model_if.OFFSETS))
    record(tmp_path / "run.dat", gains_db)
    measured = model_if.gains(str(tmp_path / "run.dat"))
    assert measured[:, 0] == pytest.approx(gains_db, abs=0.02)
    assert measured[:, 1] == pytest.approx(gains_db, abs=0.02)


def test_gain_of_a_halved_tone_reads_6_db_less(tmp_path):
    gains_db = np.full(len(model_if.OFFSETS), 8.0)
    gains_db[3] -= 20 * math.log10(2)
    record(tmp_path / "run.dat", gains_db)
    measured = model_if.gains(str(tmp_path / "run.dat"))
    assert measured[3, 0] == pytest.approx(8.0 - 6.02, abs=0.02)
    assert measured[2, 0] == pytest.approx(8.0, abs=0.02)


def test_multitone_deck_replaces_source_run_and_record():
    deck = model_if.multitone_deck(DECK)
    assert deck.count("sin(0 0.002") == len(model_if.OFFSETS)
    assert "rrf rf_node0 rf 50" in deck
    assert "vrf8 rf_node8 0 sin" in deck
    assert "wrdata model_if.dat" in deck and "v(xdut.g_ip)" not in deck


@pytest.mark.parametrize("broken", [DECK.replace("vrf rf_src", "vtone rf_src"), DECK.replace("tran 1p", "* tran")])
def test_multitone_deck_refuses_another_deck(broken):
    with pytest.raises(measure.MeasureError):
        model_if.multitone_deck(broken)


def test_gains_of_a_short_or_missing_record_fail(tmp_path):
    time = np.arange(0, 1e-6, 1e-9)
    write_record(tmp_path / "short.dat", NAMES, time, [time * 0] * 4)
    with pytest.raises(measure.MeasureError):
        model_if.gains(str(tmp_path / "short.dat"))
    with pytest.raises(measure.MeasureError):
        model_if.gains(str(tmp_path / "missing.dat"))
