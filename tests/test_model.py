"""Tests of the model bench's parameter extraction on signals with known answers"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from seaquad import measure, model
from seaquad.measure import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
LO_HZ = 3.96e9


def period_samples(count=512):
    return np.arange(count) / count


# Transconductor law

def cubic(v, i0=0.47e-3, gm=5.5e-3, g2=0.022, g3=0.026):
    return i0 + gm * v + g2 * v ** 2 + g3 * v ** 3


def test_law_of_a_cubic():
    centre = 0.557
    v = np.arange(0.45, 0.65, 0.0025)
    print("fitting a cubic I-V curve about 0.557 V")
    i0, gm, g2, g3 = model.law_coefficients(v, cubic(v - centre), centre)
    assert i0 == pytest.approx(0.47e-3, rel=1e-6)
    assert gm == pytest.approx(5.5e-3, rel=1e-6)
    assert g2 == pytest.approx(0.022, rel=1e-6)
    assert g3 == pytest.approx(0.026, rel=1e-6)


def test_law_keeps_the_sign_of_the_third_order_term():
    centre = 0.5
    v = np.arange(0.4, 0.6, 0.0025)
    _, gm, _, g3 = model.law_coefficients(v, cubic(v - centre, gm=2.75e-3, g3=-0.026), centre)
    assert gm == pytest.approx(2.75e-3, rel=1e-6)
    assert g3 == pytest.approx(-0.026, rel=1e-6)


@pytest.mark.parametrize("v, i, centre", [
    (np.arange(0.45, 0.65, 0.0025)[::-1], np.ones(80), 0.55),
    (np.arange(0.45, 0.65, 0.0025), np.ones(79), 0.55),
    (np.arange(0.45, 0.65, 0.0025), np.where(np.arange(80) == 40, np.nan, 1.0), 0.55),
    (np.arange(0.45, 0.65, 0.0025), np.ones(80), 0.63),
    (np.arange(0.45, 0.65, 0.05), np.ones(4), 0.55),
    (["0.5", "garbled"], [1.0, 2.0], 0.55),
])
def test_law_refuses_a_bad_sweep(v, i, centre):
    with pytest.raises(MeasureError):
        model.law_coefficients(v, i, centre)


# Two-tone IIP3

def test_iip3_of_a_known_polynomial():
    a1, a3 = 2.0, -1.5
    amplitude = 0.01
    first, second = 100e6, 120e6
    t = np.arange(0, 50.001e-9, 1e-11)
    x = amplitude * (np.cos(2 * math.pi * first * t) + np.cos(2 * math.pi * second * t))
    y = a1 * x + a3 * x ** 3
    tones = (80e6, first, second, 140e6)
    amplitudes = {freq: abs(measure.tone(t, y, freq, 0, 50e-9)) for freq in tones}
    p_in = 10 * math.log10(amplitude ** 2 / 100 / 1e-3)
    expected = 10 * math.log10(4 / 3 * abs(a1 / a3) / 100 / 1e-3)
    result = model.iip3_dbm(p_in, amplitudes[first], [amplitudes[80e6], amplitudes[140e6]])
    print(f"IIP3 {result:.3f} dBm against {expected:.3f} dBm")
    assert result == pytest.approx(expected, abs=0.02)


def test_iip3_counts_the_larger_product_in_either_order():
    assert model.iip3_dbm(-20, 0.1, [1e-3, 2e-3]) == pytest.approx(-20 + 10 * math.log10(50))
    assert model.iip3_dbm(-20, 0.1, [2e-3, 1e-3]) == pytest.approx(-20 + 10 * math.log10(50))


@pytest.mark.parametrize("fundamental, products", [
    (0.1, []), (0.1, [0.0, 1e-3]), (0.0, [1e-3]), (math.nan, [1e-3]), (0.1, [1e-3, "garbled"]),
])
def test_iip3_refuses_missing_tones(fundamental, products):
    with pytest.raises(MeasureError):
        model.iip3_dbm(-20, fundamental, products)


# Commutation

@pytest.mark.parametrize("width", [0.1, 0.33, 0.8])
def test_lo_width_of_a_tanh_of_known_width(width):
    lo = 1.25 * np.sin(2 * math.pi * period_samples())
    target = model.fundamental(0.5 * (1 + np.tanh(lo / width)))
    print(f"recovering a tanh width of {width} V from its fundamental {target:.4f}")
    assert model.lo_width(lo, target) == pytest.approx(width, rel=1e-4)


def test_lo_width_refuses_a_fundamental_over_a_square_wave():
    lo = 1.25 * np.sin(2 * math.pi * period_samples())
    with pytest.raises(MeasureError):
        model.lo_width(lo, 0.7)
    with pytest.raises(MeasureError):
        model.lo_width(np.zeros(64), 0.5)


def drain_sweep():
    vds = np.arange(-0.05, 1.0, 0.005)
    return vds, 5e-3 * np.clip(vds / 0.2, 0, 1)


@pytest.mark.parametrize("drain_on, expected", [(0.5, 2 / math.pi), (0.1, 1 / math.pi)])
def test_commutation_of_a_square_switch(drain_on, expected):
    """A 0/1 switch passes 2/pi of the gm at its fundamental, half that where the drain leaves half the gm."""
    phase = period_samples()
    gate = np.where(phase < 0.5, 1.2, 0.0)
    drain = np.where(phase < 0.5, drain_on, 0.0)
    vds, gm = drain_sweep()
    assert model.commutation(gate, drain, vds, gm, 0.5) == pytest.approx(expected, rel=1e-3)


def test_commutation_is_the_product_of_gate_and_drain():
    phase = period_samples()
    gate = np.where(phase < 0.5, 1.2, 0.0)
    drain = np.where((phase > 0.25) & (phase < 0.75), 0.5, 0.0)
    vds, gm = drain_sweep()
    overlap = model.fundamental(np.where((phase > 0.25) & (phase < 0.5), 1.0, 0.0))
    assert model.commutation(gate, drain, vds, gm, 0.5) == pytest.approx(overlap, rel=1e-6)


@pytest.mark.parametrize("gate, drain", [
    (np.full(64, 0.6), np.full(64, 0.5)),
    (np.linspace(0, 1.2, 64), np.full(64, 1.5)),
    (np.linspace(0, 1.2, 64), np.full(63, 0.5)),
    (np.linspace(0, 1.2, 64), np.where(np.arange(64) == 3, np.nan, 0.5)),
])
def test_commutation_refuses_bad_waveforms(gate, drain):
    vds, gm = drain_sweep()
    with pytest.raises(MeasureError):
        model.commutation(gate, drain, vds, gm, 0.5)


def test_fold_of_a_known_sine():
    t = np.arange(0, 20.001e-9, 2e-12)
    wave = 0.3 + 0.5 * np.sin(2 * math.pi * LO_HZ * t)
    folded = model.fold(t, wave, LO_HZ, 10e-9, 20e-9)
    assert folded.mean() == pytest.approx(0.3, abs=1e-3)
    assert model.fundamental(folded) == pytest.approx(0.5, rel=1e-3)


def test_fold_refuses_coarse_data():
    t = np.arange(0, 20e-9, 20e-12)
    with pytest.raises(MeasureError):
        model.fold(t, np.sin(2 * math.pi * LO_HZ * t), LO_HZ, 10e-9, 20e-9)


# Passive networks

def test_series_and_parallel_networks():
    freq = 4e9
    omega = 2 * math.pi * freq
    r, c = model.series_rc(1 / (280 + 1 / (1j * omega * 44e-15)), freq)
    assert (r, c) == (pytest.approx(280), pytest.approx(44e-15))
    g, c = model.parallel_gc(6.7e-3 + 1j * omega * 0.27e-12, freq)
    assert (g, c) == (pytest.approx(6.7e-3), pytest.approx(0.27e-12))
    with pytest.raises(MeasureError):
        model.parallel_gc(-1e-4 + 1j * omega * 0.27e-12, freq)
    with pytest.raises(MeasureError):
        model.series_rc(1 / (280 + 1j * 50), freq)


@pytest.mark.parametrize("corner_hz", [1.7e6, 3.4e6])
def test_coupling_of_known_corner(corner_hz):
    c_series, c_shunt = 2e-12, 47e-15
    resistance = 1 / (2 * math.pi * corner_hz * (c_series + c_shunt))
    freq = 100e6
    omega = 2 * math.pi * freq
    shunt = 1 / (1 / resistance + 1j * omega * c_shunt)
    transfer = shunt / (shunt + 1 / (1j * omega * c_series))
    r, c = model.coupling_shunt(transfer, freq, c_series)
    print(f"coupling corner {model.high_pass_corner(r, c_series, c) / 1e6:.3f} MHz against {corner_hz / 1e6} MHz")
    assert r == pytest.approx(resistance, rel=1e-6)
    assert c == pytest.approx(c_shunt, rel=1e-6)
    assert model.high_pass_corner(r, c_series, c) == pytest.approx(corner_hz, rel=1e-6)


def test_follower_of_known_gain_and_output():
    omega = 2 * math.pi * 100e6
    gain, r_out = 0.85, 130.0
    y_load = 1e-4 + 1j * omega * 1e-12
    v_in = 0.01
    v_out = gain * v_in / r_out / (1 / r_out + y_load)
    assert model.thevenin(v_out, v_in, 1 / r_out, y_load) == (pytest.approx(gain), pytest.approx(1 / r_out))
    with pytest.raises(MeasureError):
        model.thevenin(v_out, 0, 1 / r_out, y_load)


# Worst gain error

@pytest.mark.parametrize("modelled, transistors, expected", [
    ([6.0, 6.3], [6.2, 6.0], 0.3),
    ([6.3, 6.0], [6.0, 6.2], 0.3),
    ([5.5, 6.0], [6.0, 6.1], 0.5),
    ([6.0, 5.5], [6.1, 6.0], 0.5),
])
def test_gain_error_is_the_worst_magnitude_in_either_order(modelled, transistors, expected):
    assert model.gain_error(modelled, transistors) == pytest.approx(expected)


@pytest.mark.parametrize("modelled, transistors", [
    ([6.0], [6.0, 6.1]), ([6.0, math.nan], [6.0, 6.1]), ([6.0, 6.1], [6.0, "garbled"]), ([], []),
])
def test_gain_error_refuses_missing_gains(modelled, transistors):
    with pytest.raises(MeasureError):
        model.gain_error(modelled, transistors)


# Netlists and logs

def test_branch_devices_of_an_extracted_core():
    text = (CASES / "model_core.spice").read_text()
    units, drains = model.branch_devices(text)
    assert drains == ["net_a", "net_b"]
    assert [words[0] for words in units] == ["X1", "X2"]
    units, drains = model.branch_devices(text, "in")
    assert drains == ["net_c"]
    assert units[0][-1] == "pre_layout=0"


def test_branch_devices_refuse_a_hierarchical_core():
    with pytest.raises(MeasureError):
        model.branch_devices((CASES / "model_core_schematic.spice").read_text())
    with pytest.raises(MeasureError):
        model.branch_devices("* no core\n")


def test_values_from_a_log(tmp_path):
    shutil.copy(CASES / "model_values.log", tmp_path / "run.log")
    found = model.values(tmp_path, ["v_pin", "mixer_re", "mixer_im"])
    assert found["v_pin"] == pytest.approx(0.441836)
    assert model.phasor(found, "mixer") == pytest.approx(complex(4.73756e-2, -1.16849e-2))


@pytest.mark.parametrize("case, names", [
    ("model_values.log", ["v_pin", "v_cm"]),
    ("model_values_garbled.log", ["v_pin", "v_gate"]),
    ("model_values_nan.log", ["v_pin"]),
])
def test_values_refuse_a_missing_or_garbled_number(tmp_path, case, names):
    shutil.copy(CASES / case, tmp_path / "run.log")
    with pytest.raises(MeasureError):
        model.values(tmp_path, names)


def test_spice_numbers():
    assert model.spice_number("10k") == pytest.approx(1e4)
    assert model.spice_number("1p") == pytest.approx(1e-12)
    assert model.spice_number("2.5meg") == pytest.approx(2.5e6)
    with pytest.raises(MeasureError):
        model.spice_number("1x")


def test_netlist_device_reads_the_schematic_sizes():
    assert model.netlist_device(ROOT / "circuits/mixer_load.spice", "XRL") == "rppd w=2u l=3.75u b=0"
    assert model.netlist_device(ROOT / "circuits/rf_core.spice", "xcblk") == "cap_cmim w=36.5u l=36.5u"


def test_netlist_device_refuses_a_missing_or_active_instance():
    with pytest.raises(MeasureError, match="not one"):
        model.netlist_device(ROOT / "circuits/mixer_load.spice", "XRQ")
    with pytest.raises(MeasureError, match="not one of the kit's"):
        model.netlist_device(ROOT / "circuits/mixer_core.spice", "XMTP1")
    with pytest.raises(MeasureError, match="can't be read"):
        model.netlist_device(ROOT / "circuits/no_such.spice", "XRL")


# Drain node of a branch

def test_drain_division_of_known_admittances():
    freq = 4e9
    c_drain = 1e-3 / (2 * math.pi * freq)
    division = model.drain_division([1e-3, 1e-3, 3e-3], [0.0, 1e-3, 0.0], c_drain, freq)
    assert division[0] == pytest.approx(1 / (1 + 1j))
    assert division[1] == pytest.approx(1 / (2 + 1j))
    assert abs(division[2]) == pytest.approx(3 / math.sqrt(10))


def test_drain_division_refuses_bad_input():
    with pytest.raises(MeasureError):
        model.drain_division([1e-3, -1e-3], [0.0, 0.0], 20e-15, 4e9)
    with pytest.raises(MeasureError):
        model.drain_division([1e-3, 1e-3], [0.0], 20e-15, 4e9)
    with pytest.raises(MeasureError):
        model.drain_division([1e-3, 1e-3], [0.0, 0.0], 0.0, 4e9)


def test_commutation_takes_the_division_in_place_of_the_gate():
    phase = period_samples()
    gate = np.where(phase < 0.5, 1.2, 0.0)
    drain = np.where(phase < 0.5, 0.5, 0.0)
    vds, gm = drain_sweep()
    on = np.where(phase < 0.5, 1.0, 0.0)
    full = model.commutation(gate, drain, vds, gm, 0.5)
    assert model.commutation(gate, drain, vds, gm, 0.5, on) == pytest.approx(full, rel=1e-9)
    half = model.commutation(gate, drain, vds, gm, 0.5, 0.5 * on)
    turned = model.commutation(gate, drain, vds, gm, 0.5, on * np.exp(0.7j))
    late = model.commutation(gate, drain, vds, gm, 0.5, np.where((phase > 0.25) & (phase < 0.5), 1.0, 0.0))
    assert late == pytest.approx(2 / math.pi * math.sin(math.pi / 4), rel=1e-2)
    assert half == pytest.approx(full / 2, rel=1e-9)
    assert turned == pytest.approx(full, rel=1e-9)
    with pytest.raises(MeasureError):
        model.commutation(gate, drain, vds, gm, 0.5, np.ones(phase.size - 1))


def test_grid_value_of_a_plane():
    x_axis = np.linspace(0.0, 1.0, 11)
    y_axis = np.linspace(0.0, 1.2, 7)
    table = 2 * x_axis[None, :] + 3 * y_axis[:, None]
    x = np.array([0.0, 0.33, 0.97, 1.0])
    y = np.array([1.2, 0.05, 0.61, 0.0])
    assert model.grid_value(x_axis, y_axis, table, x, y) == pytest.approx(2 * x + 3 * y)
    with pytest.raises(MeasureError):
        model.grid_value(x_axis, y_axis, table, [1.1], [0.5])
    with pytest.raises(MeasureError):
        model.grid_value(x_axis, y_axis, table.T, [0.5], [0.5])


def test_sweep_columns_keep_a_restarting_scale(tmp_path):
    sources, current = model.sweep_columns(CASES / "model_switch_sweep.txt")
    assert list(sources[:4]) == pytest.approx([0.0, 0.1, 0.2, 0.3])
    assert sources[4] == 0.0
    assert current[5] == pytest.approx(6e-4)
    with pytest.raises(MeasureError):
        model.sweep_columns(CASES / "model_switch_garbled.txt")
    with pytest.raises(MeasureError):
        model.sweep_columns(tmp_path / "none.txt")


def test_switch_devices_of_an_extracted_core():
    text = (CASES / "model_core.spice").read_text()
    switches = model.switch_devices(text, ["net_a", "net_b"])
    assert [words[0] for words in switches] == ["X4", "X5"]
    assert [words[0] for words in model.switch_devices(text, ["net_c"], "in")] == ["X6"]
    with pytest.raises(MeasureError):
        model.switch_devices(text, ["net_c"])
