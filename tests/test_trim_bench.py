"""Tests of the trim bench's window figure, with the simulator replaced by a table"""

import math

import pytest

from seaquad import benches
from seaquad.measure import MeasureError
from test_post import figures

LOW, MIDDLE, HIGH = benches.BANDS_HZ


def bands(low, middle, high):
    return {LOW: low, MIDDLE: middle, HIGH: high}


# Choice of the farthest value

@pytest.mark.parametrize("band_gains, expected", [
    (bands((5.3, 5.2), (5.0, 4.9), (4.4, 4.5)), 4.4),
    (bands((4.4, 4.5), (5.0, 4.9), (5.3, 5.2)), 4.4),
    (bands((5.2, 5.8), (5.0, 5.1), (4.6, 4.7)), 5.8),
    (bands((4.6, 4.7), (5.0, 5.1), (5.8, 5.2)), 5.8),
])
def test_farthest_in_both_orders(band_gains, expected):
    print(f"checking the farthest of {band_gains}")
    assert benches.farthest_from_centre(band_gains) == expected


@pytest.mark.parametrize("band_gains, expected", [
    (bands((5.6, 5.5), (5.4, 5.3), (5.2, 5.1)), 5.6),
    (bands((4.9, 4.8), (4.7, 4.6), (4.5, 4.4)), 4.4),
    (bands((5.35, 5.0), (5.0, 5.0), (4.6, 5.0)), 4.6),
    (bands((5.45, 5.0), (5.0, 5.0), (4.6, 5.0)), 5.45),
])
def test_farthest_keeps_its_side_of_the_centre(band_gains, expected):
    assert benches.farthest_from_centre(band_gains) == expected


def test_farthest_is_judged_from_the_window_centre_not_the_tester_target():
    band_gains = bands((5.5, 5.5), (5.2, 5.2), (4.6, 4.6))
    assert benches.farthest_from_centre(band_gains) == 5.5
    assert benches.farthest_from_centre(band_gains, centre=5.2) == 4.6


@pytest.mark.parametrize("band_gains", [
    {LOW: (5.0, 5.0), MIDDLE: (5.0, 5.0)},
    bands((5.0, 5.0), (5.0,), (5.0, 5.0)),
    bands((5.0, 5.0), (5.0, 5.0), (math.nan, 5.0)),
    bands((5.0, None), (5.0, 5.0), (5.0, 5.0)),
    bands((5.0, 5.0), (5.0, "garbled"), (5.0, 5.0)),
])
def test_farthest_refuses_a_missing_value(band_gains):
    with pytest.raises(MeasureError):
        benches.farthest_from_centre(band_gains)


# Whole bench on a table of gain by code and band

TILT_DB = {LOW: 0.3, MIDDLE: 0.0, HIGH: -0.6}


TT_HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerCAP.lib cap_typ
.lib /kit/cornerHBT.lib hbt_typ
.lib /kit/cornerDIO.lib dio_tt
.temp 27
"""


class FakeCorner:
    name = "tt"
    header = TT_HEADER


def fake_converted(calls):
    def converted(corner, name, code, lo_hz, vdd=None, temp=None, extra_saves=(), stop=None, start=None):
        calls.append((code, lo_hz, vdd, temp))
        gain = 1.0 + 0.5 * code + TILT_DB[lo_hz]
        return [gain, gain + 0.02], None
    return converted


def test_trim_bench_judges_every_band_at_the_trimmed_code(monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(benches, "Corner", FakeCorner)
    monkeypatch.setattr(benches, "converted", fake_converted(calls))
    monkeypatch.setattr(benches, "TARGET_DB", 5.0)
    benches.trim()
    found = figures(capsys.readouterr().out)

    # code 8 gives 5.0 dB at 3.96 GHz, so the high band is 0.6 dB under the centre
    assert found["gain_untrimmed_db"] == pytest.approx(5.01)
    assert found["trim_i_3432_db"] == pytest.approx(5.3)
    assert found["trim_q_4488_db"] == pytest.approx(4.42)
    assert found["gain_trim_db"] == pytest.approx(4.4)
    # the search lands on code 8 and the table gives 5 for the tt models
    assert found["table_error"] == 3

    # every band runs at 27 C and 1.2 V, and the tester band is not run twice
    bands_run = [call for call in calls if call[1] != benches.TRIM_LO_HZ]
    assert sorted(bands_run) == [(8, LOW, 1.2, 27.0), (8, HIGH, 1.2, 27.0)]
    assert all((vdd, temp) == (1.2, 27.0) for _, _, vdd, temp in calls)


def test_trim_bench_fails_where_the_table_has_no_entry(monkeypatch):
    class MismatchCorner(FakeCorner):
        header = TT_HEADER.replace("mos_tt\n", "mos_tt_mismatch\n")
    monkeypatch.setattr(benches, "Corner", MismatchCorner)
    monkeypatch.setattr(benches, "converted", fake_converted([]))
    monkeypatch.setattr(benches, "TARGET_DB", 5.0)
    with pytest.raises(MeasureError):
        benches.trim()
