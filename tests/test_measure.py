"""Measurement tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from seaquad import measure
from seaquad.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def uneven_times(stop, mean_step, seed=1):
    """Random steps between 0.5 and 1.5 times mean_step, with one repeated point."""
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, int(stop / mean_step) + 10) * mean_step
    times = np.concatenate(([0.0], np.cumsum(steps)))
    times = times[times < stop]
    return np.insert(times, len(times) // 2, times[len(times) // 2])


# Reading wrdata files

def test_reads_names_and_drops_repeated_time():
    time, ramp, level = measure.read_wrdata(CASES / "wrdata_names.txt", 2)
    assert len(time) == 20 and np.all(np.diff(time) > 0)
    assert ramp == pytest.approx(2e9 * time) and np.all(level == 0.25)


def test_reads_plain_and_single_scale(tmp_path):
    time = np.linspace(0, 1e-9, 40)
    pairs, single = tmp_path / "pairs.txt", tmp_path / "single.txt"
    np.savetxt(pairs, np.column_stack([time, time, time, -time]))
    np.savetxt(single, np.column_stack([time, time, -time]))
    for path in pairs, single:
        x, first, second = measure.read_wrdata(path, 2)
        assert first == pytest.approx(time) and second == pytest.approx(-time)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_truncated.txt", "wrdata_short.txt",
                                  "wrdata_backwards.txt", "wrdata_nan.txt", "missing.txt"])
def test_bad_wrdata_fails(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name, 2)


def test_wrong_vector_count_fails():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "wrdata_names.txt", 3)


# Tones and means

def test_tone_amplitude_and_phase_on_uneven_steps():
    time = uneven_times(105e-9, 5e-12)
    wave = 0.4 + 0.03 * np.cos(2 * np.pi * 100e6 * time + 0.7) + 0.01 * np.cos(2 * np.pi * 3.96e9 * time)
    phasor = measure.tone(time, wave, 100e6, 30e-9, 104e-9, highest=16e9)
    assert abs(phasor) == pytest.approx(0.03, rel=0.005)
    assert np.angle(phasor) == pytest.approx(0.7, abs=0.01)
    assert measure.mean(time, wave, 30e-9, 104e-9, freq=100e6) == pytest.approx(0.4, abs=1e-4)


def test_tone_sine_phase_lags_cosine():
    time = np.linspace(0, 20e-9, 4001)
    for step in (None, 1e-11):
        phasor = measure.tone(time, np.sin(2 * np.pi * 100e6 * time), 100e6, 0, 20e-9, step=step)
        assert abs(phasor) == pytest.approx(1.0, rel=1e-4)
        assert np.angle(phasor) == pytest.approx(-np.pi / 2, abs=1e-3)


def test_tone_needs_a_whole_period_inside_the_data():
    time = np.linspace(0, 20e-9, 4001)
    wave = np.cos(2 * np.pi * 100e6 * time)
    for start, stop in [(12e-9, 20e-9), (5e-9, 25e-9), (-2e-9, 10e-9)]:
        with pytest.raises(MeasureError):
            measure.tone(time, wave, 100e6, start, stop)


def test_tone_refuses_coarse_data():
    time = np.linspace(0, 40e-9, 41)
    with pytest.raises(MeasureError):
        measure.tone(time, np.cos(2 * np.pi * 100e6 * time), 100e6, 0, 40e-9)


def test_mean_of_a_ramp():
    time = uneven_times(10e-9, 50e-12)
    assert measure.mean(time, 1e9 * time, 2e-9, 6e-9) == pytest.approx(4.0, rel=1e-9)


def test_windowed_tone_separates_three_off_bin_tones():
    time = uneven_times(40e-9, 2e-12, seed=2)
    freqs, amplitudes = [3.232e9, 3.432e9, 3.632e9], [0.1, 0.05, 0.2]
    wave = sum(a * np.cos(2 * np.pi * f * time + f / 1e10) for f, a in zip(freqs, amplitudes))
    for freq, amplitude in zip(freqs, amplitudes):
        phasor = measure.windowed_tone(time, wave, freq, 5.3e-9, 39.7e-9)
        assert abs(phasor) == pytest.approx(amplitude, rel=0.005)
        assert np.angle(phasor) == pytest.approx(freq / 1e10, abs=0.01)


# Gain, P1dB, S11 and worst case

def test_available_voc_and_gain():
    assert measure.available_voc(-30) == pytest.approx(0.02, rel=1e-12)
    assert measure.conversion_gain_db(0.01, -30) == pytest.approx(0.0, abs=1e-12)
    assert measure.conversion_gain_db(0.02, -30) == pytest.approx(20 * math.log10(2), rel=1e-12)
    with pytest.raises(MeasureError):
        measure.conversion_gain_db(0.0, -30)


def test_p1db_of_a_straight_compression():
    powers = np.arange(-40.0, -9.0, 2.0)
    gains = 5.0 - 0.5 * np.clip(powers + 20.0, 0, None)
    assert measure.p1db(powers, gains) == pytest.approx(-18.0, abs=1e-9)


def test_p1db_of_a_smooth_compression():
    powers = np.arange(-41.0, -4.0, 1.5)
    gains = 6.0 - 10 * np.log10(1 + 10 ** ((powers + 10.0) / 10))
    assert measure.p1db(powers, gains) == pytest.approx(-10 + 10 * math.log10(10 ** 0.1 - 1), abs=0.05)


def test_p1db_fails_when_undecided_or_malformed():
    cases = [([-30, -25, -20], [5, 5, 4.5]), ([-30, -25, -25, -20], [5, 5, 4, 3]), ([-30, -25], [5, 5, 3])]
    for powers, gains in cases:
        with pytest.raises(MeasureError):
            measure.p1db(powers, gains)


def test_s11_of_known_loads():
    current = 0.01 * np.exp(0.3j)
    assert measure.s11_db(50 * current, current, direction="into") < -40
    assert measure.s11_db(150 * current, current, direction="into") == pytest.approx(20 * math.log10(0.5))
    assert measure.s11_db(150 * current, -current, direction="out of") == pytest.approx(20 * math.log10(0.5))


def test_s11_current_sign_matters():
    current = 0.01 * np.exp(-0.2j)
    into = measure.s11_db(25 * current, current, direction="into")
    reversed_sign = measure.s11_db(25 * current, current, direction="out of")
    assert into == pytest.approx(20 * math.log10(1 / 3))
    assert reversed_sign == pytest.approx(20 * math.log10(3))


def test_worst_in_both_orders():
    for values in ([-9.5, -7.2, -8.1], [-8.1, -7.2, -9.5]):
        assert measure.worst(values, "max") == -7.2
        assert measure.worst(values, "min") == -9.5
    for values in ([], [1.0, math.nan]):
        with pytest.raises(MeasureError):
            measure.worst(values, "min")


# Wake-up

PERIOD = 10e-9
T_EN = 15e-9


def wake_wave(time, tone_on, offset):
    return offset + np.where(time > tone_on, 0.1, 0.0) * np.sin(2 * np.pi * time / PERIOD)


def test_wake_follows_the_tone_turning_on():
    time = uneven_times(200e-9, 50e-12)
    wave = wake_wave(time, 75e-9, 0.05)
    wake = measure.wake_time(time, wave, T_EN, 1 / PERIOD, 0.1, 0.05)

    # A window that holds a fraction x of the tone from its zero crossing reads 0.1 |x - (1 - exp(-4j pi x)) / (4j pi)|
    fraction = np.linspace(0, 1, 100001)
    partial = np.abs(fraction - (1 - np.exp(-4j * np.pi * fraction)) / (4j * np.pi))
    settle = 60e-9 + PERIOD * fraction[np.argmax(partial >= 10 ** (-1 / 20))]
    assert settle - PERIOD / 8 <= wake <= settle

    # Start the windows before the data begin with an earlier EN
    early = measure.wake_time(time, wave, 8e-9, 1 / PERIOD, 0.1, 0.05)
    assert settle + 7e-9 - PERIOD / 8 <= early <= settle + 7e-9


def test_wake_follows_a_late_offset():
    time = uneven_times(200e-9, 50e-12)
    tau = 30e-9
    wave = wake_wave(time, 30e-9, 0.1 * np.exp(-np.clip(time - T_EN, 0, None) / tau))

    # The window mean of the decay reaches 20 mV where 0.1 (tau/T)(1 - exp(-T/tau)) exp(-(end - T)/tau) = 0.02
    settle = PERIOD + tau * math.log(0.1 * tau * (1 - math.exp(-PERIOD / tau)) / (0.02 * PERIOD))
    wake = measure.wake_time(time, wave, T_EN, 1 / PERIOD, 0.1, 0.0)
    assert settle - PERIOD / 8 - 1e-12 <= wake <= settle


def test_wake_fails_when_never_settled_or_already_settled():
    time = uneven_times(200e-9, 50e-12)
    early_end = time[time < 88e-9]
    with pytest.raises(MeasureError):
        measure.wake_time(early_end, wake_wave(early_end, 75e-9, 0.05), T_EN, 1 / PERIOD, 0.1, 0.05)
    with pytest.raises(MeasureError):
        measure.wake_time(time, wake_wave(time, 75e-9, 0.05 + 3e5 * time), T_EN, 1 / PERIOD, 0.1, 0.05)
    with pytest.raises(MeasureError):
        measure.wake_time(time, wake_wave(time, 0.0, 0.05), T_EN, 1 / PERIOD, 0.1, 0.05)
    with pytest.raises(MeasureError):
        measure.wake_time(time, wake_wave(time, 0.0, 0.05), 8e-9, 1 / PERIOD, 0.1, 0.05)


# Printing

def test_print_figure(capsys):
    measure.print_figure("gain_db", 5.123456789)
    assert capsys.readouterr().out == "gain_db = 5.12346\n"
    for value in (math.nan, math.inf, None):
        with pytest.raises(MeasureError):
            measure.print_figure("gain_db", value)


# Settling and edges

def test_settle_time_of_an_exponential():
    t = np.linspace(0, 200e-9, 20001)
    v = 0.5 * (1 - np.exp(-np.clip(t - 20e-9, 0, None) / 10e-9))
    # 2 % of the final value is reached after ln(50) time constants
    assert measure.settle_time(t, v, 20e-9, 0.5, 0.02) == pytest.approx(10e-9 * math.log(50), rel=1e-3)
    assert measure.settle_time(t, v, 150e-9, 0.5, 0.02) == 0.0


def test_settle_time_from_above_and_after_a_dip():
    t = np.linspace(0, 100e-9, 10001)
    falling = 1.0 + np.exp(-t / 5e-9)
    assert measure.settle_time(t, falling, 0.0, 1.0, 0.01) == pytest.approx(5e-9 * math.log(100), rel=1e-3)
    dipped = np.where((t > 60e-9) & (t < 70e-9), 0.9, 1.0)
    assert measure.settle_time(t, dipped, 0.0, 1.0, 0.02) == pytest.approx(70e-9, abs=0.02e-9)


def test_settle_time_refuses_a_waveform_that_never_settles():
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError, match="outside"):
        measure.settle_time(t, np.zeros_like(t), 0.0, 0.5, 0.02)
    with pytest.raises(MeasureError):
        measure.settle_time(t, np.full_like(t, np.nan), 0.0, 0.5, 0.02)
    with pytest.raises(MeasureError):
        measure.settle_time(t, t, 200e-9, 0.5, 0.02)


def test_falling_edge_finds_the_first_fall_only():
    t = np.linspace(0, 200e-9, 2001)
    wake = np.where((t < 80e-9) | ((t > 120e-9) & (t < 150e-9)), 1.2, 0.0)
    assert measure.falling_edge(t, wake, 20e-9, 0.6) == pytest.approx(60e-9, abs=0.1e-9)
    assert measure.falling_edge(t, wake, 125e-9, 0.6) == pytest.approx(25e-9, abs=0.1e-9)
    with pytest.raises(MeasureError, match="already below"):
        measure.falling_edge(t, wake, 100e-9, 0.6)
    with pytest.raises(MeasureError, match="never"):
        measure.falling_edge(t, np.full_like(t, 1.2), 0.0, 0.6)


def test_cycle_swing_follows_a_growing_sine():
    # amplitude 0.2 V growing to 1.2 V in 10 ns, so the swing of a late period is 2.4 V
    freq = 4e9
    t = np.linspace(0, 20e-9, 40001)
    amplitude = 0.2 + np.minimum(t, 10e-9) / 10e-9
    middles, swings = measure.cycle_swing(t, amplitude * np.sin(2 * math.pi * freq * t), freq, 0.0, 20e-9)
    assert len(swings) == 80
    assert swings[-1] == pytest.approx(2.4, rel=1e-3)
    assert swings[0] < 0.7
    assert middles[0] == pytest.approx(0.125e-9)


def test_cycle_swing_refuses_short_or_sparse_data():
    t = np.linspace(0, 1e-9, 401)
    with pytest.raises(MeasureError):
        measure.cycle_swing(t, np.sin(2 * math.pi * 4e9 * t), 4e9, 0.0, 0.4e-9)
    coarse = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        measure.cycle_swing(coarse, np.sin(2 * math.pi * 4e9 * coarse), 4e9, 0.0, 10e-9)
    with pytest.raises(MeasureError):
        measure.cycle_swing(t, np.full_like(t, np.nan), 4e9, 0.0, 1e-9)


@pytest.mark.parametrize("phase", [0.0, math.pi / 2, 1.0, -2.0])
def test_tone_on_ramp_keeps_the_tone_at_every_phase(phase):
    # 0.1 V at 100 MHz on a 2 V/us drift, two periods; a line fitted first takes up to 15 % of it
    t = np.linspace(0, 40e-9, 8001)
    v = 0.1 * np.cos(2 * math.pi * 100e6 * t + phase) + 0.3 + 2e6 * t
    phasor = measure.tone_on_ramp(t, v, 100e6, 20e-9, 40e-9)
    assert abs(phasor) == pytest.approx(0.1, rel=1e-3)
    assert np.angle(phasor * np.exp(-1j * phase)) == pytest.approx(0.0, abs=1e-3)


def test_tone_on_ramp_refuses_short_or_broken_data():
    t = np.linspace(0, 40e-9, 8001)
    with pytest.raises(MeasureError):
        measure.tone_on_ramp(t, np.sin(2 * math.pi * 100e6 * t), 100e6, 35e-9, 40e-9)
    with pytest.raises(MeasureError):
        measure.tone_on_ramp(t, np.full_like(t, np.nan), 100e6, 20e-9, 40e-9)
    with pytest.raises(MeasureError):
        measure.tone_on_ramp(t[:10], t[:10], 100e6, 0.0, 40e-9)


# I/Q balance

def test_iq_balance_of_known_tones():
    time = np.linspace(0, 20e-9, 4001)
    i_wave = 0.05 * np.cos(2 * np.pi * 100e6 * time)
    q_wave = 0.1 * np.cos(2 * np.pi * 100e6 * time + np.radians(87.0))
    phasors = [measure.tone(time, wave, 100e6, 0, 20e-9) for wave in (i_wave, q_wave)]
    gain_db, phase_deg = measure.iq_balance(*phasors)
    assert gain_db == pytest.approx(6.0206, abs=0.01)
    assert phase_deg == pytest.approx(87.0, abs=0.05)

    # swapped order flips both signs
    gain_db, phase_deg = measure.iq_balance(*reversed(phasors))
    assert gain_db == pytest.approx(-6.0206, abs=0.01)
    assert phase_deg == pytest.approx(-87.0, abs=0.05)


def test_iq_balance_wraps_into_half_open_range():
    assert measure.iq_balance(1, -1)[1] == pytest.approx(180.0)
    assert measure.iq_balance(1j, -1j)[1] == pytest.approx(180.0)
    assert measure.iq_balance(1, complex(-1, -1e-9))[1] == pytest.approx(-180.0, abs=1e-6)


@pytest.mark.parametrize("pair", [(0, 1), (1, 0), (float("nan"), 1), (1, "garbled"), (None, 1)])
def test_iq_balance_refuses_bad_phasors(pair):
    with pytest.raises(MeasureError):
        measure.iq_balance(*pair)


# Tone on a ramp with LO feedthrough

def test_tone_on_ramp_fits_out_a_feedthrough_over_one_period():
    time = uneven_times(25e-9, 8e-12)
    tone = 0.02 * np.cos(2 * np.pi * 100e6 * time + 0.9)
    feedthrough = 0.0066 * np.cos(2 * np.pi * 3.96e9 * time + 0.3) + 0.003 * np.cos(2 * np.pi * 4.06e9 * time)
    wave = tone + feedthrough + 0.4 + 2e6 * time
    plain = measure.tone_on_ramp(time, wave, 100e6, 12e-9, 22e-9, highest=8.976e9)
    fitted = measure.tone_on_ramp(time, wave, 100e6, 12e-9, 22e-9, highest=8.976e9, others=(3.96e9, 4.06e9))
    assert abs(fitted) == pytest.approx(0.02, rel=1e-3)
    assert np.angle(fitted) == pytest.approx(0.9, abs=2e-3)

    # without the feedthrough terms the tone is read off by more than the fitted error
    assert abs(abs(plain) - 0.02) > 5 * abs(abs(fitted) - 0.02)


@pytest.mark.parametrize("others", [(100.5e6,), (20e9,), (-3.96e9,), ("garbled",)])
def test_tone_on_ramp_refuses_bad_other_frequencies(others):
    time = np.linspace(0, 20e-9, 8001)
    wave = np.cos(2 * np.pi * 100e6 * time)
    with pytest.raises(MeasureError):
        measure.tone_on_ramp(time, wave, 100e6, 0, 20e-9, highest=8.976e9, others=others)


def test_tone_on_ramp_separates_tones_one_bin_apart():
    time = uneven_times(31e-9, 8e-12)
    wave = 0.02 * np.cos(2 * np.pi * 100e6 * time + 0.4) + 0.01 * np.cos(2 * np.pi * 150e6 * time - 1.1)
    wave = wave + 0.5 + 1e6 * time
    first = measure.tone_on_ramp(time, wave, 100e6, 10e-9, 30e-9, highest=8.976e9, others=(150e6,))
    second = measure.tone_on_ramp(time, wave, 150e6, 10e-9, 30e-9, highest=8.976e9, others=(100e6,))
    assert abs(first) == pytest.approx(0.02, rel=1e-3) and np.angle(first) == pytest.approx(0.4, abs=2e-3)
    assert abs(second) == pytest.approx(0.01, rel=1e-3) and np.angle(second) == pytest.approx(-1.1, abs=2e-3)

    # under a bin apart the two tones can't be told apart
    with pytest.raises(MeasureError):
        measure.tone_on_ramp(time, wave, 100e6, 10e-9, 30e-9, highest=8.976e9, others=(140e6,))


# Flatness and band edge

def test_largest_difference_in_both_orders():
    tester, edge = [5.2, 4.9, 4.4], [4.9, 4.7, 3.6]
    assert measure.largest_difference(tester, edge) == pytest.approx(0.8)
    assert measure.largest_difference(tester[::-1], edge[::-1]) == pytest.approx(0.8)

    # a rise counts as much as a fall
    assert measure.largest_difference([4.0, 5.0], [4.1, 6.5]) == pytest.approx(1.5)
    assert measure.largest_difference([5.0, 4.0], [6.5, 4.1]) == pytest.approx(1.5)


@pytest.mark.parametrize("first, second", [
    ([], []), ([5.0, 4.0], [4.5]), ([5.0, math.nan], [4.5, 4.0]), ([5.0, "garbled"], [4.5, 4.0]),
    ([5.0, None], [4.5, 4.0]), (None, [4.5]),
])
def test_largest_difference_refuses_bad_values(first, second):
    with pytest.raises(MeasureError):
        measure.largest_difference(first, second)


def one_pole_db(freqs, pole):
    return -10 * np.log10(1 + (np.asarray(freqs) / pole) ** 2)


def test_band_edge_of_a_single_pole():
    # against the gain at 100 MHz, a 600 MHz pole is 1 dB down at 325 MHz and 3 dB down at 615 MHz
    freqs = np.arange(100e6, 1250e6, 50e6)
    gains = 5.0 + one_pole_db(freqs, 600e6)
    assert measure.band_edge(freqs, gains, 1.0) == pytest.approx(325.3e6, abs=2e6)
    assert measure.band_edge(freqs, gains, 3.0) == pytest.approx(614.6e6, abs=3e6)


def test_band_edge_takes_the_first_fall():
    freqs = [100e6, 200e6, 300e6, 400e6, 500e6]
    assert measure.band_edge(freqs, [5.0, 5.5, 4.5, 3.0, 4.8], 1.0) == pytest.approx(1e9 / 3)
    assert measure.band_edge(freqs, [5.0, 3.0, 4.5, 5.5, 4.8], 1.0) == pytest.approx(150e6)


@pytest.mark.parametrize("freqs, gains, drop", [
    ([100e6, 200e6, 300e6], [5.0, 5.2, 5.5], 1.0),
    ([100e6, 200e6, 300e6], [5.0, 4.5, 4.1], 1.0),
    ([100e6, 300e6, 200e6], [5.0, 4.5, 3.0], 1.0),
    ([100e6, 200e6], [5.0, math.nan], 1.0),
    ([100e6, 200e6, 300e6], [5.0, 4.0], 1.0),
    ([100e6], [5.0], 1.0),
    ([100e6, 200e6, 300e6], [5.0, 4.5, 3.0], -1.0),
])
def test_band_edge_refuses_undecided_or_malformed_curves(freqs, gains, drop):
    with pytest.raises(MeasureError):
        measure.band_edge(freqs, gains, drop)
