import json
import math
import os
import subprocess
from pathlib import Path

import gdstk

# SIZES
# Every size below is the one in circuits/lna_core.sp. A size change there is an
# edit of this table and a re-run; LVS fails until both agree.
DEVICES = {
    "q1": ("npn13G2", {"Nx": 5}),                 # stage-1 pair
    "q3": ("npn13G2", {"Nx": 5}),                 # stage-1 cascode
    "q2": ("npn13G2", {"Nx": 6}),                 # stage-2 pair
    "q4": ("npn13G2", {"Nx": 6}),                 # stage-2 cascode
    "cin": ("cmim", {"w": "14.1u", "l": "14.1u"}),
    "cis": ("cmim", {"w": "16.3u", "l": "16.3u"}),
    "cout": ("cmim", {"w": "14.1u", "l": "14.1u"}),
    "ccas": ("cmim", {"w": "25.8u", "l": "25.8u"}),
    "cvcc": ("cmim", {"w": "36.5u", "l": "36.5u"}),
    "rbase": ("rppd", {"w": "2u", "l": "2.31u"}),  # divider and cascode-base unit
    "rstring": ("rppd", {"w": "2u", "l": "1.54u"}),  # base string unit
    "rtail": ("rppd", {"w": "4u", "l": "5.13u"}),  # tail and replica unit
    "rp1": ("rppd", {"w": "8u", "l": "7.45u"}),
    "rp2": ("rppd", {"w": "8u", "l": "4.67u"}),
    "rvcc": ("rsil", {"w": "10u", "l": "3u"}),
}
UNITS = {
    "rb1": 6,               # stage-1 base string
    "rb2": 5,               # stage-2 base string
    "rt1": 5,               # stage-1 tail, in parallel
    "rt2": 6,               # stage-2 tail, in parallel
    "replica_series": 10,
    "replica_shunt": 13,
    "divider_top": 1,       # vcc to vcas
    "divider_bottom": 19,   # vcas to gnd
}

BUILD = Path("build/layout")
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"

