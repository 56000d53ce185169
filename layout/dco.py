"""Draws the ring oscillator `dco` in Magic from the kit's own devices and writes
build/layout/dco.gds. Run from the project root with the klayout Python."""

import os
import pathlib
import shutil
import subprocess
import sys

import klayout.db as kdb

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = f"{PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc"
NODES = 8
BITS = 5
GRID = 0.005

# DEVICES
# One finger each, with its own tap ring, gate contact on top and metal on the ring's sides.
# Parallel fingers of one schematic device are drawn as separate devices, which LVS adds.
NFET, PFET, MIM = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1"
TYPES = {
    "foot": (NFET, 11.0, 0.15),         # footer, four fingers make 44 um
    "inv_n": (NFET, 3.09, 0.15),        # main NMOS, two make 6.18 um
    "lat_n": (NFET, 2.06, 0.15),        # latch NMOS, two make 4.12 um
    "inv_p": (PFET, 6.195, 0.15),       # main PMOS, two make 12.39 um
    "lat_p": (PFET, 4.13, 0.15),        # latch PMOS, two make 8.26 um
    "min_n": (NFET, 0.42, 0.15),        # hold, ties and the enable inverter
    "min_p": (PFET, 0.42, 0.15),
    "sw8": (NFET, 0.8, 0.15),           # band ground switch fingers, under their own units
    "sw75": (NFET, 0.75, 0.15),
    "sw5": (NFET, 0.5, 0.15),
    "trim": (PFET, 0.42, 1.45),         # fine trim piece
    "trim_u": (PFET, 0.42, 0.71),       # dither piece
    "drv_bp": (PFET, 0.84, 0.15),       # band drivers
    "drv_gp": (PFET, 2.0, 0.15),
    "drv_tp": (PFET, 1.0, 0.15),
    "drv_n2": (NFET, 2.0, 0.15),
    "drv_nl": (NFET, 0.42, 1.0),
}
# bit b has 2**b units; bits 0 and 1 are drawn a little larger, as in the schematic
MIM_SIDE = {0: 2.18, 1: 2.14, 2: 2.1, 3: 2.1, 4: 2.1}
MIM_UNITS = {bit: 2 ** bit for bit in range(BITS)}

# WIRING PITCHES
TRACK = 0.6                              # metal2 tracks
TRACK_W = 0.3
SPINE = 0.7                              # metal3 spines
SPINE_W = 0.34
BUS_PITCH = 0.8
RING_GAP = 0.5                           # between the ring sides of neighbours, which Magic keeps apart

# FLOORPLAN
SLICE_W = 22.0
DEVICE_X = 0.5                           # first ring side in a slice
SPINE_SLOT = {"in": 5, "lat": 6}
X_SPINE = 10.45                          # node spine, near the middle of its vias
VSS_SPINE = 21.05
VDD_SPINE = 21.7
MIM_LEFT = 4.6                           # the tie pair sits left of the units
MIM_PITCH = 3.96                         # units of every bit on one pitch, under the metal5 stripes
MIM_ROW = 3.7                            # capm.11: 1.34 um from a unit to the next row's metal3
# Each row of the bank carries its own ground switch fingers under its units, so a plate
# net never leaves its rows and its wiring grows with its units. One tie pair a bit sits at
# the left of the bit's lowest row. The fingers add up to the schematic's switch widths.
BANK_ROWS = [  # bit, switch fingers, tie pair
    (0, ["sw8"] * 2, True),
    (1, ["sw8"] * 3, True),
    (2, ["sw8"] * 5, True),
    (3, ["sw75"] * 4, True),
    (3, ["sw75"] * 4, False),
    (4, ["sw5"] * 4, True),
    (4, ["sw5"] * 4, False),
    (4, ["sw5"] * 4, False),
    (4, ["sw5"] * 4, False),
]
SWITCH_X = 5.2                           # first switch ring side, right of the tie pair
TIE_X = (0.1, 2.6)                       # MRP and MR ring sides
X_STACK = 2.4                            # tie sources up to the top plate on metal4
JOIN_X = 4.25                            # metal3 joining the rows of one bit
DRIVER_W = 48.0
HALF = NODES // 2                        # slices above the bus; the rest are mirrored below it
JOIN_PITCH = 0.7                         # spines right of the slices joining the halves' tracks
FIELD_X = 1.2                            # first of them, clear of the last slice's PMOS tie spine


