"""Tests of the gain and reach benches' two-tone reading, with the simulator replaced by tables"""

import math

import numpy as np
import pytest

from seaquad import benches, measure
from seaquad import run as bench_run
from seaquad.measure import MeasureError
from test_post import figures

LOW, MIDDLE, HIGH = benches.BANDS_HZ


def half_source(p_dbm):
    return measure.available_voc(p_dbm) / 2


def two_tone_file(path, lo_hz, gains, stop=bench_run.RUN_S, step=2e-12):
    """I and Q with both gain-bench tones at known gains, LO and RF feedthrough, a drift and a supply current."""
    t = np.arange(0, stop + step / 2, step)
    columns = []
    for index, pair in enumerate(zip(*gains)):
        wave = 0.3 + 2e6 * t + 0.0066 * np.cos(2 * np.pi * lo_hz * t + index) + 0.002 * np.cos(4 * np.pi * lo_hz * t)
        for tone, gain, phase in zip(benches.GAIN_TONES_HZ, pair, (0.3, -1.2)):
            wave += half_source(bench_run.RF_DBM) * 10 ** (gain / 20) * np.cos(2 * np.pi * tone * t + phase + index)
            wave += 0.001 * np.cos(2 * np.pi * (lo_hz + tone) * t)
        columns.append(wave)
    columns.append(np.full_like(t, -6e-3))
    rows = np.column_stack([t] + columns)
    path.write_text("\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")


def test_two_tones_are_read_apart(tmp_path):
    known = [(5.2, 5.1), (4.3, 4.0)]
    two_tone_file(tmp_path / "out.txt", HIGH, known)
    gains, data = benches.tone_gains(tmp_path, bench_run.RF_DBM, bench_run.SETTLE_S, bench_run.RUN_S, 3,
                                     lo_hz=HIGH, tones=benches.GAIN_TONES_HZ)
    print(f"read {gains} against {known}")
    assert len(data) == 4
    for read, expected in zip(gains, known):
        assert read == pytest.approx(expected, abs=0.01)


def test_two_tones_of_a_garbled_or_short_run_fail(tmp_path):
    two_tone_file(tmp_path / "out.txt", HIGH, [(5.2, 5.1), (4.3, 4.0)], stop=25e-9)
    with pytest.raises(MeasureError):
        benches.tone_gains(tmp_path, bench_run.RF_DBM, bench_run.SETTLE_S, bench_run.RUN_S, 3, lo_hz=HIGH,
                           tones=benches.GAIN_TONES_HZ)
    (tmp_path / "out.txt").write_text("0 1 2 3\n1e-9 garbled 2 3\n")
    with pytest.raises(MeasureError):
        benches.tone_gains(tmp_path, bench_run.RF_DBM, bench_run.SETTLE_S, bench_run.RUN_S, 3, lo_hz=HIGH,
                           tones=benches.GAIN_TONES_HZ)


def test_tones_are_chained_in_series():
    deck = benches.rf_tones(-30, 4e9, (100e6, 250e6))
    lines = deck.splitlines()
    print(deck)
    assert [line.split()[1:3] for line in lines] == [["rfs", "rf1"], ["rf1", "0"]]
    assert "4.1e+09" in lines[0] and "4.25e+09" in lines[1]
    assert f"{measure.available_voc(-30):.9g}" in lines[1]
    assert benches.rf_tones(-30, 4e9, (100e6,)) == benches.rf_tone(-30, 4.1e9)


# Whole benches on tables

class FakeCorner:
    name = "tt"


def fake_tones(table, curves=None):
    """converted_tones that answers from {lo_hz: ((I, Q) at each tone)}, or from {lo_hz: curve}."""
    def converted_tones(corner, name, code, lo_hz, tones, **options):
        t = np.linspace(0, bench_run.RUN_S, 301)
        data = [t, t, t, np.full_like(t, -6e-3)]
        if curves is not None:
            return [(gain, gain + 0.01) for gain in curves[lo_hz]], data
        return [list(pair) for pair in table[lo_hz]], data
    return converted_tones


@pytest.mark.parametrize("table", [
    {LOW: ((5.3, 5.2), (4.9, 5.0)), MIDDLE: ((5.0, 5.1), (4.6, 4.7)), HIGH: ((4.6, 4.5), (4.2, 3.9))},
    {LOW: ((4.6, 4.5), (4.2, 3.9)), MIDDLE: ((5.0, 5.1), (4.6, 4.7)), HIGH: ((5.3, 5.2), (4.9, 5.0))},
])
def test_gain_bench_takes_the_worst_of_each_figure(monkeypatch, capsys, table):
    monkeypatch.setattr(benches, "Corner", FakeCorner)
    monkeypatch.setattr(benches, "trimmed_code", lambda corner: 7)
    monkeypatch.setattr(benches, "converted_tones", fake_tones(table))
    benches.gain()
    found = figures(capsys.readouterr().out)
    print(found)
    assert found["gain_db"] == pytest.approx(4.5)
    assert found["gain_250_db"] == pytest.approx(3.9)
    assert found["flatness_db"] == pytest.approx(0.6)
    assert found["idd_ma"] == pytest.approx(6.0)


@pytest.mark.parametrize("poles", [(700e6, 650e6, 600e6), (600e6, 650e6, 700e6)])
def test_reach_bench_takes_the_narrowest_band(monkeypatch, capsys, poles):
    curves = {lo_hz: list(5.0 - 10 * np.log10(1 + (np.array(benches.REACH_TONES_HZ) / pole) ** 2))
              for lo_hz, pole in zip(benches.BANDS_HZ, poles)}
    monkeypatch.setattr(benches, "Corner", FakeCorner)
    monkeypatch.setattr(benches, "converted_tones", fake_tones(None, curves))
    benches.reach()
    found = figures(capsys.readouterr().out)
    print(found)

    # a 600 MHz pole is 1 dB under its 100 MHz gain at 325 MHz and 3 dB under at 615 MHz
    assert found["reach_1db_mhz"] == pytest.approx(325.3, abs=2)
    assert found["reach_3db_mhz"] == pytest.approx(614.6, abs=3)


def test_reach_bench_fails_on_a_curve_that_never_falls(monkeypatch):
    flat = {lo_hz: [5.0] * len(benches.REACH_TONES_HZ) for lo_hz in benches.BANDS_HZ}
    monkeypatch.setattr(benches, "Corner", FakeCorner)
    monkeypatch.setattr(benches, "converted_tones", fake_tones(None, flat))
    with pytest.raises(MeasureError):
        benches.reach()


def test_schroeder_phases_spread_the_comb():
    phases = benches.schroeder_phases(23)
    t = np.linspace(0, 20e-9, 20001)
    comb = sum(np.cos(2 * np.pi * tone * t + math.radians(phase))
               for tone, phase in zip(benches.REACH_TONES_HZ, phases))
    aligned = sum(np.cos(2 * np.pi * tone * t) for tone in benches.REACH_TONES_HZ)
    print(f"crest factor {comb.max() / comb.std():.2f} against {aligned.max() / aligned.std():.2f}")
    assert comb.max() < 0.5 * aligned.max()