# LAYERS
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
LAYER = {"m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "tm1": 126}
PIN = 2
ACTIV, PSD, CONT = (1, 0), (14, 0), (6, 0)
# via layer, size, space, enclosure by the metal below, by the metal above
VIA = {
    "m1": (19, 0.19, 0.29, 0.05, 0.05),
    "m2": (29, 0.19, 0.29, 0.05, 0.05),
    "m3": (49, 0.19, 0.29, 0.05, 0.05),
    "m4": (66, 0.19, 0.29, 0.05, 0.05),
    "m5": (125, 0.42, 0.42, 0.10, 0.42),
}
PAD = 1.64          # stack pad, the least TopMetal1 width
GAP = 0.6           # Metal5 to a MIM bottom plate of another net
WIRE = 0.6          # signal wire on Metal1 to Metal3
BUS = 1.0           # supply and ground wire on Metal3 and Metal4
TRACK = 1.2         # track pitch above and below a resistor row
PITCH_SMALL = 3.0   # row pitch of the 2 um units
PITCH_LARGE = 5.0   # row pitch of the 4 um units
STACK = 8.0         # cascode above its pair


def grid(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1, datatype=0):
    if isinstance(layer, tuple):
        layer, datatype = layer
    x0, x1 = sorted((grid(x0), grid(x1)))
    y0, y1 = sorted((grid(y0), grid(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def metal(cell, name, box):
    rect(cell, LAYER[name], *box)


def vias(cell, lower, box):
    layer, size, space, below, above = VIA[lower]
    margin = max(below, above) + 0.005
    x0, y0, x1, y1 = box[0] + margin, box[1] + margin, box[2] - margin, box[3] - margin
    counts = [math.floor((span + space) / (size + space) + 1e-6) for span in (x1 - x0, y1 - y0)]
    if min(counts) < 1:
        raise ValueError(f"no room for a via above {lower} in {box}")
    starts = [grid(lo + (span - n * size - (n - 1) * space) / 2)
              for lo, span, n in ((x0, x1 - x0, counts[0]), (y0, y1 - y0, counts[1]))]
    for i in range(counts[0]):
        for j in range(counts[1]):
            x = starts[0] + i * (size + space)
            y = starts[1] + j * (size + space)
            rect(cell, layer, x, y, x + size, y + size)


def stack(cell, box, lower, upper):
    names = METALS[METALS.index(lower):METALS.index(upper) + 1]
    for name in names:
        metal(cell, name, box)
    for name in names[:-1]:
        vias(cell, name, box)


def pad(x, y, width=PAD, height=PAD):
    return (x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def wire(cell, name, points, width=WIRE):
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError("wires run straight")
        metal(cell, name, (min(xa, xb) - width / 2, min(ya, yb) - width / 2,
                           max(xa, xb) + width / 2, max(ya, yb) + width / 2))


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def mirror(box):
    return (-box[2], box[1], -box[0], box[3])


# KIT CELLS
def cell_name(device, params):
    words = [device] + [f"{key}{value}".replace(".", "p") for key, value in sorted(params.items())]
    return "_".join(words)


def generate(device, params):
    """Draw one SG13_dev PCell in KLayout, one process each."""
    name = cell_name(device, params)
    path = BUILD / "cells" / f"{name}.gds"
    if not path.exists():
        path.parent.mkdir(parents=True, exist_ok=True)
        env = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH))
        subprocess.run(["klayout", "-zz", "-n", "sg13g2", "-rd", f"device={device}",
                        "-rd", f"params={json.dumps(params)}", "-rd", f"out={path}",
                        "-r", str(Path(__file__).with_name("pcell.py"))],
                       check=True, env=env, stdout=subprocess.DEVNULL)
    return name, gdstk.read_gds(str(path))


class Kit:
    def __init__(self, library):
        self.cells = {}
        self.pins = {}
        for key, (device, params) in DEVICES.items():
            name, source = generate(device, params)
            if name not in self.cells:
                top = source.top_level()[0]
                for cell in source.cells:
                    cell.name = name if cell is top else f"{name}_{cell.name}"
                    library.add(cell)
                self.cells[name] = top
                self.pins[name] = self.read_pins(device, top)
            self.cells[key] = self.cells[name]
            self.pins[key] = self.pins[name]

    @staticmethod
    def read_pins(device, cell):
        def boxes(layer, datatype):
            found = []
            for polygon in cell.get_polygons(layer=layer, datatype=datatype):
                (x0, y0), (x1, y1) = polygon.bounding_box()
                found.append((x0, y0, x1, y1))
            return sorted(found, key=lambda box: box[1])

        (x0, y0), (x1, y1) = cell.bounding_box()
        pins = {"bbox": (x0, y0, x1, y1)}
        if device == "npn13G2":
            pins["b"], pins["c"] = boxes(8, PIN)
            pins["e"] = boxes(10, 0)[0]
        elif device == "cmim":
            pins["bottom"] = boxes(67, 0)[0]
            pins["top"] = boxes(126, 0)[0]
        else:
            pins["lo"], pins["hi"] = boxes(8, PIN)
        return pins

    def place(self, cell, key, x, y):
        """Place a device with its outline centred on x and its bottom edge at y."""
        bbox = self.pins[key]["bbox"]
        dx = grid(x - (bbox[0] + bbox[2]) / 2)
        dy = grid(y - bbox[1])
        cell.add(gdstk.Reference(self.cells[key], (dx, dy)))
        return {name: (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)
                for name, b in self.pins[key].items()}

    def size(self, key):
        bbox = self.pins[key]["bbox"]
        return bbox[2] - bbox[0], bbox[3] - bbox[1]


def row(kit, cell, key, count, x, y, pitch, first_free="hi"):
    """Series string in a row, adjacent units joined on Metal1 at alternate ends."""
    units = [kit.place(cell, key, x + (i + 0.5) * pitch, y) for i in range(count)]
    other = {"hi": "lo", "lo": "hi"}
    join = other[first_free]
    for left, right in zip(units, units[1:]):
        metal(cell, "m1", (left[join][0], left[join][1], right[join][2], right[join][3]))
        join = other[join]
    return units, units[0][first_free], units[-1][join]


def ptap(cell, x0, y0, x1, y1):
    """Substrate tie strip: Activ and pSD with a row of contacts under Metal1."""
    rect(cell, ACTIV, x0, y0, x1, y1)
    rect(cell, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    horizontal = x1 - x0 > y1 - y0
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = math.floor((length - 0.14 + 0.18) / 0.34)
    start = (length - count * 0.16 - (count - 1) * 0.18) / 2
    for i in range(count):
        offset = start + i * 0.34
        if horizontal:
            cx, cy = x0 + offset, (y0 + y1) / 2 - 0.08
            rect(cell, CONT, cx, cy, cx + 0.16, cy + 0.16)
        else:
            cx, cy = (x0 + x1) / 2 - 0.08, y0 + offset
            rect(cell, CONT, cx, cy, cx + 0.16, cy + 0.16)
    if horizontal:
        metal(cell, "m1", (x0 + start - 0.05, (y0 + y1) / 2 - 0.13,
                           x1 - start + 0.05, (y0 + y1) / 2 + 0.13))
    else:
        metal(cell, "m1", ((x0 + x1) / 2 - 0.13, y0 + start - 0.05,
                           (x0 + x1) / 2 + 0.13, y1 - start + 0.05))


def spread(count, slots):
    """Indices of count units spread evenly over slots places."""
    return [math.floor((k + 0.5) * slots / count) for k in range(count)]


def stub(cell, bar, level):
    """Metal2 drop from a resistor bar to a Metal3 track at height level."""
    x, _ = centre(bar)
    half_width = 0.4
    metal(cell, "m2", (x - half_width, min(bar[1], level - half_width),
                       x + half_width, max(bar[3], level + half_width)))
    vias(cell, "m1", (x - half_width, bar[1], x + half_width, bar[3]))
    vias(cell, "m2", (x - half_width, level - half_width, x + half_width, level + half_width))
    return x


def track(cell, xs, level, extend=0.0):
    metal(cell, "m3", (min(xs) - 0.4 - extend, level - 0.4, max(xs) + 0.4, level + 0.4))


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("lna_core")
    kit = Kit(library)
    half = gdstk.Cell("lna_core_half")     # the p side; the n side is its mirror image
    top = gdstk.Cell("lna_core")
    library.add(half, top)
    labels = []

    def port(name, layer, box, mirrored=False):
        labels.append((name, layer, box))
        if mirrored:
            labels.append((name[:-1] + "n", layer, mirror(box)))

    def bar_offset(key, end):
        return centre(kit.pins[key][end])[1] - kit.pins[key]["bbox"][1]

    # FLOORPLAN
    half_device = max(kit.size(key)[0] for key in ("q1", "q2", "q3", "q4")) / 2
    half_ccas = kit.size("ccas")[0] / 2
    half_cap = max(kit.size(key)[0] for key in ("cin", "cis", "cout")) / 2
    x_cas = grid(-(half_ccas + GAP + PAD / 2))
    xc = grid(min(x_cas - PAD / 2 - 0.4 - half_device, -(half_ccas + GAP + half_cap)))
    x_tie = grid(xc - half_device - 1.0)                 # outer substrate tie, right edge
    x_side = grid(x_tie - 0.25 - PAD / 2 - 1.5)          # resistors outside the column
    widest_string = max(UNITS["rb1"], UNITS["rb2"]) * PITCH_SMALL
    x_bias = grid(x_side - widest_string - 1.5)
    x_vcc = grid(x_bias - 1.5)
    y_bias = -1.4

    # SIGNAL COLUMN
    # Each stage sits on its coupling MIM: a base pad on the MIM's bottom plate, the
    # pair, the cascode, and a collector pad under the next MIM's top plate.
    capacitor = kit.place(half, "cin", xc, 0.0)
    port("in1p", LAYER["tm1"], pad(*centre(capacitor["top"])), mirrored=True)
    stages = {}
    for stage, (pair, cascode, following) in {1: ("q1", "q3", "cis"), 2: ("q2", "q4", "cout")}.items():
        plate = capacitor["bottom"]
        base_pad = pad(xc, plate[3] + PAD / 2)
        stack(half, base_pad, "m1", "m5")
        metal(half, "m5", (base_pad[0], plate[3] - 0.5, base_pad[2], base_pad[3]))
        q_pair = kit.place(half, pair, xc, base_pad[3] + 0.4)
        q_cascode = kit.place(half, cascode, xc, q_pair["bbox"][1] + STACK)
        metal(half, "m1", (base_pad[0], base_pad[1], base_pad[2], q_pair["b"][3]))

        # pair collector to cascode emitter
        strap = (q_pair["e"][0], q_pair["c"][1], q_pair["e"][2], q_cascode["e"][3])
        metal(half, "m2", strap)
        vias(half, "m1", (strap[0], q_pair["c"][1], strap[2], q_pair["c"][3]))

        collector_pad = pad(xc, q_cascode["bbox"][3] + 0.4 + PAD / 2)
        stack(half, collector_pad, "m1", "tm1")
        metal(half, "m1", (collector_pad[0], q_cascode["c"][1], collector_pad[2], collector_pad[3]))
        following_cap = kit.place(half, following, xc, collector_pad[3] + GAP)
        metal(half, "tm1", (collector_pad[0], collector_pad[1],
                            collector_pad[2], following_cap["top"][1] + 0.5))

        # emitter out to its degeneration coil
        emitter = q_pair["e"]
        outside = x_side + 1.0
        metal(half, "m2", (outside, emitter[1], emitter[0], emitter[3]))
        port(f"e{stage}p", LAYER["m2"], (outside, emitter[1], outside + 1.0, emitter[3]), mirrored=True)

        # cascode base towards its decoupling MIM in the middle
        base = q_cascode["b"]
        cas_pad = pad(x_cas, centre(base)[1])
        metal(half, "m1", (base[2], base[1], cas_pad[0] + 0.1, base[3]))
        stack(half, cas_pad, "m1", "tm1")

        stages[stage] = dict(base_pad=base_pad, collector_pad=collector_pad, cas_pad=cas_pad,
                             cascode=q_cascode)
        capacitor = following_cap
    output_plate = capacitor["bottom"]
    port("outp", LAYER["m5"], (xc - PAD / 2, output_plate[3] - PAD, xc + PAD / 2, output_plate[3]),
         mirrored=True)
    y_column = output_plate[3]

    # BASE STRINGS AND LOAD SHUNTS
    y_strings = []
    for stage in (1, 2):
        count = UNITS[f"rb{stage}"]
        last_end = "hi" if count % 2 == 0 else "lo"
        base_y = centre(stages[stage]["base_pad"])[1]
        _, first, last = row(kit, half, "rstring", count, x_side - count * PITCH_SMALL,
                             base_y - bar_offset("rstring", last_end), PITCH_SMALL, first_free="hi")
        stack(half, last, "m1", "m2")
        wire(half, "m2", [(xc, base_y), (centre(last)[0], base_y)])
        stack(half, first, "m1", "m3")
        first_y = centre(first)[1]
        wire(half, "m3", [(centre(first)[0], first_y), (x_bias, first_y)])
        y_strings.append(first_y)

        key = f"rp{stage}"
        collector_y = centre(stages[stage]["collector_pad"])[1]
        shunt = kit.place(half, key, x_side - kit.size(key)[0] / 2,
                          collector_y - bar_offset(key, "lo"))
        stack(half, shunt["lo"], "m1", "m2")
        wire(half, "m2", [(xc, collector_y), (centre(shunt["lo"])[0], collector_y)])
        port(f"d{stage}p", LAYER["m2"], shunt["lo"], mirrored=True)
        supply = pad(*centre(shunt["hi"]))
        stack(half, supply, "m1", "tm1")
        supply_y = centre(supply)[1]
        wire(half, "tm1", [(centre(supply)[0], supply_y), (x_vcc, supply_y)], width=PAD)
        if stage == 1:
            y_vcc_rail = supply_y

    wire(half, "m3", [(x_bias, y_bias), (x_bias, max(y_strings))], width=0.8)

    # OUTER SUBSTRATE TIE AND GROUND RAIL
    ptap(half, x_tie - 0.5, 0.5, x_tie, y_column)
    x_rail = x_tie - 0.25
    for y_end in (0.5 + PAD / 2, y_column - PAD / 2):
        stack(half, pad(x_rail, y_end), "m1", "m4")

    # MIDDLE: CASCODE DECOUPLING
    cas_caps = {}
    for stage in (1, 2):
        cas_y = centre(stages[stage]["cas_pad"])[1]
        cap = kit.place(top, "ccas", 0.0, cas_y - kit.size("ccas")[1] / 2)
        cas_pad = stages[stage]["cas_pad"]
        metal(top, "tm1", (cas_pad[0], cas_pad[1], -cas_pad[0], cas_pad[3]))
        tab = (-PAD / 2, cap["bottom"][1] - 1.2, PAD / 2, cap["bottom"][1] + 0.3)
        metal(top, "m5", tab)
        vias(top, "m4", (tab[0], tab[1], tab[2], cap["bottom"][1] - 0.05))
        cas_caps[stage] = cap

    # cascode base resistors from vcas, one each side of the ground spine
    x_rcas = grid(PAD / 2 + 1.0 + kit.size("rbase")[0] / 2)
    lower_plate = cas_caps[1]["bottom"]
    upper_plate = cas_caps[2]["bottom"]
    rcas1 = kit.place(top, "rbase", -x_rcas,
                      lower_plate[3] + GAP + PAD / 2 - bar_offset("rbase", "lo"))
    rcas2 = kit.place(top, "rbase", x_rcas,
                      upper_plate[1] - GAP - PAD / 2 - bar_offset("rbase", "hi"))
    if rcas2["lo"][1] < rcas1["hi"][3] + 1.0:
        raise ValueError("no room between the cascode MIMs for their base resistors")
    for unit, end, plate in ((rcas1, "lo", cas_caps[1]["top"]), (rcas2, "hi", cas_caps[2]["top"])):
        cas = pad(*centre(unit[end]))
        stack(top, cas, "m1", "tm1")
        metal(top, "tm1", (cas[0], min(cas[1], plate[3] - 0.5), cas[2], max(cas[3], plate[1] + 0.5)))
    stack(top, rcas1["hi"], "m1", "m3")
    stack(top, rcas2["lo"], "m1", "m2")
    y_vcas = (rcas1["hi"][3] + rcas2["lo"][1]) / 2
    (xa, ya), (xb, yb) = centre(rcas1["hi"]), centre(rcas2["lo"])
    wire(top, "m2", [(xa, ya), (xa, y_vcas), (xb, y_vcas), (xb, yb)])

    # SUPPLY DECOUPLING
    rvcc_y = max(y_column, cas_caps[2]["bottom"][3]) + 1.0
    rvcc = kit.place(top, "rvcc", 0.0, rvcc_y)
    cvcc = kit.place(top, "cvcc", 0.0, rvcc["hi"][3] + PAD / 2 + GAP)
    damp = pad(rvcc["hi"][2] - PAD / 2 - 0.5, centre(rvcc["hi"])[1])
    stack(top, damp, "m1", "m5")
    metal(top, "m5", (damp[0], damp[1], damp[2], cvcc["bottom"][1] + 0.5))
    stack(top, pad(0.0, centre(rvcc["lo"])[1]), "m1", "m4")

    cvcc_top = cvcc["bottom"][3]
    bus = (x_vcc - 2.0, cvcc_top + 0.2, -(x_vcc - 2.0), cvcc_top + 2.2)
    metal(top, "tm1", bus)
    metal(top, "tm1", (cvcc["top"][0], cvcc["top"][3] - 1.0, cvcc["top"][2], bus[1] + 0.1))
    port("vcc", LAYER["tm1"], (-2.0, bus[1], 2.0, bus[3]))
    for side in (1, -1):
        rail = (x_vcc - 2.0, y_vcc_rail - PAD / 2, x_vcc, bus[3])
        metal(top, "tm1", rail if side == 1 else mirror(rail))

    # CASCODE DIVIDER
    count = UNITS["divider_top"] + UNITS["divider_bottom"]
    lo_y = bus[3] + 0.7
    units, first, last = row(kit, top, "rbase", count, -count * PITCH_SMALL / 2,
                             lo_y - bar_offset("rbase", "lo"), PITCH_SMALL, first_free="lo")
    supply = pad(*centre(first))
    stack(top, supply, "m1", "tm1")
    tap = units[UNITS["divider_top"] - 1]["hi" if UNITS["divider_top"] % 2 else "lo"]
    stack(top, tap, "m1", "m3")
    tap_x, tap_y = centre(tap)
    above = units[0]["hi"][3] + 1.0
    wire(top, "m3", [(tap_x, tap_y), (tap_x, above), (xa, above), (xa, ya)])
    stack(top, last, "m1", "m4")
    wire(top, "m4", [centre(last), (centre(last)[0], lo_y), (0.0, lo_y)], width=BUS)
    y_spine_top = lo_y

    # BOTTOM: STAGE-2 TAIL ARRAY
    y_tail2 = y_bias - TRACK
    hi_y = y_tail2 - TRACK
    slots = UNITS["rt2"] + 2
    x0 = -slots * PITCH_LARGE / 2
    xs_tail2, xs_ground2 = [], []
    for slot in range(slots):
        unit = kit.place(top, "rtail", x0 + (slot + 0.5) * PITCH_LARGE, hi_y - bar_offset("rtail", "hi"))
        ground_y = centre(unit["lo"])[1] - TRACK
        if slot in (0, slots - 1):
            metal(top, "m1", (unit["lo"][0], unit["lo"][1], unit["lo"][0] + 0.6, unit["hi"][3]))
        else:
            xs_tail2.append(stub(top, unit["hi"], y_tail2))
        xs_ground2.append(stub(top, unit["lo"], ground_y))
    track(top, xs_tail2, y_tail2)
    track(top, xs_ground2, ground_y)
    port("tail2", LAYER["m3"], (-1.0, y_tail2 - 0.4, 1.0, y_tail2 + 0.4))
    vias(top, "m3", (-PAD / 2, ground_y - 0.4, PAD / 2, ground_y + 0.4))

    # BOTTOM: STAGE-1 TAIL AND REPLICA ARRAY
    # One row: the tail units spread among the replica units, a dummy at each end.
    # Nodes of the series string alternate between the tracks above and below.
    tail_count, series, shunts = UNITS["rt1"], UNITS["replica_series"], UNITS["replica_shunt"]
    total = tail_count + series + shunts
    tails = [1 + index for index in spread(tail_count, total)]
    rest = [slot for slot in range(1, total + 1) if slot not in tails]
    strings = [rest[index] for index in spread(series, len(rest))]
    role = {slot: ("shunt", "gnd") for slot in rest}
    role.update({slot: ("tail1", "gnd") for slot in tails})
    role.update({0: ("gnd", "gnd"), total + 1: ("gnd", "gnd")})
    nodes = ["rep"] + [f"rr{k:02d}" for k in range(1, series)] + ["shunt"]
    for k, slot in enumerate(strings, start=1):
        ends = {("hi" if (series - j) % 2 == 0 else "lo"): nodes[j] for j in (k - 1, k)}
        role[slot] = (ends["hi"], ends["lo"])

    hi_y = ground_y - 4 * TRACK
    level = {("hi", "tail1"): hi_y + 3 * TRACK, ("hi", "shunt"): hi_y + 2 * TRACK}
    x0 = -(total + 2) * PITCH_LARGE / 2
    taps = {}
    for slot in range(total + 2):
        unit = kit.place(top, "rtail", x0 + (slot + 0.5) * PITCH_LARGE, hi_y - bar_offset("rtail", "hi"))
        lo_y = centre(unit["lo"])[1]
        level[("lo", "gnd")] = lo_y - 2 * TRACK
        if slot in (0, total + 1):
            metal(top, "m1", (unit["lo"][0], unit["lo"][1], unit["lo"][0] + 0.6, unit["hi"][3]))
            taps.setdefault(("lo", "gnd"), []).append(stub(top, unit["lo"], level[("lo", "gnd")]))
            continue
        for end, net in zip(("hi", "lo"), role[slot]):
            chain = hi_y + TRACK if end == "hi" else lo_y - TRACK
            y_level = level.get((end, net), chain)
            taps.setdefault((end, net), []).append(stub(top, unit[end], y_level))
    for (end, net), xs in taps.items():
        chain = hi_y + TRACK if end == "hi" else lo_y - TRACK
        y_level = level.get((end, net), chain)
        track(top, xs, y_level, extend=2.0 if net == "rep" else 0.0)
        if net in ("tail1", "rep"):
            x = min(xs) - (2.0 if net == "rep" else 0.0)
            port(net, LAYER["m3"], (x - 0.4, y_level - 0.4, x + 0.6, y_level + 0.4))
    y_ground = level[("lo", "gnd")]
    for x in (0.0, x_rail, -x_rail):
        vias(top, "m3", (x - PAD / 2, y_ground - 0.4, x + PAD / 2, y_ground + 0.4))

    # bottom substrate tie under the ground track
    tie_y = y_ground - TRACK
    array_x = -x0 - 0.5
    ptap(top, -array_x, tie_y - 0.25, array_x, tie_y + 0.25)
    for slot in range(0, total + 3, 4):
        x = x0 + slot * PITCH_LARGE
        if abs(x) < array_x:
            stack(top, (x - 0.5, tie_y - 0.13, x + 0.5, y_ground + 0.4), "m1", "m3")

    # BIAS BUS, GROUND SPINE AND MIDDLE TIE
    metal(top, "m3", (x_bias - 0.4, y_bias - 0.4, -x_bias + 0.4, y_bias + 0.4))
    port("bias", LAYER["m3"], (-1.0, y_bias - 0.4, 1.0, y_bias + 0.4))
    metal(top, "m4", (-PAD / 2, y_ground - 0.4, PAD / 2, y_spine_top + BUS / 2))
    port("gnd", LAYER["m4"], (-PAD / 2, y_ground + 2.0, PAD / 2, y_ground + 4.0))
    for side in (1, -1):
        rail = (x_rail - PAD / 2, y_ground - 0.4, x_rail + PAD / 2, y_column)
        metal(top, "m4", rail if side == 1 else mirror(rail))
    ptap(top, -0.25, 0.5, 0.25, rvcc["lo"][1] - 1.5)
    for y_end in (0.5 + PAD / 2, rvcc["lo"][1] - 1.5 - PAD / 2):
        stack(top, pad(0.0, y_end), "m1", "m4")

    # BOTH HALVES AND PORTS
    top.add(gdstk.Reference(half))
    top.add(gdstk.Reference(half, rotation=math.pi, x_reflection=True))
    for name, layer, box in labels:
        rect(top, layer, *box, datatype=PIN)
        top.add(gdstk.Label(name, centre(box), layer=layer, texttype=PIN))

    library.write_gds(str(BUILD / "lna_core.gds"))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"lna_core: {x1 - x0:.1f} um by {y1 - y0:.1f} um, written to {BUILD / 'lna_core.gds'}")


if __name__ == "__main__":
    main()
