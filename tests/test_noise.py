"""Tests of the frozen-LO noise estimate, on hand-made spectra with known answers"""

import math
from pathlib import Path

import pytest

from seaquad import noise
from seaquad.measure import MeasureError

CASES = Path(__file__).parent / "cases"
KT0 = noise.BOLTZMANN * noise.T0
ROOM_C = noise.T0 - 273.15
NETWORK = {"x160", "x174"}

# EMF to output voltage gain of exactly 1
UNITY_DB = 20 * math.log10(2)
SOURCE_AT_GATE = 4 * KT0 * 50 * 0.8 ** 2
# converted source density from both sidebands, 2 * 4 k T0 50
SOURCE_OUT = 8 * KT0 * 50

GATE_DEVICES = ("rrf", "rcoil", "n.xdut.xcore.x160.nr1", "n.xdut.xbias.xmpo.nsg13_lv_pmos")


def gate_run(source=SOURCE_AT_GATE, feed=SOURCE_AT_GATE):
    """Densities at RFG: the source, an equal gate feed resistor, no coil loss, a silent bias."""
    return {"rrf": source, "rcoil": 0.0, "n.xdut.xcore.x160.nr1": feed,
            "n.xdut.xbias.xmpo.nsg13_lv_pmos": 0.0, "n.xdut.xcore.x1.nsg13_lv_nmos": 1e-30}


def output_run(transconductor, load, bias=1e-12):
    """Densities at the output: one transconductor unit, a load, and gate noise at the wrong frequency."""
    return {"n.xdut.xcore.x1.nsg13_lv_nmos": transconductor, "n.xdut.xcore.x90.nr1": load,
            "n.xdut.xbias.xmpo.nsg13_lv_pmos": bias, "n.xdut.xcore.x160.nr1": bias, "rrf": bias}


def two_states(first, second):
    outputs = {"ip": first, "in": second}
    gates = {"ip": gate_run(), "in": gate_run()}
    return outputs, gates, dict(gates)


# Arithmetic

def test_known_noise_figure():
    # after the gate 7 N0, at the gate twice the source, so F = 1 + (7 + 2 - 1) = 9
    print("checking F = 9 at 290 K and unity gain")
    outputs, uppers, lowers = two_states(output_run(10 * SOURCE_OUT, 2 * SOURCE_OUT),
                                         output_run(0.0, 2 * SOURCE_OUT))
    figure, parts = noise.noise_figure(outputs, uppers, lowers, UNITY_DB, ROOM_C, NETWORK)
    assert parts["source"] == pytest.approx(SOURCE_OUT, rel=1e-9)
    assert parts["gate"] == pytest.approx(2 * SOURCE_OUT, rel=1e-9)
    assert parts["after"] == pytest.approx(7 * SOURCE_OUT, rel=1e-9)
    assert figure == pytest.approx(10 * math.log10(9), abs=1e-9)


def test_gate_noise_at_the_baseband_is_left_out():
    quiet = two_states(output_run(10 * SOURCE_OUT, 2 * SOURCE_OUT, bias=0.0),
                       output_run(0.0, 2 * SOURCE_OUT, bias=0.0))
    loud = two_states(output_run(10 * SOURCE_OUT, 2 * SOURCE_OUT, bias=1e-6),
                      output_run(0.0, 2 * SOURCE_OUT, bias=1e-6))
    assert noise.noise_figure(*quiet, UNITY_DB, ROOM_C, NETWORK)[0] == pytest.approx(
        noise.noise_figure(*loud, UNITY_DB, ROOM_C, NETWORK)[0], abs=1e-12)


def test_states_in_both_orders():
    # the switched unit sits in one state or the other, and is averaged either way
    on, off = output_run(10 * SOURCE_OUT, 2 * SOURCE_OUT), output_run(0.0, 2 * SOURCE_OUT)
    forward = noise.noise_figure(*two_states(on, off), UNITY_DB, ROOM_C, NETWORK)[0]
    backward = noise.noise_figure(*two_states(off, on), UNITY_DB, ROOM_C, NETWORK)[0]
    assert forward == pytest.approx(backward, abs=1e-12) == pytest.approx(10 * math.log10(9), abs=1e-9)


