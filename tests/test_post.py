"""Tests of the start-up and LO start-up posts on synthetic waveforms with known answers"""

import argparse
import math

import numpy as np
import pytest

from seaquad import post
from seaquad.measure import MeasureError

TARGETS = (0.5, 0.85, 0.45)
WAKE_S = 60e-9


def rise(t, t_from, tau, target):
    """Zero until t_from, then an exponential approach to target."""
    return np.where(t > t_from, target * (1 - np.exp(-np.clip(t - t_from, 0, None) / tau)), 0.0)


def write(path, t, columns):
    rows = np.column_stack([t] + list(columns))
    header = " ".join(["time"] + [f"v{index}" for index in range(len(columns))])
    path.write_text(header + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")


def edge_run(folder, taus_first, taus_rearm, current=4e-6):
    """EN at 20 ns, EN low from 600 to 620 ns, WAKE high for 60 ns after each edge."""
    t = np.linspace(0, 1200e-9, 24001)
    nodes = []
    for tau_first, tau_rearm, target in zip(taus_first, taus_rearm, TARGETS):
        first = rise(t, post.START_FIRST_S, tau_first, target)
        again = rise(t, post.START_REARM_S, tau_rearm, target)
        nodes.append(np.where(t < 600e-9, first, np.where(t < post.START_REARM_S, 0.0, again)))
    wake = np.where((t < post.START_FIRST_S + WAKE_S) | ((t >= 600e-9) & (t < post.START_REARM_S + WAKE_S)),
                    1.2, 0.0)
    write(folder / "start_edge.txt", t, nodes + [wake, np.full_like(t, current)])


def ramp_runs(folder, current=4e-6):
    """Supply ramps, already settled when the ramp ends at 10 us."""
    t = np.linspace(0, 10.6e-6, 10601)
    nodes = [rise(t, 7e-6, 20e-9, target) for target in TARGETS]
    wake = np.where((t > 7e-6) & (t < 7e-6 + WAKE_S), 1.2, 0.0)
    for name in ("start_ramp07.txt", "start_ramp09.txt", "start_toggle.txt"):
        write(folder / name, t, nodes + [wake, np.full_like(t, current)])


def figures(text):
    found = {}
    for line in text.splitlines():
        name, sep, rest = line.partition(" = ")
        if sep and name.isidentifier():
            found[name] = float(rest.split()[0])
    return found


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_startup_known_answer(folder, capsys):
    # 2 % of an exponential is tau ln 50; VBIAS is the slowest at 5 ns
    edge_run(folder, (5e-9, 2e-9, 1e-9), (5e-9, 2e-9, 1e-9))
    ramp_runs(folder)
    post.startup(None)
    found = figures(capsys.readouterr().out)
    assert found["start_ns"] == pytest.approx(5 * math.log(50), rel=0.01)
    assert found["wake_width_ns"] == pytest.approx(60, rel=0.01)
    assert found["rearm_ratio"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("first, rearm", [((5e-9, 2e-9, 1e-9), (5e-9, 8e-9, 1e-9)),
                                          ((5e-9, 8e-9, 1e-9), (5e-9, 2e-9, 1e-9))])
def test_startup_takes_the_slowest_case_and_node_in_both_orders(folder, capsys, first, rearm):
    edge_run(folder, first, rearm)
    ramp_runs(folder)
    post.startup(None)
    assert figures(capsys.readouterr().out)["start_ns"] == pytest.approx(8 * math.log(50), rel=0.01)


def test_startup_of_a_stuck_generator_prints_a_failing_lower_bound(folder, capsys):
    edge_run(folder, (5e-9, 2e-9, 1e-9), (5e-9, 2e-9, 1e-9), current=1e-9)
    ramp_runs(folder)
    post.startup(None)
    out = capsys.readouterr().out
    assert "at least" in out
    assert figures(out)["start_ns"] > 50


def test_startup_refuses_a_missing_run(folder):
    edge_run(folder, (5e-9, 2e-9, 1e-9), (5e-9, 2e-9, 1e-9))
    with pytest.raises(MeasureError):
        post.startup(None)


def lo_run(folder, delays):
    """Four square-ish LO gates whose swing grows from EN at 5 ns with the given time constants."""
    t = np.arange(0, 40e-9, 4e-12)
    phase = 2 * math.pi * post.LO_HZ * t
    columns = []
    for index, tau in enumerate(delays):
        envelope = rise(t, post.LO_EN_S, tau, 1.2)
        columns.append(0.5 * envelope * (1 + np.tanh(4 * np.sin(phase - index * math.pi / 2))))
    write(folder / "lo.txt", t, columns)


def test_lostart_known_answer_and_worst_in_both_orders(folder, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    # 5 % of an exponential swing is tau ln 20, to within half a period
    for delays in ((1e-9, 2e-9, 1e-9, 1e-9), (2e-9, 1e-9, 1e-9, 1e-9)):
        lo_run(folder, delays)
        post.lostart(None)
        assert figures(capsys.readouterr().out)["start_ns"] == pytest.approx(2 * math.log(20), abs=0.25)


def test_lostart_refuses_a_small_swing_and_a_missing_supply(folder, monkeypatch):
    lo_run(folder, (1e-9, 1e-9, 1e-9, 1e-9))
    with pytest.raises(MeasureError):
        post.lostart(None)
    monkeypatch.setenv("SIGNOFF_VDD", "2.0")
    with pytest.raises(MeasureError):
        post.lostart(None)


def test_dac_figures_known_answer():
    # I rises 0.5 dB a code with one 1.5 dB step; Q rises 0.4 dB a code
    curve_i = [0.5 * code + (1.0 if code >= 8 else 0.0) for code in range(16)]
    curve_q = [0.4 * code for code in range(16)]
    spans, largest, smallest = post.dac_figures(list(zip(curve_i, curve_q)))
    assert spans == pytest.approx([8.5, 6.0])
    assert largest == pytest.approx([1.5, 0.4])
    assert smallest == pytest.approx([0.5, 0.4])


@pytest.mark.parametrize("swap", [False, True])
def test_dac_figures_find_a_falling_step_in_either_path(swap):
    rising = [0.5 * code for code in range(16)]
    falling = list(rising)
    falling[5] = falling[6] + 0.3
    pairs = list(zip(falling, rising)) if swap is False else list(zip(rising, falling))
    _, largest, smallest = post.dac_figures(pairs)
    assert min(smallest) == pytest.approx(-0.3)
    assert max(largest) == pytest.approx(1.3)


def test_dac_figures_refuse_missing_codes():
    with pytest.raises(MeasureError):
        post.dac_figures([(0.0, 0.0)] * 15)
    with pytest.raises(MeasureError):
        post.dac_figures([(0.0,)] * 16)


def convert_run(folder, gain_i_db, gain_q_db, q_phase_deg):
    """Baseband tones at 100 MHz on a drifting offset, with I and Q at the given gains and phase."""
    t = np.arange(0, 60e-9, 5e-12)
    half_source = 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (-30 / 10)) / 2
    drift = 0.02 + 0.1 * t / 60e-9
    phase = 2 * math.pi * 100e6 * t + 0.4
    # LO feedthrough as large as the tone, over a window that holds no whole number of its periods
    feedthrough = 0.03 * np.cos(2 * math.pi * CONVERT_LO_HZ * t + 1.1)
    vi = half_source * 10 ** (gain_i_db / 20) * np.cos(phase) + drift + feedthrough
    vq = half_source * 10 ** (gain_q_db / 20) * np.cos(phase + math.radians(q_phase_deg)) - drift - feedthrough
    write(folder / "out.txt", t, [vi, vq])


CONVERT_LO_HZ = 4.488e9


def convert_arguments():
    return argparse.Namespace(tone=100e6, prf=-30.0, start=20e-9, lo=CONVERT_LO_HZ)


@pytest.mark.parametrize("q_phase, expected", [(90.0, 90.0), (84.0, 84.0), (96.0, 96.0), (-90.0, -90.0)])
def test_convert_known_gains_and_quadrature(folder, capsys, q_phase, expected):
    convert_run(folder, 6.0, 5.4, q_phase)
    post.convert(convert_arguments())
    found = figures(capsys.readouterr().out)
    assert found["gain_i_db"] == pytest.approx(6.0, abs=0.01)
    assert found["gain_q_db"] == pytest.approx(5.4, abs=0.01)
    assert found["gain_db"] == pytest.approx(5.4, abs=0.01)
    assert found["iq_gain_db"] == pytest.approx(-0.6, abs=0.01)
    assert found["quad_phase_deg"] == pytest.approx(expected, abs=0.1)


def test_convert_of_swapped_lo_wires_reads_q_opposite_i(folder, capsys):
    # LO90 on the I- switch leaves Q equal to minus I, 180 degrees
    convert_run(folder, 4.0, 4.0, 180.0)
    post.convert(convert_arguments())
    found = figures(capsys.readouterr().out)
    assert abs(found["quad_phase_deg"]) == pytest.approx(180.0, abs=0.1)
    assert found["iq_gain_db"] == pytest.approx(0.0, abs=0.01)


def test_convert_refuses_missing_and_garbled_data(folder):
    with pytest.raises(MeasureError):
        post.convert(convert_arguments())
    convert_run(folder, 6.0, 6.0, 90.0)
    lines = (folder / "out.txt").read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 1)
    (folder / "out.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post.convert(convert_arguments())
    t = np.arange(0, 60e-9, 5e-12)
    write(folder / "out.txt", t, [np.cos(2 * math.pi * 100e6 * t)])
    with pytest.raises(MeasureError):
        post.convert(convert_arguments())


def quadrature_pair(gain_db, phase_deg, amplitude=0.02):
    """I and Q phasors with Q at gain_db over I and phase_deg ahead of it."""
    i_phasor = amplitude * np.exp(0.4j)
    return i_phasor, i_phasor * 10 ** (gain_db / 20) * np.exp(1j * math.radians(phase_deg))


def test_quadrature_known_answer():
    phasors = [quadrature_pair(0.5, 87.0), quadrature_pair(-0.2, 91.0)]
    offsets = [(0.004, -0.006), (0.001, 0.002)]
    imbalance, phase_error, offset = post.quadrature_figures(phasors, offsets)
    assert imbalance == pytest.approx(0.5, abs=1e-6)
    assert phase_error == pytest.approx(3.0, abs=1e-6)
    assert offset == pytest.approx(0.006, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_quadrature_takes_the_largest_magnitude_in_both_orders(order):
    phasors = [quadrature_pair(0.1, 89.0), quadrature_pair(-0.6, 92.5)][::order]
    offsets = [(0.001, -0.009), (0.003, 0.002)][::order]
    imbalance, phase_error, offset = post.quadrature_figures(phasors, offsets)
    assert imbalance == pytest.approx(0.6, abs=1e-6)
    assert phase_error == pytest.approx(2.5, abs=1e-6)
    assert offset == pytest.approx(0.009, abs=1e-9)


def test_quadrature_of_a_swapped_q_channel_reads_180_degrees():
    # Q at -90 degrees from I, as with LO90 and LO270 swapped
    _, phase_error, _ = post.quadrature_figures([quadrature_pair(0.0, -90.0)], [(0.0, 0.0)])
    assert phase_error == pytest.approx(180.0, abs=1e-6)


@pytest.mark.parametrize("phasors, offsets", [
    ([], []),
    ([quadrature_pair(0.0, 90.0)], []),
    ([(0.02, float("nan"))], [(0.0, 0.0)]),
    ([(0.0, 0.02j)], [(0.0, 0.0)]),
    ([(0.02,)], [(0.0, 0.0)]),
    ([quadrature_pair(0.0, 90.0)], [(0.0, "garbled")]),
])
def test_quadrature_refuses_garbled_input(phasors, offsets):
    with pytest.raises(MeasureError):
        post.quadrature_figures(phasors, offsets)


def dac_runs(folder, q_gain_db=0.3, q_phase_deg=88.0, offset=0.005):
    """16 codes of a tone rising 0.5 dB a code, Q offset in gain and phase, a DC offset on Q."""
    t = np.linspace(0, 30e-9, 6001)

    # the tone starts from the operating point at t = 0 and is full before the read opens at
    # 2 ns, as the runs at tt and slow_cold are from 1.5 ns
    envelope = 1 - np.exp(-t / 0.25e-9)
    for code in range(16):
        amplitude = 0.01 * 10 ** ((2.0 + 0.5 * code) / 20) * envelope
        phase = 2 * math.pi * post.DAC_TONE_HZ * t + 0.3
        i_wave = amplitude * np.cos(phase) + 1e-3 * t / 30e-9
        q_wave = amplitude * 10 ** (q_gain_db / 20) * np.cos(phase + math.radians(q_phase_deg)) + offset
        write(folder / f"dac_code{code}", t, [i_wave, q_wave])


def test_dac_post_known_answer(folder, capsys):
    dac_runs(folder)
    post.dac(argparse.Namespace(prf=-30.0, tone=100e6, lo=3.96e9))
    found = figures(capsys.readouterr().out)
    assert found["span_db"] == pytest.approx(7.5, abs=0.01)
    assert found["step_db"] == pytest.approx(0.5, abs=0.01)
    assert found["step_min_db"] == pytest.approx(0.5, abs=0.01)
    assert found["iq_gain_db"] == pytest.approx(0.3, abs=0.01)
    assert found["iq_phase_deg"] == pytest.approx(2.0, abs=0.05)
    assert found["bb_offset_mv"] == pytest.approx(5.0, abs=0.01)


def test_dac_post_refuses_a_run_that_misses_the_operating_point(folder):
    dac_runs(folder)
    t = np.linspace(1e-9, 30e-9, 5801)
    write(folder / "dac_code7", t, [np.cos(2 * math.pi * 100e6 * t)] * 2)
    with pytest.raises(MeasureError):
        post.dac(argparse.Namespace(prf=-30.0, tone=100e6, lo=3.96e9))
