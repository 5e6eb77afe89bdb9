"""Frozen-LO noise figure estimate"""
import copy
import math
import re
import sys
from pathlib import Path

from seaquad import measure
from seaquad.benches import converted
from seaquad.extracted import cell_lines
from seaquad.measure import MeasureError
from seaquad.run import RF_DBM, TONE_HZ, TRIM_LO_HZ, UNTRIMMED_CODE, Corner, simulate

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHMS = 50.0

# LO buffers of the extracted core, by the prefix of their nets
BUFFERS = ("xbip", "xbin", "xbqp", "xbqn")
SWITCH_GATES = {"xbip": "loip", "xbin": "loin", "xbqp": "loqp", "xbqn": "loqn"}
HOLD_OHMS = 100.0
OPEN_OHMS = 1e12

# LO quarters, by the buffers driven high
STATES = {"ip_qp": ("xbip", "xbqp"), "ip_qn": ("xbip", "xbqn"),
          "in_qn": ("xbin", "xbqn"), "in_qp": ("xbin", "xbqp")}
OUTPUTS = {"i": "v(bbip,bbin)", "q": "v(bbqp,bbqn)"}
GATE_NODE = "v(xdut.xcore.rfg)"
CORE_PATH = ("xdut", "xcore")
BIAS_PATH = ("xdut", "xbias")
SOURCE = "rrf"
BOARD_INPUT = ("rrf", "rcoil")

# a switch gate counts as held within 10 % of its rail
HOLD_MARGIN = 0.1
# device totals must add up to the total output density
SUM_TOLERANCE = 0.01


def held_netlist(text):
    """The netlist with a hold resistor from each LO buffer's input gate to VDD and to VSS."""
    lines = text.splitlines()
    _, end = _core_span(lines)
    body = "\n".join(cell_lines(text, "rf_core"))
    holds = []
    for buffer in BUFFERS:
        net = f"{buffer}_gate"
        if not re.search(rf"(?i)(?<![\w.]){net}(?![\w.])", body):
            raise MeasureError(f"noise: rf_core has no net {net}; the frozen-LO bench needs the extracted core")

        # Keep the hold silent, because it stands for the LO drive and not for a device.
        holds.append(f"Rhold_{buffer}_vdd {net} VDD {OPEN_OHMS:g} noisy=0")
        holds.append(f"Rhold_{buffer}_vss {net} VSS {HOLD_OHMS:g} noisy=0")
    return "\n".join(lines[:end] + holds + lines[end:]) + "\n"


def input_network(text):
    """Names of the rf_core instances other than transistors on the RF pin or the gate net RFG."""
    # refuse a netlist that defines rf_core twice
    _core_span(text.splitlines())
    found = set()
    for line in cell_lines(text, "rf_core"):
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            raise MeasureError(f"noise: rf_core line {line!r} names no nodes and model")
        nodes, model = plain[:-1], plain[-1].lower()
        if model.endswith(("nmos", "pmos")):
            continue
        if {node.lower() for node in nodes} & {"rf", "rfg"}:
            found.add(words[0].lower())
    if not found:
        raise MeasureError("noise: rf_core has no passive device on RF or RFG")
    return found


def _core_span(lines):
    starts = [index for index, line in enumerate(lines) if re.match(r"(?i)\s*\.subckt\s+rf_core\s", line)]
    if len(starts) != 1:
        raise MeasureError(f"noise: the netlist defines rf_core {len(starts)} times, not once")
    for index in range(starts[0] + 1, len(lines)):
        if re.match(r"(?i)\s*\.ends\b", lines[index]):
            return starts[0], index
    raise MeasureError("noise: rf_core has no .ends")