def test_unequal_sidebands():
    # lower sideband at half the upper: the source gives 1.5 units, the gate 3
    outputs, uppers, lowers = two_states(output_run(0.0, 0.0), output_run(0.0, 0.0))
    lowers = {state: gate_run(SOURCE_AT_GATE / 2, SOURCE_AT_GATE / 2) for state in lowers}
    figure, parts = noise.noise_figure(outputs, uppers, lowers, UNITY_DB, ROOM_C, NETWORK)
    assert parts["source"] == pytest.approx(0.75 * SOURCE_OUT, rel=1e-9)
    assert figure == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_gain_and_temperature():
    # 6 dB more gain quarters the referred noise after the gate
    outputs, uppers, lowers = two_states(output_run(0.0, 8 * SOURCE_OUT), output_run(0.0, 8 * SOURCE_OUT))
    silent_feed = {state: gate_run(feed=0.0) for state in uppers}
    assert noise.noise_figure(outputs, silent_feed, silent_feed, UNITY_DB, ROOM_C, NETWORK)[0] == \
        pytest.approx(10 * math.log10(9), abs=1e-9)
    assert noise.noise_figure(outputs, silent_feed, silent_feed, UNITY_DB + 20 * math.log10(2), ROOM_C,
                              NETWORK)[0] == pytest.approx(10 * math.log10(3), abs=1e-9)

    # At 580 K the feed resistor and the simulated source give twice their 290 K noise, while
    # the figure still judges the source at 290 K
    room, _ = noise.noise_figure(outputs, uppers, lowers, UNITY_DB, ROOM_C, NETWORK)
    hot, _ = noise.noise_figure(outputs, uppers, lowers, UNITY_DB, 2 * noise.T0 - 273.15, NETWORK)
    assert room == pytest.approx(10 * math.log10(10), abs=1e-9)
    assert hot == pytest.approx(10 * math.log10(11), abs=1e-9)


@pytest.mark.parametrize("device, expected", [
    ("rrf", True), ("rcoil", True), ("rbip", False),
    ("n.xdut.xbias.xmpo.nsg13_lv_pmos", True), ("n.xdut.xcore.x160.nr1", True),
    ("r.xdut.xcore.x174.r1", True), ("n.xdut.xcore.x16.nsg13_lv_nmos", False),
    ("n.xdut.xcore.x90.nr1", False), ("n.xdut.xsfi.xmfp.nsg13_lv_nmos", False),
])
def test_gate_class(device, expected):
    assert noise.at_gate(device, NETWORK) is expected


def test_refuses_mismatched_states_and_a_missing_source():
    outputs, uppers, lowers = two_states(output_run(0.0, 0.0), output_run(0.0, 0.0))
    with pytest.raises(MeasureError):
        noise.noise_figure(outputs, {"ip": uppers["ip"]}, lowers, UNITY_DB, ROOM_C, NETWORK)
    for name in ("rrf", "rcoil"):
        cut = {state: {device: power for device, power in run.items() if device != name}
               for state, run in uppers.items()}
        with pytest.raises(MeasureError):
            noise.noise_figure(outputs, cut, lowers, UNITY_DB, ROOM_C, NETWORK)
    with pytest.raises(MeasureError):
        noise.noise_figure(outputs, uppers, lowers, math.nan, ROOM_C, NETWORK)


# Reading the spectra

# noise1 plot of a .noise run: (vector, density in V/rtHz), written as ngspice writes ASCII raw files
SPECTRUM = (
    ("frequency", 1e8), ("inoise_spectrum", 1.1e-8),
    ("onoise_n.xdut.xcore.x1.nsg13_lv_nmos", 1.2e-8), ("onoise_n.xdut.xcore.x1.nsg13_lv_nmos_flicker", 0.0),
    ("onoise_n.xdut.xcore.x1.nsg13_lv_nmos_flicker", 0.0), ("onoise_n.xdut.xcore.x1.nsg13_lv_nmos_idid", 1.2e-8),
    ("onoise_n.xdut.xcore.x160.nr1", 4e-9), ("onoise_n.xdut.xcore.x160.nr1_body thermal noise", 4e-9),
    ("onoise_rrf", 3e-9), ("onoise_rrf_1overf", 0.0), ("onoise_rrf_thermal", 3e-9), ("onoise_spectrum", 1.3e-8),
)


def write_spectrum(path, plot="Noise Spectral Density Curves", values=SPECTRUM, drop_last=0, garble=None):
    """An ASCII raw file of one noise point; garble=(index, text) replaces one value's text."""
    lines = ["Title: * frozen at tt", "Command: ngspice-45", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(values)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage-density'}"
              for index, (name, _) in enumerate(values)]
    texts = [f"{value:.15e}" for _, value in values]
    if garble is not None:
        texts[garble[0]] = garble[1]
    rows = [f" 0\t{texts[0]}"] + [f"\t{text}" for text in texts[1:]]
    lines += ["Values:"] + rows[:len(rows) - drop_last]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_reads_device_totals(tmp_path):
    devices, total = noise.read_noise(write_spectrum(tmp_path / "spectrum.raw"), 100e6)
    assert total == pytest.approx(169e-18)
    assert devices == pytest.approx({"n.xdut.xcore.x1.nsg13_lv_nmos": 144e-18,
                                     "n.xdut.xcore.x160.nr1": 16e-18, "rrf": 9e-18})


