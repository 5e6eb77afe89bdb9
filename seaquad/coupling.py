"""LO to output coupling of the extracted core"""
import argparse
import os
import sys
from pathlib import Path

from seaquad import measure
from seaquad.extracted import cell_lines, spice_number
from seaquad.measure import MeasureError

# each core's outputs and switch gates: (P output, N output, P gate, N gate)
CORES = {"i": ("ip", "in", "loip", "loin"), "q": ("qp", "qn", "loqp", "loqn")}

# capacitors that the finger merge adds back as gate fringe of the devices
FRINGE_PREFIX = "cfringe"


def wiring(text, cell="rf_core"):
    """Extracted wiring capacitance between each pair of nets of cell, F, keyed by the pair in lower case."""
    pairs = {}
    for line in cell_lines(text, cell):
        words = line.split()
        name = words[0].lower()
        if not name.startswith("c") or name.startswith(FRINGE_PREFIX):
            continue
        if len(words) < 4:
            raise MeasureError(f"coupling: capacitor line {line!r} has no value")
        value = spice_number(words[3])
        if value < 0:
            raise MeasureError(f"coupling: capacitor {words[0]} is negative")
        key = frozenset((words[1].lower(), words[2].lower()))
        pairs[key] = pairs.get(key, 0.0) + value
    if not pairs:
        raise MeasureError(f"coupling: {cell} holds no wiring capacitor; it needs the extracted netlist")
    return pairs


def core_coupling(pairs, nets):
    """Coupling of a core's outputs to its switch gates, F: same side and opposite side, P then N."""
    out_p, out_n, gate_p, gate_n = nets
    found = {}
    for output, gate in ((out_p, gate_p), (out_n, gate_n), (out_p, gate_n), (out_n, gate_p)):
        value = pairs.get(frozenset((output, gate)), 0.0)
        if value <= 0:
            raise MeasureError(f"coupling: no wiring capacitor joins {output.upper()} and {gate}")
        found[(output, gate)] = value
    return found


def mismatch_pct(first, second):
    """How far two couplings differ, in percent of the smaller."""
    if first <= 0 or second <= 0:
        raise MeasureError(f"coupling: {first!r} and {second!r} must both be positive")
    return 100.0 * abs(first - second) / min(first, second)


def core_mismatch(found, nets):
    """The larger mismatch of a core's two outputs, to the same-side gate and to the opposite gate."""
    out_p, out_n, gate_p, gate_n = nets
    same = mismatch_pct(found[(out_p, gate_p)], found[(out_n, gate_n)])
    opposite = mismatch_pct(found[(out_p, gate_n)], found[(out_n, gate_p)])
    return measure.worst([same, opposite], "max")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m seaquad.coupling",
                                     description="Print the extracted LO coupling of each mixer output.")
    parser.add_argument("netlist", nargs="?", type=Path, help="extracted netlist (default: $SIGNOFF_NETLIST)")
    options = parser.parse_args(arguments)
    try:
        path = options.netlist
        if path is None:
            if "SIGNOFF_NETLIST" not in os.environ:
                raise MeasureError("coupling: no netlist named and SIGNOFF_NETLIST is not set")
            path = Path(os.environ["SIGNOFF_NETLIST"])
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise MeasureError(f"coupling: {path} can't be read ({error})") from None

        # sum Magic's capacitors of each pair, without the restored fringe
        pairs = wiring(text)
        print(f"coupling: {len(pairs)} net pairs of wiring capacitance in {path}", flush=True)

        # print each output's coupling and each core's mismatch
        worst = []
        for core, nets in CORES.items():
            found = core_coupling(pairs, nets)
            for (output, gate), value in found.items():
                measure.print_figure(f"{output}_{gate}_ff", value * 1e15)
            worst.append(core_mismatch(found, nets))
            print(f"coupling: {core.upper()} core outputs differ by {worst[-1]:.2f} %", flush=True)
        measure.print_figure("mismatch_pct", measure.worst(worst, "max"))
    except MeasureError as error:
        print(str(error), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
