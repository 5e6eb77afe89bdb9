# LO buffer layout

import os
import sys

# device sizes from circuits/lo_buffer.spice: total width in um, fingers
ENABLE_P = (1.0, 1)
ENABLE_N = (0.5, 1)
HEADER_P = (40.0, 13)
FIRST_P = (20.0, 10)
FIRST_N = (8.0, 4)
DRIVER_P = (25.0, 13)
DRIVER_N = (10.0, 5)
HOLD_N = (1.0, 1)
LENGTH = 0.13

# feedback resistor width and length (um), capacitor sides (um)
FEEDBACK_R = (0.5, 20.0)
RAIL_CAP = 26.0
INPUT_CAP = 16.0

# rails, pins and spacing (um)
RAIL_WIDTH = 2.0
ENL_WIDTH = 0.5
ENL_Y = 0.5
PIN_WIDTH = 1.0
DEVICE_GAP = 0.7
VSS_STACK_PITCH = 4.0

# layers (GDS layer, datatype) from sg13g2.map and sg13g2.lyp
GATPOLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
BOUNDARY = (189, 4)

# kit geometry (um): mos PCell finger pitch, cuts, pads and spacings
PITCH = 0.51
CUT = 0.19
TOP_CUT = 0.42
PAD = 0.39
MIM_MARGIN = 0.6
TOP_PAD = 1.64
WIDE_SPACE = 0.6

GRID = 0.005


def load_kit():
    root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path += [root, os.path.join(root, "pycell4klayout-api", "source", "python")]
    import klayout.db as db

    # IHP's PCell code imports pya, which the stand-alone module calls klayout.db
    sys.modules.setdefault("pya", db)
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    return db


db = load_kit()


def snap(value):
    return round(value / GRID) * GRID


def finger(size):
    # Round each finger to 10 nm, because IHP's PCells draw other widths without contacts.
    # The drawn total can then differ from the netlist by up to 5 nm a finger.
    width, fingers = size
    each = round(width / fingers, 2)
    if each < 0.3:
        raise ValueError(f"finger of {each} um is under 0.3 um")
    return each


class Sketch:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def pcell(self, name, params, x, y, mirror=False):
        device = self.layout.create_cell(name, "SG13_dev", params)
        if device is None:
            raise RuntimeError(f"SG13_dev has no PCell {name}")
        trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(device.cell_index(), trans))
        return device

    def stack(self, x, y, bottom, top):
        """Cuts from metal `bottom` to metal `top` (6 is TopMetal1) at one point."""
        for level in range(bottom, top):
            if level == 5:
                self.square(VIA[5], x, y, TOP_CUT)
                self.square(METAL[5], x, y, TOP_CUT + 0.2)
                self.square(METAL[6], x, y, TOP_PAD)
                continue
            self.square(VIA[level], x, y, CUT)
            for metal in (level, level + 1):
                if metal != 1:
                    self.square(METAL[metal], x, y, PAD)


class Mos:
    """One placed mos PCell and the x of its strips and gates."""

    def __init__(self, sketch, kind, size, x, y, mirror=False):
        self.width = finger(size)
        self.fingers = size[1]
        self.y = y
        self.length = PITCH * self.fingers + 0.3
        params = {"w": f"{self.width * self.fingers:.2f}u", "l": f"{LENGTH:.2f}u",
                  "ng": str(self.fingers)}
        left = x + self.length if mirror else x
        sketch.pcell(kind, params, left, y, mirror)
        strips = [0.15 + PITCH * k for k in range(self.fingers + 1)]
        self.strips = [x + self.length - s if mirror else x + s for s in strips]
        self.gates = [x + 0.34 + PITCH * k for k in range(self.fingers)]
        self.top = y + self.width

    def sources(self):
        return self.strips[0::2]

    def drains(self):
        return self.strips[1::2]