@pytest.mark.parametrize("case, frequency", [
    ({"garble": (7, "4.0e-09x")}, 100e6), ({"drop_last": 2}, 100e6), ({"plot": "Integrated Noise"}, 100e6),
    ({}, 4.06e9), (None, 100e6),
])
def test_refuses_a_bad_spectrum(tmp_path, case, frequency):
    path = tmp_path / "bad.raw"
    if case is not None:
        write_spectrum(path, **case)
    print(f"checking that {case} at {frequency:g} Hz is refused")
    with pytest.raises(MeasureError):
        noise.read_noise(path, frequency)


def test_refuses_totals_that_do_not_add_up(tmp_path):
    doubled = tuple((name, 2.6e-8 if name == "onoise_spectrum" else value) for name, value in SPECTRUM)
    with pytest.raises(MeasureError):
        noise.read_noise(write_spectrum(tmp_path / "doubled.raw", values=doubled), 100e6)


# Netlist and holds

def test_holds_go_inside_the_core():
    text = noise.held_netlist((CASES / "noise_core.spice").read_text())
    lines = text.splitlines()
    end = lines.index(".ends rf_core")
    holds = [line for line in lines if line.startswith("Rhold_")]
    assert len(holds) == 8 and all(lines.index(line) < end for line in holds)
    assert "Rhold_xbqn_vss xbqn_gate VSS 100 noisy=0" in holds


def test_refuses_a_core_without_the_gate_net():
    text = (CASES / "noise_core.spice").read_text().replace("xbqn_gate", "xbqn_in")
    with pytest.raises(MeasureError, match="xbqn_gate"):
        noise.held_netlist(text)
    with pytest.raises(MeasureError):
        noise.held_netlist(text.replace(".subckt rf_core", ".subckt other"))


def test_input_network():
    text = (CASES / "noise_core.spice").read_text()
    assert noise.input_network(text) == {"x160", "x166", "x174"}
    with pytest.raises(MeasureError):
        noise.input_network(text.replace("rfg", "gate").replace(" RF ", " PAD "))


def hold_log(gates):
    return "\n".join(f"hold {state} " + " ".join(f"{gate}={volts}" for gate, volts in values.items())
                     for state, values in gates.items())


def held_gates(vdd):
    return {state: {gate: (vdd if buffer in high else 1e-7) for buffer, gate in noise.SWITCH_GATES.items()}
            for state, high in noise.STATES.items()}


def test_checks_the_holds():
    noise.check_holds(hold_log(held_gates(1.08)), noise.STATES, 1.08)
    weak = held_gates(1.08)
    weak["in_qp"]["loqp"] = 0.6
    with pytest.raises(MeasureError, match="in_qp"):
        noise.check_holds(hold_log(weak), noise.STATES, 1.08)
    swapped = held_gates(1.08)
    swapped["ip_qp"]["loip"], swapped["ip_qp"]["loin"] = 1e-7, 1.08
    with pytest.raises(MeasureError):
        noise.check_holds(hold_log(swapped), noise.STATES, 1.08)
    partial = held_gates(1.08)
    del partial["ip_qn"]
    with pytest.raises(MeasureError, match="ip_qn"):
        noise.check_holds(hold_log(partial), noise.STATES, 1.08)
    garbled = hold_log(held_gates(1.08)).replace("hold in_qn loip=", "hold in_qn loip ")
    with pytest.raises(MeasureError, match="in_qn"):
        noise.check_holds(garbled, noise.STATES, 1.08)


def test_control_holds_every_buffer_in_every_state():
    lines = noise.frozen_control(noise.STATES, 3.96e9, 100e6).splitlines()
    assert sum(line.startswith("alter ") for line in lines) == 8 * len(noise.STATES)
    assert sum(line.startswith("noise ") for line in lines) == 4 * len(noise.STATES)
    assert "noise v(xdut.xcore.rfg) Vrf lin 1 3.86e+09 3.86e+09 1" in lines
    assert "alter @r.xdut.xcore.rhold_xbin_vss[resistance] = 100" in lines
