import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import tiatone  # noqa: E402
from records import figures, write_record  # noqa: E402

STEP = 0.5e-9
COLUMNS = list(tiatone.OUTPUTS + tiatone.SATURATION)


def write_run(folder, tone_mv=105.0, low_uv=20.0, high_uv=50.0, dip_p=0.0, dip_n=0.0, decay=None,
              stop=1.3e-6, columns=COLUMNS, log="No. of Data Rows : 2601\n"):
    """Differential outputs around 0.3 V, and m6's saturation voltages, with known content."""
    time = np.arange(0.0, stop + STEP / 2, STEP)
    value = 1e-3 * tone_mv * (np.cos(2 * math.pi * 3e6 * time) + np.cos(2 * math.pi * 5e6 * time))
    value += 1e-6 * low_uv * np.cos(2 * math.pi * 1e6 * time + 0.4)
    value += 1e-6 * high_uv * np.cos(2 * math.pi * 7e6 * time - 1.1)
    if decay is not None:
        value += 1e-3 * np.exp(-time / decay) * np.cos(2 * math.pi * 7e6 * time)
    positive, negative = 0.3 + value / 2, 0.3 - value / 2
    # the saturation voltage sits 50 mV under the drain except for one dip inside the window
    saturation_p = positive - 0.05
    saturation_n = negative - 0.05
    saturation_p[np.argmin(abs(time - 0.8e-6))] += dip_p
    saturation_n[np.argmin(abs(time - 0.9e-6))] += dip_n
    table = dict(zip(COLUMNS, [positive, negative, saturation_p, saturation_n]))
    write_record(os.path.join(folder, "tiatone.dat"), columns, time, [table[column] for column in columns])
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)


# known tones and products

def test_known_tones_and_products(tmp_path, capsys):
    write_run(tmp_path, tone_mv=105.0, low_uv=20.0, high_uv=50.0)
    tiatone.main(str(tmp_path))
    result = figures(capsys.readouterr().out)
    assert result["tone_mv"] == pytest.approx(105.0, rel=1e-3)
    assert result["im3_1mhz_uv"] == pytest.approx(20.0, rel=0.02)
    assert result["im3_7mhz_uv"] == pytest.approx(50.0, rel=0.02)
    assert result["im3_dbc"] == pytest.approx(20 * math.log10(50e-6 / 0.105), abs=0.05)
    assert result["m6_margin_mv"] == pytest.approx(50.0, abs=1e-6)


def test_worst_product_in_either_order(tmp_path, capsys):
    write_run(tmp_path, low_uv=50.0, high_uv=20.0)
    tiatone.main(str(tmp_path))
    result = figures(capsys.readouterr().out)
    assert result["im3_1mhz_uv"] == pytest.approx(50.0, rel=0.02)
    assert result["im3_7mhz_uv"] == pytest.approx(20.0, rel=0.02)
    assert result["im3_dbc"] == pytest.approx(20 * math.log10(50e-6 / 0.105), abs=0.05)


@pytest.mark.parametrize("dip_p, dip_n", [(0.08, 0.03), (0.03, 0.08)])
def test_least_margin_of_either_side(tmp_path, capsys, dip_p, dip_n):
    # a dip of 80 mV takes that side 30 mV into triode
    write_run(tmp_path, dip_p=dip_p, dip_n=dip_n)
    tiatone.main(str(tmp_path))
    assert figures(capsys.readouterr().out)["m6_margin_mv"] == pytest.approx(-30.0, abs=1e-6)


# runs that must fail

def test_unsettled_record_fails(tmp_path):
    write_run(tmp_path, decay=150e-9)
    with pytest.raises(measure.MeasureError, match="not settled"):
        tiatone.main(str(tmp_path))


def test_missing_tone_fails(tmp_path):
    write_run(tmp_path, tone_mv=0.0)
    with pytest.raises(measure.MeasureError, match="tone"):
        tiatone.main(str(tmp_path))


def test_short_record_fails(tmp_path):
    write_run(tmp_path, stop=1.2e-6)
    with pytest.raises(measure.MeasureError, match="outside the record"):
        tiatone.main(str(tmp_path))


def test_missing_saturation_column_fails(tmp_path):
    write_run(tmp_path, columns=COLUMNS[:3])
    with pytest.raises(measure.MeasureError, match="no column"):
        tiatone.main(str(tmp_path))


def test_garbled_record_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "tiatone.dat"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        tiatone.main(str(tmp_path))


def test_missing_record_fails(tmp_path):
    (tmp_path / "run.log").write_text("No. of Data Rows : 10\n")
    with pytest.raises(measure.MeasureError, match="missing"):
        tiatone.main(str(tmp_path))


def test_transient_operating_point_fails(tmp_path):
    write_run(tmp_path, log="Warning: Transient op finished successfully\n")
    with pytest.raises(measure.MeasureError, match="operating point"):
        tiatone.main(str(tmp_path))