def read_noise(path, frequency):
    """Output power density of each device (V^2/Hz) and the total, from an ASCII noise1 raw file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"noise: {path.name} can't be read ({error})") from None

    # Read the header
    header = {}
    for line in lines:
        key, sep, value = line.partition(":")
        if line in ("Variables:", "Values:"):
            break
        if sep:
            header[key.strip()] = value.strip()
    if header.get("Plotname") != "Noise Spectral Density Curves":
        raise MeasureError(f"noise: {path.name} holds no noise spectrum")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (KeyError, ValueError):
        raise MeasureError(f"noise: {path.name} has a garbled header") from None
    if points != 1:
        raise MeasureError(f"noise: {path.name} holds {points} frequencies, not 1")

    # Read names and values
    names = []
    for index, line in enumerate(lines[first:first + count]):
        fields = line.split("\t")
        if len(fields) != 4 or fields[1] != str(index):
            raise MeasureError(f"noise: {path.name} has a garbled variable line {line!r}")
        names.append(fields[2])
    words = " ".join(lines[values_at:]).split()
    if len(words) != count + 1 or words[0] != "0":
        raise MeasureError(f"noise: {path.name} holds {len(words) - 1} values for {count} variables")
    values = {}
    for name, word in zip(names, words[1:]):
        number = _density(word, name, path)
        values[name] = number

    # Check the frequency
    if names[:1] != ["frequency"] or not math.isclose(values["frequency"], frequency, rel_tol=1e-6):
        raise MeasureError(f"noise: {path.name} is not at {frequency:.6g} Hz")
    if "onoise_spectrum" not in values or values["onoise_spectrum"] <= 0:
        raise MeasureError(f"noise: {path.name} has no positive output noise")

    # Keep device totals and leave out each device's own generators
    keys = {name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = {}
    for name in keys:
        parts = name.split("_")
        if not any("_".join(parts[:cut]) in keys for cut in range(2, len(parts))):
            devices[name[len("onoise_"):]] = values[name] ** 2
    total = values["onoise_spectrum"] ** 2
    if not math.isclose(sum(devices.values()), total, rel_tol=SUM_TOLERANCE):
        raise MeasureError(f"noise: the devices in {path.name} add up to {sum(devices.values()):.4g} V^2/Hz, "
                           f"not the total {total:.4g}")
    return devices, total


def _density(word, name, path):
    try:
        number = float(word)
    except ValueError:
        raise MeasureError(f"noise: {path.name} gives {name} as {word!r}") from None
    if not math.isfinite(number) or number < 0:
        raise MeasureError(f"noise: {path.name} gives {name} as {number}")
    return number


def at_gate(device, network):
    """True for a device whose noise is common to every branch: the board input, the gate network, the bias."""
    path = device.split(".")
    if len(path) == 1:
        return device in BOARD_INPUT
    path = path[1:]
    if tuple(path[:2]) == BIAS_PATH:
        return True
    return tuple(path[:2]) == CORE_PATH and len(path) > 2 and path[2] in network


def noise_figure(outputs, uppers, lowers, gain_db, temp_c, network):
    """DSB noise figure in dB and its parts, from the frozen states of one channel.

    outputs[s], uppers[s] and lowers[s] map each device to its power density in state s: at the
    baseband output at the IF, and at RFG at LO + IF and LO - IF. With a the voltage gain from
    the source EMF to the output (half of 10^(G/20)) and means over the states:

      N_after = mean of the output densities of the devices not at the gate
      C^2     = 4 k T 50 a^2 / S_upper(source), RFG to output, converted
      N_gate  = C^2 * sum over the devices at the gate of (S_upper + S_lower)
      N_src   = C^2 * (S_upper + S_lower)(source), and N_0 = N_src T0 / T
      F       = 1 + (N_after + N_gate - N_src) / N_0
    """
    states = sorted(outputs)
    if not states or sorted(uppers) != states or sorted(lowers) != states:
        raise MeasureError("noise: the frozen states differ between the output and the gate runs")
    kelvin = measure._finite(temp_c, "temperature") + 273.15
    if kelvin <= 0:
        raise MeasureError(f"noise: a temperature of {temp_c} C")
    amplitude = 10 ** (measure._finite(gain_db, "conversion gain") / 20) / 2

    # Average the white sources after the gate
    after = sum(sum(power for device, power in outputs[state].items() if not at_gate(device, network))
                for state in states) / len(states)

    # Convert the sources at the gate from both sidebands
    upper = _mean_over(uppers, states)
    lower = _mean_over(lowers, states)
    if upper.get(SOURCE, 0) <= 0 or SOURCE not in lower:
        raise MeasureError(f"noise: no {SOURCE} density at the gate")
    missing = [name for name in BOARD_INPUT if name not in upper]
    if missing or not any(at_gate(device, network) and "." in device for device in upper):
        raise MeasureError(f"noise: the gate runs lack the board input {missing} or the gate network")
    conversion = 4 * BOLTZMANN * kelvin * SOURCE_OHMS * amplitude ** 2 / upper[SOURCE]
    gate = conversion * sum(upper[device] + lower.get(device, 0.0)
                            for device in upper if at_gate(device, network))
    source = conversion * (upper[SOURCE] + lower[SOURCE])
    reference = source * T0 / kelvin

    factor = 1 + (after + gate - source) / reference
    return 10 * math.log10(factor), {"after": after, "gate": gate, "source": source, "reference": reference}


def _mean_over(runs, states):
    devices = set().union(*(runs[state] for state in states))
    return {device: sum(runs[state].get(device, 0.0) for state in states) / len(states) for device in devices}


def frozen_control(states, lo_hz, tone_hz):
    """Control lines: for each state, set the holds, check the switch gates, and run .noise."""
    lines = ["set filetype=ascii"]
    for state, high in states.items():
        for buffer in BUFFERS:
            up, down = (HOLD_OHMS, OPEN_OHMS) if buffer in high else (OPEN_OHMS, HOLD_OHMS)
            lines.append(f"alter @r.xdut.xcore.rhold_{buffer}_vdd[resistance] = {up:g}")
            lines.append(f"alter @r.xdut.xcore.rhold_{buffer}_vss[resistance] = {down:g}")
        lines.append("op")
        lines += [f"let hold_{gate} = v(xdut.xcore.{gate})" for gate in SWITCH_GATES.values()]
        gates = " ".join(f"{gate}=$&hold_{gate}" for gate in SWITCH_GATES.values())
        lines.append(f'echo "hold {state} {gates}"')
        runs = [(f"{state}_{channel}", node, tone_hz) for channel, node in OUTPUTS.items()]
        runs += [(f"{state}_upper", GATE_NODE, lo_hz + tone_hz), (f"{state}_lower", GATE_NODE, lo_hz - tone_hz)]
        for name, node, frequency in runs:
            # one frequency a run, so that the spectrum stays the current plot for write
            lines.append(f"noise {node} Vrf lin 1 {frequency:.9g} {frequency:.9g} 1")
            lines.append(f"write {name}.raw")
    return "\n".join(lines)


def check_holds(log_text, states, vdd):
    """Fail unless every state's switch gates sit at the rails that its holds ask for."""
    seen = {}
    for line in log_text.splitlines():
        words = line.split()
        if len(words) == 2 + len(SWITCH_GATES) and words[0] == "hold" and all("=" in word for word in words[2:]):
            seen[words[1]] = dict(word.split("=", 1) for word in words[2:])
    for state, high in states.items():
        if state not in seen:
            raise MeasureError(f"noise: no switch gate voltages for state {state}")
        for buffer, gate in SWITCH_GATES.items():
            try:
                volts = float(seen[state][gate])
            except (KeyError, ValueError):
                raise MeasureError(f"noise: state {state} gives no voltage for {gate}") from None
            target = vdd if buffer in high else 0.0
            if abs(volts - target) > HOLD_MARGIN * vdd:
                raise MeasureError(f"noise: in state {state} {gate} sits at {volts:.3f} V, not at {target:.2f} V")


