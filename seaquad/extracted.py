"""Finger merge of an extracted netlist"""

import argparse
import re
import sys
from pathlib import Path

from seaquad.measure import MeasureError

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


def spice_number(text):
    """A SPICE value such as 1.36p or 4u, as a float."""
    match = VALUE.match(text.strip())
    if not match:
        raise MeasureError(f"extracted: {text!r} is not a SPICE number")
    number, suffix = match.groups()
    return float(number) * (SCALE[suffix.lower()] if suffix else 1.0)


def _mos(words, line_number):
    """(name, drain, gate, source, bulk, model, params) of one transistor line."""
    if len(words) < 6 or words[5] not in MOS_MODELS:
        return None
    params = {}
    for word in words[6:]:
        key, sep, value = word.partition("=")
        if not sep or not key or not value:
            raise MeasureError(f"extracted: line {line_number} has a parameter {word!r} without a value")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise MeasureError(f"extracted: line {line_number} has no {key}")
    return words[0], words[1], words[2], words[3], words[4], words[5], params


def merge_fingers(text):
    """Join transistors that share every terminal and length into one device of many fingers.

    Magic extracts each finger as its own device. The fingers of one drawn device share gate,
    bulk and the pair of diffusion nets, so they merge into one device whose width, areas and
    perimeters are the sums and whose ng is the count. A finger whose drain and source are
    swapped is turned round first, so that its drain area joins the other drains.
    """
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MeasureError("extracted: no .subckt in the netlist")
    groups, order, out = {}, [], []
    for number, line in enumerate(lines, 1):
        words = line.split()
        mos = _mos(words, number) if words and words[0][:1].upper() == "X" else None
        if mos is None:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, params = mos
        first, second = sorted((drain, source))
        turned = drain != first
        fixed = tuple(sorted((key, value) for key, value in params.items() if key not in SUMMED + ("ng",)))
        key = (model, gate, bulk, first, second, fixed)
        if key not in groups:
            groups[key] = {"name": name, "fingers": 0, **{item: 0.0 for item in SUMMED}}
            order.append(key)
            out.append(key)
        group = groups[key]
        fingers = int(spice_number(params.get("ng", "1")))
        group["fingers"] += fingers
        group["w"] += spice_number(params["w"])
        for side, other in (("d", "s"), ("s", "d")):
            area, perimeter = f"a{side}", f"p{side}"
            source_area, source_perimeter = (f"a{other}", f"p{other}") if turned else (area, perimeter)
            group[area] += spice_number(params.get(source_area, "0"))
            group[perimeter] += spice_number(params.get(source_perimeter, "0"))

    # write each group where its first finger stood
    merged = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, gate, bulk, first, second, fixed = item
        group = groups[item]
        values = " ".join(f"{key}={value}" for key, value in fixed if key != "pre_layout")
        merged.append(f"{group['name']} {first} {gate} {second} {bulk} {model} w={group['w']:.6g} "
                      f"{values} ng={group['fingers']} ad={group['ad']:.6g} as={group['as']:.6g} "
                      f"pd={group['pd']:.6g} ps={group['ps']:.6g} pre_layout=0".replace("  ", " "))
    return "\n".join(merged) + "\n", len(order)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m seaquad.extracted",
                                     description="Merge the fingers of an extracted netlist.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    options = parser.parse_args(arguments)
    try:
        text = options.netlist.read_text()
        merged, devices = merge_fingers(text)
    except (OSError, UnicodeDecodeError, MeasureError) as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(merged)
    fingers = sum(1 for line in text.splitlines() if _is_mos_line(line))
    print(f"extracted: {fingers} fingers merged into {devices} transistors in {options.output}")
    return 0


def _is_mos_line(line):
    words = line.split()
    return len(words) >= 6 and words[0][:1].upper() == "X" and words[5] in MOS_MODELS


if __name__ == "__main__":
    sys.exit(main())