def strip_via(sketch, x, y):
    sketch.box(METAL[1], x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    sketch.square(VIA[1], x, y, CUT)


def gate_bar(sketch, mos, y1, y2, contact_y):
    """Poly bar across the gate ends with contacts, and its Metal1 strip."""
    left = min(mos.gates) - 0.1
    right = max(mos.gates) + 0.23
    sketch.box(GATPOLY, left, y1, right, y2)
    for gate in mos.gates:
        sketch.square(CONT, gate + 0.065, contact_y, 0.16)
    return left, right


def draw(layout, pins=None):
    """Draws the lo_buffer cell. A dict passed as `pins` receives each pin's metal and box."""
    cell = layout.create_cell("lo_buffer")
    sketch = Sketch(layout, cell)
    box = sketch.box

    # line up NMOS tops and PMOS bottoms on either side of the gate bars
    n_widths = [finger(s) for s in (ENABLE_N, FIRST_N, DRIVER_N, HOLD_N)]
    p_widths = [finger(s) for s in (ENABLE_P, HEADER_P, FIRST_P, DRIVER_P)]
    n_top = RAIL_WIDTH + 0.6 + max(n_widths)
    p_bottom = n_top + 1.2
    p_top = p_bottom + max(p_widths)
    n_bar = (n_top + 0.14, n_top + 0.48)
    p_bar = (p_bottom - 0.48, p_bottom - 0.14)
    n_contact = n_top + 0.31
    p_contact = p_bottom - 0.31
    n_strip = (n_top + 0.19, n_top + 0.43)
    p_strip = (p_bottom - 0.43, p_bottom - 0.19)
    bar_y = (n_strip[0] + p_strip[1]) / 2
    n_drain_y = n_top - 0.25
    p_drain_y = p_bottom + 0.4
    vdd_y = p_bottom + 1.6
    rail_bus = (p_top + 0.22, p_top + 0.82)

    # place the enable inverter and the header from the left
    tie_left = 0.6
    enl_x = tie_left + 0.78 + 0.52
    enable_x = enl_x + 0.5
    enable_n = Mos(sketch, "nmos", ENABLE_N, enable_x, n_top - finger(ENABLE_N))
    enable_p = Mos(sketch, "pmos", ENABLE_P, enable_x, p_bottom)
    header_x = enable_x + enable_p.length + DEVICE_GAP
    header = Mos(sketch, "pmos", HEADER_P, header_x, p_bottom)

    # set the first stage, driver, OUT, hold device and tie against the right edge
    def span(size):
        return PITCH * size[1] + 0.3

    first_span = max(span(FIRST_N), span(FIRST_P))
    driver_span = max(span(DRIVER_P) + 0.75,
                      span(DRIVER_N) + 0.4 + PIN_WIDTH + span(HOLD_N) + 0.55 + 0.78 + 0.3)
    right_group = 0.7 + first_span + 0.8 + driver_span
    cap_right = MIM_MARGIN + RAIL_CAP + 2 * MIM_MARGIN - 0.2
    island_x = cap_right + WIDE_SPACE + (TOP_CUT + 0.2) / 2
    width = snap(max(island_x + TOP_PAD / 2 + 0.85,
                     header_x + header.length + 0.75 + 1.0 + 0.9 + right_group))
    driver_x = width - driver_span
    first_x = driver_x - 0.8 - first_span
    gate_x = first_x - 0.7
    tie_x = gate_x - 1.9
    first_n = Mos(sketch, "nmos", FIRST_N, first_x, n_top - finger(FIRST_N))
    first_p = Mos(sketch, "pmos", FIRST_P, first_x, p_bottom)
    driver_n = Mos(sketch, "nmos", DRIVER_N, driver_x, n_top - finger(DRIVER_N))
    driver_p = Mos(sketch, "pmos", DRIVER_P, driver_x, p_bottom)
    first_wire_x = first_x + first_span + 0.4
    out_x = driver_x + driver_n.length + 0.2 + PIN_WIDTH / 2
    hold_x = out_x + PIN_WIDTH / 2 + 0.2
    hold = Mos(sketch, "nmos", HOLD_N, hold_x, n_top - finger(HOLD_N), mirror=True)
    tie_right = hold_x + hold.length + 0.55

    # draw the well and the ties
    box(NWELL, enable_x - 0.31, p_bottom - 0.31, driver_x + driver_p.length + 0.31, p_top + 0.31)
    sketch.pcell("ntap1", {"w": "1u", "l": f"{p_top - p_bottom - 0.1:.2f}u"}, tie_x, p_bottom)
    tie_metal = (tie_x + 0.08, tie_x + 0.92)
    sketch.pcell("ptap1", {"w": f"{width - 1.2:.2f}u", "l": "0.78u"}, 0.6, RAIL_WIDTH / 2 - 0.39)
    for x in (tie_left, tie_right):
        sketch.pcell("ptap1", {"w": "0.78u", "l": f"{n_top - RAIL_WIDTH - 0.6:.2f}u"},
                     x, RAIL_WIDTH + 0.6)
        box(METAL[1], x + 0.14, RAIL_WIDTH - 0.1, x + 0.64, RAIL_WIDTH + 0.8)

    # draw the VSS rail
    box(METAL[1], 0, 0, width, RAIL_WIDTH)

    # drop every NMOS source to VSS
    for mos in (enable_n, first_n, driver_n, hold):
        for x in mos.sources():
            box(METAL[1], x - 0.08, RAIL_WIDTH - 0.1, x + 0.08, mos.y + 0.1)

    # raise inverter sources and header drains to RAIL
    for mos, strips in ((first_p, first_p.sources()), (driver_p, driver_p.sources()),
                        (header, header.drains())):
        for x in strips:
            box(METAL[1], x - 0.08, mos.top - 0.1, x + 0.08, rail_bus[0] + 0.1)
    rail_end = max(island_x + 0.5, driver_p.sources()[-1] + 0.08)
    box(METAL[1], header.strips[1] - 0.08, rail_bus[0], rail_end, rail_bus[1])

    # join header and enable sources to VDD on Metal2
    vdd_strap = (0.4, 1.6)
    box(METAL[2], vdd_strap[0], vdd_y - 0.2, tie_metal[1], vdd_y + 0.2)
    for x in header.sources():
        strip_via(sketch, x, vdd_y)
    x = enable_p.sources()[0]
    box(METAL[1], x - 0.08, enable_p.top - 0.1, x + 0.08, vdd_y + 0.105)
    strip_via(sketch, x, vdd_y)
    sketch.square(VIA[1], sum(tie_metal) / 2, vdd_y, CUT)

    # wire the enable inverter (ENL in, ENB out)
    gate_bar(sketch, enable_n, n_bar[0], p_bar[1], n_contact)
    left, right = gate_bar(sketch, enable_p, p_bar[0], p_bar[1], p_contact)
    box(METAL[1], enl_x - 0.2, n_strip[0], right, p_strip[1])
    sketch.square(VIA[1], enl_x, bar_y, CUT)
    box(METAL[2], enl_x - 0.15, ENL_Y - 0.2, enl_x + 0.15, bar_y + 0.15)
    sketch.square(VIA[2], enl_x, ENL_Y, CUT)
    enb_x = enable_n.drains()[0]
    strip_via(sketch, enb_x, n_drain_y)
    strip_via(sketch, enb_x, p_drain_y)
    box(METAL[2], enb_x - 0.145, n_drain_y - 0.15, enb_x + 0.145, p_drain_y + 0.15)
    sketch.square(VIA[2], enb_x, bar_y, CUT)

    # run ENB on Metal3 to the header and hold gates
    left, right = gate_bar(sketch, header, p_bar[0], p_bar[1], p_contact)
    box(METAL[1], left, p_strip[0], right, p_strip[1])
    header_gate = header.gates[0] + 0.065
    sketch.square(VIA[1], header_gate, sum(p_strip) / 2, CUT)
    sketch.square(VIA[2], header_gate, bar_y, CUT)
    box(METAL[2], header_gate - 0.145, bar_y - 0.145, header_gate + 0.145, p_strip[1] + 0.025)
    left, right = gate_bar(sketch, hold, n_bar[0], n_bar[1], n_contact)
    box(METAL[1], left - 0.05, n_strip[0], right + 0.05, n_strip[1])
    hold_gate = hold.gates[0] + 0.065
    sketch.square(VIA[1], hold_gate, sum(n_strip) / 2, CUT)
    sketch.square(VIA[2], hold_gate, bar_y, CUT)
    box(METAL[2], hold_gate - 0.145, n_strip[0] - 0.025, hold_gate + 0.145, bar_y + 0.145)
    box(METAL[3], enb_x - 0.2, bar_y - 0.15, hold_gate + 0.2, bar_y + 0.15)

    # wire the first stage (GATE in, FIRST out)
    gate_bar(sketch, first_n, n_bar[0], p_bar[1], n_contact)
    left, right = gate_bar(sketch, first_p, p_bar[0], p_bar[1], p_contact)
    box(METAL[1], gate_x - 0.2, n_strip[0], max(first_n.gates) + 0.23, p_strip[1])
    box(METAL[1], gate_x - 0.2, p_strip[0], right, p_strip[1])
    sketch.square(VIA[1], gate_x, bar_y, CUT)
    box(METAL[2], gate_x - 0.145, bar_y - 0.145, gate_x + 0.145, p_drain_y - 0.1)
    sketch.square(VIA[2], gate_x, p_drain_y - 0.25, CUT)
    for x in first_n.drains():
        strip_via(sketch, x, n_drain_y)
    for x in first_p.drains():
        strip_via(sketch, x, p_drain_y)
    box(METAL[2], first_n.drains()[0] - 0.145, n_drain_y - 0.15, first_wire_x + 0.15, n_drain_y + 0.15)
    box(METAL[2], first_p.drains()[0] - 0.145, p_drain_y - 0.15, first_wire_x + 0.15, p_drain_y + 0.15)

    # wire the driver (FIRST in, OUT out)
    gate_bar(sketch, driver_n, n_bar[0], p_bar[1], n_contact)
    left, right = gate_bar(sketch, driver_p, p_bar[0], p_bar[1], p_contact)
    box(METAL[1], first_wire_x - 0.2, n_strip[0], max(driver_n.gates) + 0.23, p_strip[1])
    box(METAL[1], first_wire_x - 0.2, p_strip[0], right, p_strip[1])
    sketch.square(VIA[1], first_wire_x, bar_y, CUT)
    for x in driver_n.drains():
        strip_via(sketch, x, n_drain_y)
    for x in driver_p.drains():
        strip_via(sketch, x, p_drain_y)
    strip_via(sketch, hold.drains()[0], n_drain_y)
    box(METAL[2], driver_n.drains()[0] - 0.145, n_drain_y - 0.15, hold.drains()[0] + 0.145, n_drain_y + 0.15)
    box(METAL[2], driver_p.drains()[0] - 0.145, p_drain_y - 0.15,
        max(driver_p.drains()[-1] + 0.145, out_x), p_drain_y + 0.15)
    box(METAL[2], out_x - PIN_WIDTH / 2, 0, out_x + PIN_WIDTH / 2, p_drain_y + 0.15)

    # place the feedback resistor from FIRST up to GATE
    r_width, r_length = FEEDBACK_R
    r_bottom = rail_bus[1] + 0.8
    sketch.pcell("rppd", {"w": f"{r_width:.2f}u", "l": f"{r_length:.2f}u", "b": "0"},
                 first_wire_x - r_width / 2, r_bottom)
    r_low = r_bottom - 0.28
    r_high = r_bottom + r_length + 0.28
    sketch.square(VIA[1], first_wire_x, r_low, CUT)
    box(METAL[2], first_wire_x - 0.15, n_drain_y - 0.15, first_wire_x + 0.15, r_low + 0.145)

    # place the rail capacitor over the devices and the input capacitor above it
    rail_cap_y = RAIL_WIDTH / 2 - 0.5 + MIM_MARGIN
    sketch.pcell("cmim", {"w": f"{RAIL_CAP:.2f}u", "l": f"{RAIL_CAP:.2f}u"},
                 2 * MIM_MARGIN - 0.2, rail_cap_y)
    rail_cap_top = rail_cap_y + RAIL_CAP + MIM_MARGIN
    input_bottom = max(rail_cap_top + WIDE_SPACE, r_high - 5.0)
    input_x = width - 0.4 - MIM_MARGIN - INPUT_CAP
    sketch.pcell("cmim", {"w": f"{INPUT_CAP:.2f}u", "l": f"{INPUT_CAP:.2f}u"},
                 input_x, input_bottom + MIM_MARGIN)
    input_top = input_bottom + INPUT_CAP + 2 * MIM_MARGIN
    in_y = input_top + WIDE_SPACE + (TOP_CUT + 0.2) / 2
    height = snap(in_y + TOP_PAD / 2 + 0.85)
    in_x = snap(input_x + 2.0)

    # bring GATE down from the input plate on Metal3
    sketch.stack(first_wire_x, r_high, 1, 3)
    plate_y = max(r_high, input_bottom + 0.6)
    sketch.stack(gate_x, plate_y, 3, 5)
    box(METAL[3], gate_x - 0.15, p_drain_y - 0.4, gate_x + 0.15, plate_y + 0.15)
    box(METAL[3], gate_x - 0.15, r_high - 0.15, first_wire_x + 0.15, r_high + 0.15)

    # tie the rail capacitor's bottom plate to VSS
    x = VSS_STACK_PITCH
    while x < cap_right - 1.0:
        if abs(x - out_x) > 1.2 and abs(x - enl_x) > 1.0:
            sketch.stack(x, RAIL_WIDTH - 0.5, 1, 5)
        x += VSS_STACK_PITCH

    # reach the rail capacitor's top plate through a Metal5 island beside its bottom plate
    island_y = sum(rail_bus) / 2
    sketch.stack(island_x, island_y, 1, 6)
    box(METAL[6], cap_right - 2.0, island_y - TOP_PAD / 2, island_x + TOP_PAD / 2, island_y + TOP_PAD / 2)

    # take IN from the input top plate to its stub
    sketch.stack(in_x, in_y, 2, 6)
    box(METAL[6], in_x - TOP_PAD / 2, input_top - 2.0, in_x + TOP_PAD / 2, in_y + TOP_PAD / 2)
    box(METAL[2], in_x - PIN_WIDTH / 2, in_y - 0.3, in_x + PIN_WIDTH / 2, height)

    # draw the VDD rail and its strap
    box(METAL[1], 0, height - RAIL_WIDTH, width, height)
    box(METAL[2], vdd_strap[0], vdd_y - 0.2, vdd_strap[1], height - 0.2)
    for y in (height - 1.5, height - 0.8):
        for x in (vdd_strap[0] + 0.3, vdd_strap[1] - 0.3):
            sketch.square(VIA[1], x, y, CUT)

    # draw the ENL track
    box(METAL[3], 0, ENL_Y - ENL_WIDTH / 2, width, ENL_Y + ENL_WIDTH / 2)

    # mark the outline
    box(BOUNDARY, 0, 0, width, height)

    if pins is not None:
        pins["VSS"] = (1, (0, 0, width, RAIL_WIDTH))
        pins["VDD"] = (1, (0, height - RAIL_WIDTH, width, height))
        pins["ENL"] = (3, (0, ENL_Y - ENL_WIDTH / 2, width, ENL_Y + ENL_WIDTH / 2))
        pins["IN"] = (2, (in_x - PIN_WIDTH / 2, height - 1.0, in_x + PIN_WIDTH / 2, height))
        pins["OUT"] = (2, (out_x - PIN_WIDTH / 2, 0, out_x + PIN_WIDTH / 2, 1.0))
    return cell


def main():
    # draw the cell in a layout of its own
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    pins = {}
    cell = draw(layout, pins)

    # label the pins in the stand-alone cell only, so that rf_core can place it unlabelled
    for name, (metal, (x1, y1, x2, y2)) in pins.items():
        index = layout.layer(*PIN[metal])
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
        cell.shapes(index).insert(db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))

    # report the outline and the pins
    box = cell.dbbox_per_layer(layout.layer(*BOUNDARY))
    print(f"lo_buffer: {box.width():.2f} x {box.height():.2f} um")
    for name, (metal, (x1, y1, x2, y2)) in pins.items():
        print(f"  {name:4s} Metal{metal} x {x1:.2f} to {x2:.2f}, y {y1:.2f} to {y2:.2f}")

    # write the GDS under the project's build folder
    folder = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "lo_buffer.gds")
    layout.write(path)
    print(f"wrote {os.path.normpath(path)}")


if __name__ == "__main__":
    main()