def main():
    try:
        corner = Corner()

        # Refuse KLU, which breaks .noise
        if re.search(r"(?i)\bklu\b", corner.header):
            raise MeasureError("noise: the header selects KLU, with which .noise reads wrong")

        # Hold the LO buffers in a copy of the netlist
        text = corner.netlist.read_text()
        network = input_network(text)
        held = corner.folder / "held_netlist.spice"
        held.write_text(held_netlist(text))

        # Convert at the untrimmed code
        gains, _ = converted(corner, "convert", UNTRIMMED_CODE, TRIM_LO_HZ)

        # Run .noise in each quarter of the LO
        frozen = copy.copy(corner)
        frozen.netlist = held
        sources = "Vrf rfs 0 dc 0 ac 1\nVen ens 0 {vdd}"
        folder = simulate(frozen, "frozen", {"code": UNTRIMMED_CODE, "flo": TRIM_LO_HZ}, sources,
                          frozen_control(STATES, TRIM_LO_HZ, TONE_HZ))
        check_holds((folder / "run.log").read_text(errors="replace"), STATES, corner.vdd)

        # Form the figure of each channel
        figures = []
        for channel, gain_db in zip(OUTPUTS, gains):
            outputs, uppers, lowers = {}, {}, {}
            for state in STATES:
                outputs[state], _ = read_noise(folder / f"{state}_{channel}.raw", TONE_HZ)
                uppers[state], _ = read_noise(folder / f"{state}_upper.raw", TRIM_LO_HZ + TONE_HZ)
                lowers[state], _ = read_noise(folder / f"{state}_lower.raw", TRIM_LO_HZ - TONE_HZ)
            figure, parts = noise_figure(outputs, uppers, lowers, gain_db, corner.temp, network)
            print(f"noise: {channel.upper()} gain {gain_db:.2f} dB, output at {TONE_HZ / 1e6:.0f} MHz "
                  f"{math.sqrt(parts['after']) * 1e9:.2f} nV/rtHz after the gate and "
                  f"{math.sqrt(parts['gate']) * 1e9:.2f} nV/rtHz converted at the gate, of which the source "
                  f"{math.sqrt(parts['source']) * 1e9:.2f} nV/rtHz; DSB NF {figure:.2f} dB", flush=True)
            figures.append(figure)
        print("noise: an estimate from .noise with the LO held in each quarter: the sources after the gate are "
              "averaged over the quarters, those at the gate converted from LO +- IF with the gain of a "
              f"{RF_DBM:g} dBm tone", flush=True)
        measure.print_figure("nf_dsb_db", measure.worst(figures, "max"))
    except MeasureError as error:
        sys.exit(str(error))


if __name__ == "__main__":
    main()