def slot(name):
    """Slice x of a metal3 spine in its slot."""
    return 0.45 + SPINE * SPINE_SLOT[name]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self):
        self.lines = []
        self.vias = []
        self.mirror = None               # height of the bus's middle while the lower half is drawn
        self.turn = None                 # middle of a lower slice, which is turned by 180 degrees

    def ty(self, y):
        return y if self.mirror is None else 2 * self.mirror - y

    def tx(self, x):
        return x if self.turn is None else 2 * self.turn - x

    def rect(self, layer, x1, y1, x2, y2):
        self.raw_rect(layer, self.tx(x1), self.ty(y1), self.tx(x2), self.ty(y2))

    def raw_rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.lines.append(f"box {x1}um {y1}um {x2}um {y2}um; paint {layer}")

    def via(self, kind, x, y):
        self.vias.append((snap(self.tx(x)), snap(self.ty(y))))
        if kind == 1:
            self.rect("metal1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
            self.rect("metal2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
            self.rect("m2contact", x - 0.13, y - 0.13, x + 0.13, y + 0.13)
        elif kind == 2:
            self.rect("metal2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
            self.rect("metal3", x - 0.17, y - 0.17, x + 0.17, y + 0.17)
            self.rect("m3contact", x - 0.14, y - 0.14, x + 0.14, y + 0.14)
        elif kind == 3:
            self.rect("metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            self.rect("metal4", x - 0.17, y - 0.17, x + 0.17, y + 0.17)
            self.rect("via3", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        else:
            self.rect("metal4", x - 0.59, y - 0.59, x + 0.59, y + 0.59)
            self.rect("metal5", x - 0.8, y - 0.8, x + 0.8, y + 0.8)
            self.rect("via4", x - 0.59, y - 0.59, x + 0.59, y + 0.59)

    def place(self, cell, name, x, y):
        self.lines.append(f"getcell {cell} child 0 0 parent {snap(self.tx(x))}um {snap(self.ty(y))}um")
        self.lines.append(f"identify {name}")
        # every device cell is centred on its origin, so it flips in place
        if self.mirror is not None:
            self.lines.append("upsidedown")
        if self.turn is not None:
            self.lines.append("sideways")

    def label(self, name, layer, x, y, index):
        x, y = snap(x), snap(y)
        self.lines.append(f"box {x}um {y}um {x}um {y}um; label {name} c {layer}")
        self.lines.append(f"port {name} make {index}")


def run_magic(script, log):
    path = BUILD / (log + ".tcl")
    path.write_text(script + "\nquit -noprompt\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, str(path)],
                            cwd=BUILD, capture_output=True, text=True, timeout=3000)
    (BUILD / (log + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"layout: magic exited {result.returncode}, see {BUILD / (log + '.log')}")
    return result.stdout


# DEVICE TYPES
def generate_types():
    """Each device type is generated once, checked against what was asked, and read back."""
    lines = ["load dco_types", "box 0 0 0 0"]
    asked = {}
    for index, (name, (model, width, length)) in enumerate(TYPES.items()):
        asked[name] = (width, length)
        lines.append(f"box {index * 20}um 0 {index * 20}um 0")
        lines.append(f"magic::gencell sky130::{model} {name} w {width} l {length} nf 1 "
                     "topc 1 botc 0 viagl 100 viagr 100")
    for bit, side in MIM_SIDE.items():
        name = f"mim{bit}"
        asked[name] = (side, side)
        lines.append(f"box {(len(TYPES) + bit) * 20}um 0 {(len(TYPES) + bit) * 20}um 0")
        lines.append(f"magic::gencell sky130::{MIM} {name} w {side} l {side} bconnect 0")
    lines.append("foreach inst [cellname list childinst dco_types] {"
                 " puts \"TYPE $inst [instance list celldef $inst] [cellname property "
                 "[instance list celldef $inst] parameters]\" }")
    lines += ["writeall force", "gds write dco_types.gds"]
    output = run_magic("\n".join(lines), "types")

    cells = {}
    for line in output.splitlines():
        if not line.startswith("TYPE "):
            continue
        words = line.split()
        name, cell, params = words[1], words[2], words[3:]
        values = dict(zip(params[0::2], params[1::2]))
        width, length = float(values["w"]), float(values["l"])
        # gencell clamps a MIM side below 2.00 um to 2.00 with only a message
        if abs(width - asked[name][0]) > 1e-6 or abs(length - asked[name][1]) > 1e-6:
            sys.exit(f"layout: gencell made {name} {width} x {length} um, not {asked[name][0]} x {asked[name][1]} um")
        cells[name] = cell
    if set(cells) != set(asked):
        sys.exit(f"layout: gencell returned no device for {sorted(set(asked) - set(cells))}")
    return cells, read_terminals(cells)


def read_terminals(cells):
    layout = kdb.Layout()
    layout.read(str(BUILD / "dco_types.gds"))
    met1, li = layout.layer(68, 20), layout.layer(67, 20)
    terminals = {}
    for name, cell_name in cells.items():
        if name.startswith("mim"):
            continue
        cell = layout.cell(cell_name)
        boxes = sorted((shape.dbbox() for shape in cell.shapes(met1).each()), key=lambda box: box.left)
        ring = min(shape.dbbox().bottom for shape in cell.shapes(li).each())
        sides = [boxes[0], boxes[-1]]
        inner = boxes[1:-1]
        gate = max(inner, key=lambda box: box.top)
        strips = sorted((box for box in inner if box is not gate), key=lambda box: box.left)
        if len(strips) != 2:
            sys.exit(f"layout: {name} has {len(strips)} source and drain strips, not 2")
        terminals[name] = {
            "side": sides[1].center().x, "side_top": sides[1].top, "side_bottom": sides[1].bottom,
            "ring": ring, "gate": gate, "strips": strips, "top": cell.dbbox().top,
        }
    return terminals


# CHANNELS
# Each channel holds, bottom up, the gate tracks of the row below and the source, drain
# and bulk tracks of the row above. A name in capitals is a global net whose track runs
# across the whole block. Other tracks are local to a slice or to the driver column, which
# share slots, and run only as far as their vias.
def band_names(prefix):
    return [f"{prefix}{bit}" for bit in range(BITS)]


def slots(slice_nets, driver_nets):
    count = max(len(slice_nets), len(driver_nets))
    return list(zip(slice_nets + [None] * (count - len(slice_nets)), driver_nets + [None] * (count - len(driver_nets))))


CHANNELS = [
    {"lower": [], "upper": ["VSS"] + slots(["foot", "x"], [])},
    {"lower": ["EN", "ENB", "VSS"] + slots(["in", "lat"], []), "upper": ["VDD"] + slots(["x"], [])},
    {"lower": slots(["in", "lat"], []), "upper": ["VDD"] + [f"F{index}" for index in range(0, 5)]},
    {"lower": slots(["x"], []), "upper": ["VDD"] + [f"F{index}" for index in range(5, 10)]},
    {"lower": slots(["x"], []), "upper": ["VDD"] + [f"F{index}" for index in range(10, 15)]},
    {"lower": slots(["x"], []), "upper": ["VDD", "VSS"] + [f"U{index}" for index in range(4)]},
    {"lower": slots(["x"], []), "upper": []},
]

# The driver column sits below the slices with channels of its own, all local
DRIVER_CHANNELS = [
    {"lower": [], "upper": slots(["VSS", "enb"] + band_names("bn") + band_names("gd"), [])},
    {"lower": slots(["en"] + band_names("bi") + band_names("bn"), []),
     "upper": slots(["VDD", "enb"] + band_names("bn") + band_names("gd") + band_names("ti"), [])},
    {"lower": slots(["en"] + band_names("bi") + band_names("bn"), []),
     "upper": slots(["VSS"] + band_names("gd") + band_names("dw") + band_names("ti"), [])},
    {"lower": slots(band_names("gd") + band_names("bn") + band_names("bi"), []), "upper": []},
]

# ROWS of the slice, bottom up: (type, gate, left strip, right strip), with the row's bulk
# rail first. The band switches and ties are drawn with the bank.
SLICE_ROWS = [
    ("VSS", [("foot", "EN", "VSS", "foot")] * 4 + [("inv_n", "in", "foot", "x")] * 2
     + [("lat_n", "lat", "foot", "x")] * 2 + [("min_n", "hold", "VSS", "x")]),
    ("VDD", [("inv_p", "in", "VDD", "x")] * 2 + [("lat_p", "lat", "VDD", "x")] * 2),
    ("VDD", [("trim", "x", f"F{index}", f"F{index}") for index in range(0, 5)]),
    ("VDD", [("trim", "x", f"F{index}", f"F{index}") for index in range(5, 10)]),
    ("VDD", [("trim", "x", f"F{index}", f"F{index}") for index in range(10, 15)]),
    ("VDD", [("trim_u", "x", "U3", "U3"), ("trim_u", "x", "dither", "dither")]),
]
# dither piece of each node (fb3 and one of fb0 to fb2, or none), as in the schematic
DITHER = ["U2", "U1", "U2", "U0", "U2", "U1", "U2", "VSS"]

# DRIVER COLUMN: band drivers and the enable inverter
DRIVER_ROWS = [
    ("VSS", [("min_n", f"bi{bit}", "VSS", f"bn{bit}") for bit in range(BITS)]
     + [("drv_nl", f"bn{bit}", "VSS", f"gd{bit}") for bit in range(BITS)] + [("min_n", "en", "VSS", "enb")]),
    ("VDD", [("drv_bp", f"bi{bit}", "VDD", f"bn{bit}") for bit in range(BITS)]
     + [("drv_gp", f"bn{bit}", "VDD", f"gd{bit}") for bit in range(BITS)]
     + [("drv_tp", f"bi{bit}", "VDD", f"ti{bit}") for bit in range(BITS)] + [("min_p", "en", "VDD", "enb")]),
    ("VSS", [("drv_n2", f"gd{bit}", f"gd{bit}", f"dw{bit}") for bit in range(BITS)]
     + [("drv_n2", f"bn{bit}", f"dw{bit}", "VSS") for bit in range(BITS)]
     + [("drv_nl", f"bi{bit}", "VSS", f"ti{bit}") for bit in range(BITS)]),
]


def track_index(channel, group, net, column):
    """Position of net's track in a channel group, for a slice (0) or the driver column (1)."""
    for index, entry in enumerate(channel[group]):
        if entry == net or (isinstance(entry, tuple) and entry[column] == net):
            return index
    return None


class Plan:
    """Track heights and row heights of one channel system, bottom up from y."""

    def __init__(self, terminals, channels, rows, y):
        self.terminals, self.channels = terminals, channels
        self.tracks, self.rows = [], []
        for number, channel in enumerate(channels):
            lower = [y + TRACK * index for index in range(len(channel["lower"]))]
            y += TRACK * len(channel["lower"])
            upper = [y + TRACK * index for index in range(len(channel["upper"]))]
            y += TRACK * len(channel["upper"])
            self.tracks.append({"lower": lower, "upper": upper})
            if number == len(rows):
                break
            ring = y + 0.5
            top = max(ring - terminals[kind]["ring"] + terminals[kind]["top"] for kind, *_ in rows[number][1])
            self.rows.append(ring)
            y = top + 0.6
        self.top = y

    def track_y(self, number, group, net, column=0):
        index = track_index(self.channels[number], group, net, column)
        if index is None:
            raise KeyError(f"no track for {net} in channel {number} {group}")
        return self.tracks[number][group][index]


def gate_up(drawing, terminal, x, y, track):
    pad = terminal["gate"]
    drawing.rect("metal1", x - 0.115, y + pad.bottom, x + 0.115, track)
    drawing.via(1, x, track)


def strip_down(drawing, terminal, x, y, strip, track):
    drawing.rect("metal1", x + strip.left, track, x + strip.right, y + strip.bottom + 0.2)
    drawing.via(1, x + strip.center().x, track)


def side_down(drawing, terminal, x, y, side, track):
    drawing.rect("metal1", x + side - 0.115, track, x + side + 0.115, y + terminal["side_bottom"] + 0.2)
    drawing.via(1, x + side, track)


def draw_row(drawing, plan, number, row, x0, names, tag):
    rail, devices = row
    ring = plan.rows[number]
    x = x0
    for position, (kind, gate, left, right) in enumerate(devices):
        terminal = plan.terminals[kind]
        x += terminal["side"]
        y = ring - terminal["ring"]
        drawing.place(CELLS[kind], f"{tag}_{number}_{position}", x, y)

        # gate up to the channel above, strips and ring sides down to the channel below
        gate_up(drawing, terminal, x, y, plan.track_y(number + 1, "lower", names.get(gate, gate)))
        for strip, net in zip(terminal["strips"], (left, right)):
            strip_down(drawing, terminal, x, y, strip, plan.track_y(number, "upper", names.get(net, net)))
        for side in (-terminal["side"], terminal["side"]):
            side_down(drawing, terminal, x, y, side, plan.track_y(number, "upper", rail))
        x += terminal["side"] + RING_GAP
    return x


def spine(drawing, x, low, high, vias):
    drawing.rect("metal3", x - SPINE_W / 2, low - 0.17, x + SPINE_W / 2, high + 0.17)
    for y in vias:
        drawing.via(2, x, y)


def local_tracks(drawing, plan, left, right):
    """Local tracks of one column, each from its first via to its last."""
    for number, channel in enumerate(plan.channels):
        for group in ("lower", "upper"):
            for index, entry in enumerate(channel[group]):
                if isinstance(entry, tuple) and entry[0]:
                    y = snap(drawing.ty(plan.tracks[number][group][index]))
                    used = [x for x, via_y in drawing.vias if via_y == y and left <= x <= right]
                    if used:
                        drawing.raw_rect("metal2", min(used) - 0.2, y - TRACK_W / 2, max(used) + 0.2, y + TRACK_W / 2)


def crossings(plan, net):
    """Every track height of net in a channel system, global tracks included."""
    found = []
    for number, channel in enumerate(plan.channels):
        for group in ("lower", "upper"):
            for index, entry in enumerate(channel[group]):
                if entry == net or (isinstance(entry, tuple) and entry[0] == net):
                    found.append(plan.tracks[number][group][index])
    return found


def bus_track(node, mirrored):
    """Index of node's bus track in the slice's own frame. Nodes 0 to 3 take tracks 1, 3, 5 and
    7 from the bottom, nodes 4 to 7 the mirror places 15, 13, 11 and 9, so that the pair k and
    k + 4 sits alike on either side of the bus's middle."""
    track = 2 * node + 1 if node < HALF else 2 * NODES - 1 - 2 * (node - HALF)
    return 2 * NODES - track if mirrored else track


def draw_slice(drawing, plan, node):
    mirrored = node >= HALF
    x0 = DRIVER_W + (node % HALF) * SLICE_W
    drawing.turn = x0 + SLICE_W / 2 if mirrored else None
    names = {"hold": "ENB" if node == 0 else "VSS", "dither": DITHER[node]}
    for number, row in enumerate(SLICE_ROWS):
        draw_row(drawing, plan, number, row, x0 + DEVICE_X, names, f"n{node}")

    # node, inverter input and latch input cross the whole bus
    sources = {"x": node, "in": (node + 3) % NODES, "lat": (node + 4) % NODES}
    for net, source in sources.items():
        x = x0 + (X_SPINE if net == "x" else slot(net))
        vias = crossings(plan, net) + [plan.bus[bus_track(source, mirrored)]]
        high = plan.via3 if net == "x" else max(vias)
        spine(drawing, x, plan.bus[0], high, vias)
    bank = bank_rows(plan)
    for net, x in (("VSS", VSS_SPINE), ("VDD", VDD_SPINE)):
        vias = crossings(plan, net) + (plan.bus[0::2] if net == "VSS" else [])
        vias += [row["vss"] if net == "VSS" else row["vdd"] for row in bank if net == "VSS" or row["tie"]]
        spine(drawing, x0 + x, min(vias), max(vias), vias)

    # BAND BANK
    top_row = bank[-1]["y"]
    columns = [x0 + MIM_LEFT + 1.98 + MIM_PITCH * unit - 0.73 for unit in range(4)]
    for number, row in enumerate(bank):
        bit, y = row["bit"], row["y"]
        units = MIM_UNITS[bit] if bit < 2 else 4
        for unit in range(units):
            drawing.place(CELLS[f"mim{bit}"], f"n{node}_c{bit}_{number}_{unit}", columns[unit] + 0.73, y)
        draw_bank_devices(drawing, row, x0, f"n{node}_b{number}")

        # Each unit's bottom plate has a metal4 strip beside its top plate, and metal4 over
        # the top plate is full of vias, so every top plate is lifted to metal5 just above it.
        for plate in columns[:units]:
            drawing.rect("metal4", plate - 0.59, y + 0.5, plate + 0.59, y + 2.5)
            drawing.via(4, plate, y + 1.85)

    # rows of one bit joined at their left edge
    for bit in range(BITS):
        rows = [row["y"] for row in bank if row["bit"] == bit]
        if len(rows) > 1:
            drawing.rect("metal3", x0 + JOIN_X, min(rows) - 1.25, x0 + MIM_LEFT, max(rows) + 1.25)

    # One metal5 stripe over each column of units and a bar below the bank join the top
    # plates, so that every unit has the same wiring to its node and the bits stay binary.
    for plate in columns:
        drawing.rect("metal5", plate - 0.8, plan.via3 - 0.8, plate + 0.8, top_row + 2.65)
    drawing.rect("metal5", columns[0] - 0.8, plan.via3 - 0.8, max(columns[-1], x0 + X_SPINE) + 0.8, plan.via3 + 0.8)

    # node spine from metal3 to metal5 below the bank
    drawing.via(3, x0 + X_SPINE, plan.via3)
    drawing.rect("metal4", x0 + X_SPINE - 0.8, plan.via3 - 0.8, x0 + X_SPINE + 0.8, plan.via3 + 0.8)
    drawing.via(4, x0 + X_SPINE, plan.via3)
    if mirrored:
        local_tracks(drawing, plan, x0 + 0.1, x0 + SLICE_W)
    else:
        local_tracks(drawing, plan, x0, x0 + SLICE_W - 0.1)
    drawing.turn = None


def bank_rows(plan):
    """Heights of each bank row: unit centre, ring bottom and its tracks."""
    rows = []
    for number, (bit, switches, tie) in enumerate(BANK_ROWS):
        y = plan.mim + MIM_ROW * number
        bottom = y - 1.24
        rows.append({
            "bit": bit, "switches": switches, "tie": tie, "y": y, "ring": bottom,
            "vss": bottom - 0.25,          # switch sources and rings, and the tie sources in the margin
            "plate": bottom + 0.77,        # within every device's strips, whose diffusion starts 0.56 above the ring
            "vdd": y - 0.14,               # the PMOS tie's ring, out to the spine on its left
            "G": y + 1.1, "T": y + 1.7,
        })
    return rows


def bank_device(drawing, kind, name, x, row):
    terminal = TERMINALS[kind]
    y = row["ring"] - terminal["ring"]
    if not all(y + strip.bottom + 0.16 <= row["plate"] <= y + strip.top - 0.16 for strip in terminal["strips"]):
        sys.exit(f"layout: the plate bar misses the strips of {kind}")
    drawing.place(CELLS[kind], name, x, y)
    return y


def draw_bank_devices(drawing, row, x0, tag):
    """Ground switch fingers under the row's units, and the bit's tie pair in the margin."""
    plate_vias = []

    # switches: source and ring to the row's VSS track, drain to the plate bar
    x = x0 + SWITCH_X
    for position, kind in enumerate(row["switches"]):
        terminal = TERMINALS[kind]
        x += terminal["side"]
        y = bank_device(drawing, kind, f"{tag}_s{position}", x, row)
        gate_up(drawing, terminal, x, y, row["G"])
        left, right = terminal["strips"]
        strip_down(drawing, terminal, x, y, left, row["vss"])
        plate_vias.append(x + right.center().x)
        for side in (-terminal["side"], terminal["side"]):
            side_down(drawing, terminal, x, y, side, row["vss"])
        x += terminal["side"] + RING_GAP
    drawing.rect("metal2", x0 + 4.2, row["vss"] - TRACK_W / 2, x0 + VSS_SPINE, row["vss"] + TRACK_W / 2)
    drawing.via(2, x0 + VSS_SPINE, row["vss"])

    if row["tie"]:
        # MRP: gate G, plate on its left strip, node on its right, ring to VDD on the left
        terminal = TERMINALS["min_p"]
        x = x0 + TIE_X[0] + terminal["side"]
        y = bank_device(drawing, "min_p", f"{tag}_tp", x, row)
        gate_up(drawing, terminal, x, y, row["G"])
        left, right = terminal["strips"]
        plate_vias.append(x + left.center().x)
        strip_down(drawing, terminal, x, y, right, row["vss"])
        node_left = x + right.center().x
        side = x - terminal["side"]
        drawing.rect("metal1", x0 - 0.3, row["vdd"] - 0.115, side + 0.115, row["vdd"] + 0.115)
        drawing.via(1, x0 + 0.1, row["vdd"])
        drawing.rect("metal2", x0 - 0.44, row["vdd"] - 0.13, x0 + 0.26, row["vdd"] + 0.13)
        drawing.via(2, x0 - 0.3, row["vdd"])

        # MR: gate T, node on its left strip, plate on its right, ring to VSS
        terminal = TERMINALS["min_n"]
        x = x0 + TIE_X[1] + terminal["side"]
        y = bank_device(drawing, "min_n", f"{tag}_tn", x, row)
        gate_up(drawing, terminal, x, y, row["T"])
        left, right = terminal["strips"]
        strip_down(drawing, terminal, x, y, left, row["vss"])
        node_right = x + left.center().x
        plate_vias.append(x + right.center().x)
        side_down(drawing, terminal, x, y, terminal["side"], row["vss"])

        # tie sources up to the first unit's top plate
        drawing.rect("metal2", node_left - 0.2, row["vss"] - TRACK_W / 2, node_right + 0.2, row["vss"] + TRACK_W / 2)
        drawing.via(2, x0 + X_STACK, row["vss"])
        drawing.rect("metal3", x0 + X_STACK - 0.2, row["vss"], x0 + X_STACK + 0.2, row["y"] - 0.68)
        drawing.via(3, x0 + X_STACK, row["y"] - 0.68)
        drawing.rect("metal4", x0 + X_STACK - 0.17, row["y"] - 0.85, x0 + MIM_LEFT + 0.5, row["y"] - 0.51)

    # plate bar, up to the bottom plate beside the first unit's capacitor
    for x in plate_vias:
        drawing.via(1, x, row["plate"])
    drawing.rect("metal2", min(plate_vias) - 0.16, row["plate"] - 0.13, max(plate_vias) + 0.16, row["plate"] + 0.13)
    drawing.via(2, x0 + MIM_LEFT + 1.98 + 0.9, row["plate"])


def draw_driver(drawing, driver, main):
    for number, row in enumerate(DRIVER_ROWS):
        draw_row(drawing, driver, number, row, 1.0, {}, "drv")
    nets = [f"{kind}{bit}" for kind in ("bi", "bn", "gd", "ti") for bit in range(BITS)] + ["en", "enb", "VSS", "VDD"]
    joined = {f"gd{bit}": f"G{bit}" for bit in range(BITS)} | {f"ti{bit}": f"T{bit}" for bit in range(BITS)}
    joined |= {"en": "EN", "enb": "ENB", "VSS": "VSS", "VDD": "VDD"}
    spines = {}
    for index, net in enumerate(nets):
        x = DRIVER_W - 1.5 - SPINE * index
        vias = crossings(driver, net) + (crossings(main, joined[net]) if net in joined else [])
        if net[:2] in ("gd", "ti"):
            bit, track = int(net[2:]), "G" if net.startswith("gd") else "T"
            ys = [row[track] for row in bank_rows(main) if row["bit"] == bit and (track == "G" or row["tie"])]
            vias += ys + [2 * main.middle - y for y in ys]
        spine(drawing, x, min(vias), max(vias), vias)
        spines[net] = (x, min(vias))
    local_tracks(drawing, driver, 0.0, DRIVER_W - 0.1)
    return spines


JOINED = ["EN", "ENB", "VDD"] + [f"F{index}" for index in range(15)] + [f"U{index}" for index in range(4)]


def draw(cells, terminals):
    global CELLS, TERMINALS
    CELLS, TERMINALS = cells, terminals
    main = Plan(terminals, CHANNELS, SLICE_ROWS, 0.8 + BUS_PITCH * 2 * NODES + 1.2)
    main.bus = [0.8 + BUS_PITCH * index for index in range(2 * NODES + 1)]
    main.middle = (main.bus[0] + main.bus[-1]) / 2
    main.via3 = main.tracks[-1]["lower"][-1] + 0.9
    main.mim = main.via3 + 3.0
    height = Plan(terminals, DRIVER_CHANNELS, DRIVER_ROWS, 0.0).top
    driver = Plan(terminals, DRIVER_CHANNELS, DRIVER_ROWS, main.bus[-1] - height)

    drawing = Drawing()
    drawing.lines += ["load dco", "box 0 0 0 0"]
    spines = draw_driver(drawing, driver, main)
    middle = main.middle
    right = DRIVER_W + HALF * SLICE_W
    driver_edge = DRIVER_W - 1.5 - SPINE * (4 * BITS + 4) - 0.5
    for half in (None, middle):
        drawing.mirror = half
        for node in range(NODES):
            if (node >= HALF) == (half is not None):
                draw_slice(drawing, main, node)

        # global tracks; the lower half's start right of the driver column and join the upper
        # half's on the right
        for number, channel in enumerate(CHANNELS):
            for group in ("lower", "upper"):
                for index, entry in enumerate(channel[group]):
                    if isinstance(entry, str):
                        y = main.tracks[number][group][index]
                        left = 0.0 if half is None else DRIVER_W - 0.2
                        drawing.rect("metal2", left, y - TRACK_W / 2, right + FIELD_X + JOIN_PITCH * len(JOINED), y + TRACK_W / 2)

        # bank gate tracks from the driver spines, and the first slice's left neighbour for its
        # PMOS ties, as every other slice has in the VDD spine of the one before
        for row in bank_rows(main):
            for track in ("G", "T") if row["tie"] else ("G",):
                drawing.rect("metal2", driver_edge, row[track] - TRACK_W / 2, right, row[track] + TRACK_W / 2)
        vias = [main.track_y(5, "upper", "VDD")] + [row["vdd"] for row in bank_rows(main) if row["tie"]]
        spine(drawing, DRIVER_W - 0.3 if half is None else right + 0.3, min(vias), max(vias), vias)
    drawing.mirror = None
    for y in main.bus:
        drawing.rect("metal2", DRIVER_W, y - TRACK_W / 2, right, y + TRACK_W / 2)
    for index, net in enumerate(JOINED):
        vias = crossings(main, net)
        vias += [2 * middle - y for y in vias]
        spine(drawing, right + FIELD_X + JOIN_PITCH * index, min(vias), max(vias), vias)

    # ports, in the schematic's order
    ports = [
        ("vdd", "metal3", DRIVER_W + VDD_SPINE, main.tracks[1]["upper"][0]),
        ("vss", "metal3", DRIVER_W + VSS_SPINE, main.tracks[0]["upper"][0]),
        ("en", "metal2", 0.3, main.track_y(1, "lower", "EN")),
    ]
    ports += [(f"band{bit}", "metal3", *spines[f"bi{bit}"]) for bit in range(BITS)]
    ports += [(f"ft{index}", "metal2", 0.3, main.track_y(2 + index // 5, "upper", f"F{index}")) for index in range(15)]
    ports += [(f"fb{index}", "metal2", 0.3, main.track_y(5, "upper", f"U{index}")) for index in range(4)]
    ports += [(f"n{node}", "metal2", DRIVER_W + 0.3, main.bus[bus_track(node, False)]) for node in range(NODES)]
    for index, (name, layer, x, y) in enumerate(ports, start=1):
        drawing.label(name, layer, x, y, index)

    drawing.lines += [
        "select top cell", "drc style drc(full)", "drc check", "drc catchup",
        "puts \"DRC_COUNT [drc list count total]\"",
        "save dco", "gds write dco.gds",
    ]
    output = run_magic("\n".join(drawing.lines), "dco")
    count = [line.split()[1] for line in output.splitlines() if line.startswith("DRC_COUNT")]
    if not count:
        sys.exit("layout: Magic printed no DRC count")
    print(f"layout: dco written to {BUILD / 'dco.gds'}, {count[0]} Magic DRC errors")


def main():
    # a cell left from an earlier run would be loaded and drawn over
    if BUILD.exists():
        shutil.rmtree(BUILD)
    BUILD.mkdir(parents=True)
    cells, terminals = generate_types()
    draw(cells, terminals)


if __name__ == "__main__":
    main()
