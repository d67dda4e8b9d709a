import json
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

import wiring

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
    "rtap": ("rppd", {"w": "2u", "l": "1u"}),      # stage-1 sense tap
    "rp1": ("rppd", {"w": "8u", "l": "7.45u"}),
    "rp2": ("rppd", {"w": "8u", "l": "4.67u"}),
    "rvcc": ("rsil", {"w": "10u", "l": "3u"}),
    "mdiv": ("nmosHV", {"w": "20u", "l": "0.5u", "ng": "2"}),  # divider switch, sg13_hv_nmos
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
ACTIV, PSD, CONT, POLY, THICK_OXIDE = (1, 0), (14, 0), (6, 0), (5, 0), (44, 0)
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
TRACK = 1.2         # substrate tie below the ground track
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
    centres = []
    for i in range(counts[0]):
        for j in range(counts[1]):
            x = starts[0] + i * (size + space)
            y = starts[1] + j * (size + space)
            rect(cell, layer, x, y, x + size, y + size)
            centres.append((x + size / 2, y + size / 2))
    return centres


def stack(cell, box, lower, upper):
    names = METALS[METALS.index(lower):METALS.index(upper) + 1]
    for name in names:
        metal(cell, name, box)
    return {name: vias(cell, name, box) for name in names[:-1]}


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
        elif device == "nmosHV":
            pins["source"], pins["drain"], pins["source2"] = sorted(boxes(8, 0), key=lambda box: box[0])
            pins["gates"] = sorted(boxes(5, 0), key=lambda box: box[0])
            pins["activ"] = max(boxes(1, 0), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
            pins["oxide"] = boxes(44, 0)[0]
        elif device == "cmim":
            pins["bottom"] = boxes(67, 0)[0]
            pins["top"] = boxes(126, 0)[0]
        else:
            pins["lo"], pins["hi"] = boxes(8, PIN)
        return pins

    def place(self, cell, key, x, y, flip=False):
        """Place a device with its outline centred on x and its bottom edge at y, upside down if flip."""
        bbox = self.pins[key]["bbox"]
        dx = grid(x - (bbox[0] + bbox[2]) / 2)
        if not flip:
            dy = grid(y - bbox[1])
            cell.add(gdstk.Reference(self.cells[key], (dx, dy)))
            return {name: (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)
                    for name, b in self.pins[key].items()}
        dy = grid(y + bbox[3])
        cell.add(gdstk.Reference(self.cells[key], (dx, dy), x_reflection=True))
        return {name: (b[0] + dx, dy - b[3], b[2] + dx, dy - b[1])
                for name, b in self.pins[key].items()}

    def place_turned(self, cell, key, x, y):
        """Place a device turned a quarter clockwise, its Activ's left end at x and centred on y."""
        activ = self.pins[key]["activ"]
        dx = grid(x - activ[1])
        dy = grid(y + (activ[0] + activ[2]) / 2)
        cell.add(gdstk.Reference(self.cells[key], (dx, dy), rotation=-math.pi / 2))

        def turn(box):
            return (box[1] + dx, dy - box[2], box[3] + dx, dy - box[0])

        return {name: [turn(box) for box in boxes] if name == "gates" else turn(boxes)
                for name, boxes in self.pins[key].items()}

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


def divider_switch(kit, cell, x, y):
    """The divider's switch turned along a row, drain on the middle strip at y.

    Returns the drain box, the ground pad and the gate's Metal1 pad.
    """
    device = kit.place_turned(cell, "mdiv", x, y)
    activ, gates = device["activ"], device["gates"]

    # one gate contact bar across both fingers' left ends, under thick oxide too
    bar = (activ[0] - 0.78, min(box[1] for box in gates), gates[0][0], max(box[3] for box in gates))
    rect(cell, POLY, *bar)
    oxide = device["oxide"]
    rect(cell, THICK_OXIDE, bar[0] - 0.12, oxide[1], oxide[0], oxide[3])
    count = math.floor((height(bar) - 0.14 + 0.18) / 0.34)
    start = bar[1] + (height(bar) - count * 0.16 - (count - 1) * 0.18) / 2
    for k in range(count):
        rect(cell, CONT, bar[0] + 0.22, start + k * 0.34, bar[0] + 0.38, start + k * 0.34 + 0.16)
    gate = (bar[0] + 0.08, bar[1], activ[0] - 0.26, bar[3])
    metal(cell, "m1", gate)

    # drain strip widened for a row of Via1
    drain = (device["drain"][0], y - 0.16, device["drain"][2], y + 0.16)
    metal(cell, "m1", drain)
    metal(cell, "m2", (drain[0], y - WIRE / 2, drain[2], y + WIRE / 2))
    vias(cell, "m1", drain)

    # both sources to one pad beyond the right end
    sources = (device["source"], device["source2"])
    low, high = min(box[1] for box in sources), max(box[3] for box in sources)
    ground = (activ[2] + 0.25, low, activ[2] + 0.25 + PAD, high)
    for box in sources:
        metal(cell, "m1", (box[2] - 0.1, box[1], ground[0], box[3]))
    return drain, ground, gate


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


# TAIL AND REPLICA ARRAYS
HEAD_PAD = 4.5      # force pads and the joins below a row, beyond the head
PLATE = 4.5         # ground plates and the joins above a row, beyond the head
SLIT = 3.0          # between the two ground plates, where the star sits
STAR = 8.0          # width of the star pad
RETURN = 1.8        # replica returns on Metal2, in the slit
CROSSING = 3.0      # replica string across the stage-1 tail, Metal3
FEED = 2.5          # rr10 to the left shunts, Metal3
FINGER = 0.3        # sense finger on Metal1
SPACE = 0.6         # between pieces of different nets
TAIL_CURRENT = {1: 5e-3, 2: 6e-3}
IREF = 100e-6


def microns(text):
    return float(text.rstrip("u"))


def device_ohms(key):
    params = DEVICES[key][1]
    return wiring.rppd_ohms(microns(params["w"]), microns(params["l"]))


def beyond(unit, end, by):
    """A head grown away from its bar."""
    head, other = unit[end], unit["lo" if end == "hi" else "hi"]
    if head[1] > other[1]:
        return (head[0], head[1], head[2], head[3] + by)
    return (head[0], head[1] - by, head[2], head[3])


def height(box):
    return box[3] - box[1]


def span(first, last):
    return (min(first[0], last[0]), min(first[1], last[1]), max(first[2], last[2]), max(first[3], last[3]))


def force_plate(cell, network, name, units, nodes):
    """A Metal1 pad beyond each unit's hi head, Metal2 and Metal3 over all of them; returns the port node and box."""
    xs = [grid(centre(unit["hi"])[0]) for unit in units]
    positions = sorted(set(xs) | {0.0})
    pads = [beyond(unit, "hi", HEAD_PAD) for unit in units]
    plate = span(pads[0], pads[-1])
    for k, (unit, box) in enumerate(zip(units, pads)):
        metal(cell, "m1", box)
        count = len(vias(cell, "m1", box))
        network.vias(wiring.node(name, "m2", positions.index(xs[k])), f"{name}:pad{k}", "m1", count,
                     f"{name} pad {k}, Via1")
        network.metal(f"{name}:pad{k}", nodes[k], "m1", height(box) / 2, box[2] - box[0], f"{name} pad {k}")
    metal(cell, "m2", plate)
    metal(cell, "m3", plate)
    joints = wiring.share(vias(cell, "m2", plate), positions, PITCH_LARGE / 2)
    wiring.ladder(network, name, ["m2", "m3"], positions, height(plate), [joints], f"{name} plate")
    return wiring.node(name, "m3", positions.index(0.0)), plate


def ground_plate(cell, network, name, units, nodes, box, upper):
    """Stacked metals from Metal1 up over the units' lo heads, joined to the star at x = 0."""
    xs = [grid(centre(unit["lo"])[0]) for unit in units]
    positions = sorted(set(xs) | {0.0})
    arrays = stack(cell, box, "m1", upper)
    layers = METALS[:METALS.index(upper) + 1]
    joints = [wiring.share(arrays[layer], positions, PITCH_LARGE / 2) for layer in layers[:-1]]
    wiring.ladder(network, name, layers, positions, height(box), joints, f"{name} plate")
    for k, unit in enumerate(units):
        network.metal(nodes[k], wiring.node(name, "m1", positions.index(xs[k])), "m1", height(box) / 2,
                      unit["lo"][2] - unit["lo"][0], f"{name} head {k}")
    middle = positions.index(0.0)
    for layer in layers:
        network.metal(wiring.node(name, layer, middle), "star", layer, height(box) / 2 + SLIT / 2, STAR,
                      f"{name} neck, {layer}")


def join(cell, network, name, first, second, end, by, first_node, second_node):
    """Two heads of a series string on one Metal1 and Metal2 plate."""
    plate = span(beyond(first, end, by), beyond(second, end, by))
    positions = [grid(centre(first[end])[0]), grid(centre(second[end])[0])]
    joints = wiring.share(stack(cell, plate, "m1", "m2")["m1"], positions, PITCH_LARGE / 2)
    wiring.ladder(network, name, ["m1", "m2"], positions, height(plate), [joints], name)
    width = first[end][2] - first[end][0]
    network.metal(first_node, wiring.node(name, "m1", 0), "m1", height(plate) / 2, width, f"{name} head")
    network.metal(wiring.node(name, "m1", 1), second_node, "m1", height(plate) / 2, width, f"{name} head")


def riser(cell, network, name, box, bottom, upper, what):
    """Via stack from a Metal1 node up a box; returns the node at its top."""
    arrays = stack(cell, box, "m1", upper)
    below = bottom
    for lower, centres in arrays.items():
        above = f"{name}:{METALS[METALS.index(lower) + 1]}"
        network.vias(below, above, lower, len(centres), f"{what}, via above {lower}")
        below = above
    return below


def shunt_plate(cell, network, name, units, nodes, end, by, extra=()):
    """Metal1 plate over one end of a group of parallel units; returns its ladder nodes by x."""
    xs = [grid(centre(unit[end])[0]) for unit in units]
    boxes = [beyond(unit, end, by) for unit in list(units) + list(extra)]
    plate = (min(b[0] for b in boxes), boxes[0][1], max(b[2] for b in boxes), boxes[0][3])
    metal(cell, "m1", plate)
    positions = sorted(xs)
    wiring.ladder(network, name, ["m1"], positions, height(plate), [], f"{name} plate")
    for k, unit in enumerate(units):
        network.metal(nodes[k], wiring.node(name, "m1", positions.index(xs[k])), "m1", height(plate) / 2,
                      unit[end][2] - unit[end][0], f"{name} head {k}")
    return {x: wiring.node(name, "m1", i) for i, x in enumerate(positions)}, plate


def tails(kit, cell, y_top, port):
    """Draw the stage-1 and stage-2 tails and the replica below y_top, and their wiring as a network.

    Returns the network, the nodes that the figures read, the star pad and the lowest y drawn.
    """
    network = wiring.Network()
    pitch = PITCH_LARGE
    unit_ohms = device_ohms("rtail")
    bbox = kit.pins["rtail"]["bbox"]
    width = kit.pins["rtail"]["hi"][2] - kit.pins["rtail"]["hi"][0]

    def dummy(unit, outer):
        x = unit["lo"][0] if outer < 0 else unit["lo"][2] - 0.6
        metal(cell, "m1", (x, min(unit["lo"][1], unit["hi"][1]), x + 0.6, max(unit["lo"][3], unit["hi"][3])))

    # STAGE-2 TAIL
    # Forced through a pad and a Via1 array beyond each unit's hi head, and returned
    # on a plate of its own below. No via array carries the whole tail current.
    count = UNITS["rt2"]
    xs = [pitch * (k - (count - 1) / 2) for k in range(count)]
    y_unit = y_top - HEAD_PAD - (kit.pins["rtail"]["hi"][3] - bbox[1])
    stage2 = [kit.place(cell, "rtail", x, y_unit) for x in xs]
    ends2 = [kit.place(cell, "rtail", x, y_unit) for x in (xs[0] - pitch, xs[-1] + pitch)]
    for unit, outer in zip(ends2, (-1, 1)):
        dummy(unit, outer)
    for k in range(count):
        network.device(f"t2_{k}:hi", f"t2_{k}:lo", unit_ohms, f"stage-2 unit {k}")
    tail2, plate = force_plate(cell, network, "force2", stage2, [f"t2_{k}:hi" for k in range(count)])
    label = (-1.0, centre(plate)[1] - 0.4, 1.0, centre(plate)[1] + 0.4)
    port("tail2", LAYER["m3"], label)
    ground2 = beyond(ends2[0], "lo", PLATE)[:2] + beyond(ends2[1], "lo", PLATE)[2:]
    ground_plate(cell, network, "ground2", stage2, [f"t2_{k}:lo" for k in range(count)], ground2, "m3")

    # STAR
    star = (-STAR / 2, ground2[1] - SLIT, STAR / 2, ground2[1])
    stack(cell, star, "m1", "m4")

    # ROW OF STAGE-1 TAIL AND REPLICA, UPSIDE DOWN
    # The stage-1 units sit together in the middle, half the series string of the
    # replica on either side and its shunts beyond, so that the tail and the replica
    # share a centroid. Their lo heads face the star.
    tail_count, series, shunts = UNITS["rt1"], UNITS["replica_series"], UNITS["replica_shunt"]
    left_shunts, right_shunts = shunts // 2, shunts - shunts // 2
    roles = (["dummy"] * (1 + right_shunts - left_shunts) + ["shunt"] * left_shunts
             + ["series"] * (series // 2) + ["tail"] * tail_count + ["series"] * (series - series // 2)
             + ["shunt"] * right_shunts + ["dummy"])
    middle = roles.index("tail") + tail_count // 2
    lo_top = star[1] - PLATE
    y_row = lo_top - (bbox[3] - kit.pins["rtail"]["lo"][1])
    units = [kit.place(cell, "rtail", pitch * (slot - middle), y_row, flip=True) for slot in range(len(roles))]
    slots = {role: [slot for slot, name in enumerate(roles) if name == role] for role in set(roles)}
    for slot in slots["dummy"]:
        dummy(units[slot], -1 if slot < middle else 1)
    for slot in slots["tail"] + slots["series"] + slots["shunt"]:
        network.device(f"u{slot}:hi", f"u{slot}:lo", unit_ohms, f"{roles[slot]} unit in slot {slot}")

    # stage-1 ground, force and sense
    stage1 = [units[slot] for slot in slots["tail"]]
    ground1 = span(beyond(stage1[0], "lo", PLATE), beyond(stage1[-1], "lo", PLATE))
    ground_plate(cell, network, "ground1", stage1, [f"u{slot}:lo" for slot in slots["tail"]], ground1, "m2")
    tail1, plate = force_plate(cell, network, "force1", stage1, [f"u{slot}:hi" for slot in slots["tail"]])
    label = (-1.0, centre(plate)[1] - 0.4, 1.0, centre(plate)[1] + 0.4)
    port("tail1", LAYER["m3"], label)

    # Each unit's hi head is sensed from its corner on a Metal1 finger that runs down the
    # gap between the force pads, so that no force current flows in the sense path.
    tap_ohms = device_ohms("rtap")
    tap_top = plate[1] - SPACE
    tap_y = tap_top - (kit.pins["rtap"]["hi"][3] - kit.pins["rtap"]["bbox"][1])
    taps = []
    for k, (slot, unit) in enumerate(zip(slots["tail"], stage1)):
        head = unit["hi"]
        x = centre(head)[0] + pitch / 2
        tap = kit.place(cell, "rtap", x, tap_y)
        metal(cell, "m1", (head[2], head[1], x + FINGER / 2, head[3]))
        metal(cell, "m1", (x - FINGER / 2, tap["hi"][1], x + FINGER / 2, head[3]))
        network.metal(f"u{slot}:hi", f"tap{k}:hi", "m1", head[3] - tap["hi"][1] + x - head[2], FINGER,
                      f"sense finger {k}")
        network.device(f"tap{k}:hi", f"tap{k}:lo", tap_ohms, f"sense tap {k}")
        taps.append(tap)
    strip = (taps[0]["lo"][0], taps[0]["lo"][1] - 1.0, taps[-1]["lo"][2], taps[0]["lo"][3])
    nodes, _ = shunt_plate(cell, network, "sense", taps, [f"tap{k}:lo" for k in range(len(taps))], "lo", 1.0)
    sense_pad = (strip[0], strip[1], strip[0] + 2.0, strip[3])
    metal(cell, "m2", sense_pad)
    network.vias(nodes[min(nodes)], "sense1", "m1", len(vias(cell, "m1", sense_pad)), "sense port, Via1")
    port("sense1", LAYER["m2"], sense_pad)

    # replica string: odd units enter at their hi head, even units at their lo head
    chain = slots["series"]
    names = ["rep"] + [f"rr{k:02d}" for k in range(1, series + 1)]
    for k, slot in enumerate(chain):
        enter, leave = ("hi", "lo") if k % 2 == 0 else ("lo", "hi")
        if k == 0:
            box = beyond(units[slot], enter, HEAD_PAD)
            metal(cell, "m1", box)
            metal(cell, "m2", box)
            network.vias("rep", "rep:m1", "m1", len(vias(cell, "m1", box)), "replica port, Via1")
            network.metal("rep:m1", f"u{slot}:{enter}", "m1", height(box) / 2, width, "replica port pad")
            port("rep", LAYER["m2"], box)
        if k == len(chain) - 1:
            break
        following = chain[k + 1]
        if following == slot + 1:
            by = PLATE if leave == "lo" else HEAD_PAD
            join(cell, network, names[k + 1], units[slot], units[following], leave, by,
                 f"u{slot}:{leave}", f"u{following}:{leave}")
            continue

        # across the stage-1 tail on Metal3, above its ground plate
        ends = []
        for end_slot in (slot, following):
            box = beyond(units[end_slot], leave, PLATE)
            top_node = riser(cell, network, f"{names[k + 1]}:{end_slot}", box, f"{names[k + 1]}:{end_slot}:m1",
                             "m3", f"{names[k + 1]} riser")
            network.metal(f"u{end_slot}:{leave}", f"{names[k + 1]}:{end_slot}:m1", "m1", height(box) / 2,
                          width, f"{names[k + 1]} head")
            ends.append((centre(box), top_node))
        ((xa, y), node_a), ((xb, _), node_b) = ends
        metal(cell, "m3", (xa, y - CROSSING / 2, xb, y + CROSSING / 2))
        network.metal(node_a, node_b, "m3", xb - xa, CROSSING, f"{names[k + 1]} crossing")

    # shunts: hi heads on rr10 below the row, lo heads on the replica's own ground above it
    last = chain[-1]
    groups = {"left": [slot for slot in slots["shunt"] if slot < middle],
              "right": [slot for slot in slots["shunt"] if slot > middle]}
    feeds, bottoms = {}, [strip[1], beyond(units[chain[0]], "hi", HEAD_PAD)[1]]
    for side, group in groups.items():
        inner = max(group) if side == "left" else min(group)
        members = [units[slot] for slot in group]
        extra = [units[last]] if side == "right" else []
        plate_nodes, plate = shunt_plate(cell, network, f"rr10{side}", members, [f"u{slot}:hi" for slot in group],
                                         "hi", HEAD_PAD, extra)
        bottoms.append(plate[1])
        if extra:
            x_last = centre(units[last]["hi"])[0]
            network.metal(f"u{last}:hi", "rr10:last", "m1", height(plate) / 2, width, "rr10 head")
            network.metal("rr10:last", plate_nodes[min(plate_nodes)], "m1", abs(min(plate_nodes) - x_last),
                          height(plate), "rr10 plate")
        box = beyond(units[inner], "hi", HEAD_PAD)
        feeds[side] = (centre(box), riser(cell, network, f"feed{side}", box, plate_nodes[grid(centre(box)[0])], "m3",
                                          f"rr10 {side} riser"))

        dead = [units[slot] for slot in slots["dummy"] if (slot < middle) == (side == "left")]
        ground_nodes, ground = shunt_plate(cell, network, f"return{side}", members,
                                           [f"u{slot}:lo" for slot in group], "lo", PLATE, dead)
        strap_y = (ground[3] + SLIT / 2 - RETURN / 2, ground[3] + SLIT / 2 + RETURN / 2)
        head = units[inner]["lo"]
        tab = (head[0], ground[1], head[2], strap_y[1])
        metal(cell, "m2", tab)
        count = len(vias(cell, "m1", (head[0], ground[1], head[2], ground[3])))
        x_inner = grid(centre(head)[0])
        network.vias(ground_nodes[x_inner], f"return{side}:tab", "m1", count, f"replica return {side}, Via1")
        network.metal(f"return{side}:tab", f"return{side}:strap", "m2", sum(strap_y) / 2 - centre(ground)[1],
                      head[2] - head[0], f"replica return {side}, tab")
        edge = -STAR / 2 if side == "left" else STAR / 2
        metal(cell, "m2", (min(head[0], edge), strap_y[0], max(head[2], edge), strap_y[1]))
        network.metal(f"return{side}:strap", "star", "m2", abs(x_inner - edge), RETURN,
                      f"replica return {side}, strap")

    # rr10 to the left shunts, under everything else
    y_feed = min(bottoms) - SPACE - FEED / 2
    for side, ((x, y), node_name) in feeds.items():
        metal(cell, "m3", (x - FEED / 2, y_feed - FEED / 2, x + FEED / 2, y))
        network.metal(node_name, f"feed:{side}", "m3", y - y_feed, FEED, f"rr10 feed {side}, leg")
    (x_left, _), _ = feeds["left"]
    (x_right, _), _ = feeds["right"]
    metal(cell, "m3", (x_left - FEED / 2, y_feed - FEED / 2, x_right + FEED / 2, y_feed + FEED / 2))
    network.metal("feed:left", "feed:right", "m3", x_right - x_left, FEED, "rr10 feed")

    row_half = max(abs(pitch * (slot - middle)) for slot in range(len(roles))) + pitch / 2
    return dict(network=network, tail1=tail1, tail2=tail2, sense="sense1", rep="rep", star=star,
                bottom=y_feed - FEED / 2, row_half=row_half)


def wiring_errors(network, nodes):
    """Wiring error of each tail and of the replica, in percent of its target.

    Each is 100 (V - I R) / (I R), where V is the voltage that a node shows against the
    star with every tail current and iref flowing, and I R the same current through the
    nominal units alone (the network with every wire shorted):
    - tail1_sense_pct: stage-1 tail as the comparator sees it at sense1,
    - tail1_port_pct: stage-1 tail at its force port, where stage 2 takes its bias from,
    - tail2_port_pct: stage-2 tail at its port,
    - replica_port_pct: replica at rep, where the comparator and the bias block see it.
    """
    currents = {nodes["tail1"]: TAIL_CURRENT[1], nodes["tail2"]: TAIL_CURRENT[2], nodes["rep"]: IREF}
    volts = network.solve(currents, "star")
    ideal = network.solve_ideal(currents, "star")

    # the units alone must come out as the schematic's arrangement
    unit = device_ohms("rtail")
    expected = {nodes["sense"]: TAIL_CURRENT[1] * unit / UNITS["rt1"],
                nodes["tail1"]: TAIL_CURRENT[1] * unit / UNITS["rt1"],
                nodes["tail2"]: TAIL_CURRENT[2] * unit / UNITS["rt2"],
                nodes["rep"]: IREF * unit * (UNITS["replica_series"] + 1 / UNITS["replica_shunt"])}
    for name, value in expected.items():
        if not math.isclose(ideal[name], value, rel_tol=1e-9):
            raise ValueError(f"the drawn units give {ideal[name]} V at {name}, the schematic {value} V")

    return {"tail1_sense_pct": wiring.error_pct(volts[nodes["sense"]], ideal[nodes["sense"]]),
            "tail1_port_pct": wiring.error_pct(volts[nodes["tail1"]], ideal[nodes["tail1"]]),
            "tail2_port_pct": wiring.error_pct(volts[nodes["tail2"]], ideal[nodes["tail2"]]),
            "replica_port_pct": wiring.error_pct(volts[nodes["rep"]], ideal[nodes["rep"]])}


def extracted_units(path):
    """rppd devices of the extracted lna_core, as {(net, net, w, l): count}, shorted dummies left out."""
    text = Path(path).read_text()
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "lna_core"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside:
            lines.append(line)
    if not inside:
        raise ValueError(f"{path} holds no subcircuit lna_core")
    found = {}
    for line in lines:
        words = line.split()
        if len(words) < 5 or words[4] != "rppd" or words[1] == words[2]:
            continue
        params = dict(word.split("=", 1) for word in words[5:] if "=" in word)
        if not {"w", "l"} <= set(params):
            raise ValueError(f"{path}: rppd without its size: {line}")
        key = (*sorted(words[1:3]), params["w"], params["l"])
        found[key] = found.get(key, 0) + int(params.get("m", "1"))
    return found


def check_extracted(path):
    """The extracted core must hold the units and taps that the network is built from."""
    found = extracted_units(path)
    tail = tuple(DEVICES["rtail"][1][key] for key in ("w", "l"))
    tap = tuple(DEVICES["rtap"][1][key] for key in ("w", "l"))
    expected = {("gnd", "tail1", *tail): UNITS["rt1"], ("sense1", "tail1", *tap): UNITS["rt1"],
                ("gnd", "tail2", *tail): UNITS["rt2"]}
    for key, count in expected.items():
        if found.get(key) != count:
            raise ValueError(f"the extracted core has {found.get(key, 0)} rppd {key[2]} by {key[3]} "
                             f"between {key[0]} and {key[1]}, the drawing {count}")

    # replica: a string of single units from rep down to the node that the shunts hang from
    units = {key: count for key, count in found.items() if key[2:] == tail}
    node, steps, used = "rep", 0, set()
    while True:
        shunts = units.get(tuple(sorted((node, "gnd"))) + tail, 0)
        if shunts:
            break
        onward = [key for key in units if node in key[:2] and key not in used]
        if len(onward) != 1 or units[onward[0]] != 1:
            raise ValueError(f"the extracted replica branches or ends at {node}")
        used.add(onward[0])
        node = [net for net in onward[0][:2] if net != node][0]
        steps += 1
    if (steps, shunts) != (UNITS["replica_series"], UNITS["replica_shunt"]):
        raise ValueError(f"the extracted replica has {steps} units in series and {shunts} shunts")


def main(write=True):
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

    # switch at the ground end, beyond the row and far from the RF column
    x_switch = units[-1]["bbox"][2] + 1.8
    drain, ground, gate = divider_switch(kit, top, x_switch, lo_y)
    stack(top, last, "m1", "m2")
    metal(top, "m2", (centre(last)[0], lo_y - WIRE / 2, drain[0], lo_y + WIRE / 2))
    stack(top, ground, "m1", "m4")
    wire(top, "m4", [(centre(ground)[0], lo_y), (0.0, lo_y)], width=BUS)
    y_spine_top = lo_y
    tie_x = ground[2] + 0.6
    ptap(top, tie_x, ground[1] - 0.4, tie_x + 0.5, ground[3] + 0.4)
    metal(top, "m1", (ground[2], lo_y - 0.3, tie_x + 0.4, lo_y + 0.3))

    # enh up to the top edge
    enh = (gate[0], above - 0.5, gate[0] + 0.8, above + 0.3)
    metal(top, "m1", (gate[0], gate[1], gate[2], enh[3]))
    stack(top, enh, "m1", "m3")
    port("enh", LAYER["m3"], enh)

    # BOTTOM: TAILS, REPLICA AND STAR
    arrays = tails(kit, top, y_bias - 1.0, port)
    y_ground = arrays["bottom"] - SPACE - 0.4
    metal(top, "m3", (-arrays["row_half"], y_ground - 0.4, arrays["row_half"], y_ground + 0.4))
    for x in (0.0, x_rail, -x_rail):
        vias(top, "m3", (x - PAD / 2, y_ground - 0.4, x + PAD / 2, y_ground + 0.4))

    # bottom substrate tie under the ground track
    tie_y = y_ground - TRACK
    array_x = arrays["row_half"] - 0.5
    ptap(top, -array_x, tie_y - 0.25, array_x, tie_y + 0.25)
    for k in range(-int(array_x // (4 * PITCH_LARGE)), int(array_x // (4 * PITCH_LARGE)) + 1):
        x = 4 * PITCH_LARGE * k + PITCH_LARGE / 2
        if abs(x) < array_x:
            stack(top, (x - 0.5, tie_y - 0.13, x + 0.5, y_ground + 0.4), "m1", "m3")

    # BIAS BUS, GROUND SPINE AND MIDDLE TIE
    metal(top, "m3", (x_bias - 0.4, y_bias - 0.4, -x_bias + 0.4, y_bias + 0.4))
    port("bias", LAYER["m3"], (-1.0, y_bias - 0.4, 1.0, y_bias + 0.4))
    metal(top, "m4", (-PAD / 2, y_ground - 0.4, PAD / 2, y_spine_top + BUS / 2))
    star = arrays["star"]
    port("gnd", LAYER["m4"], (-PAD / 2, star[1], PAD / 2, star[3]))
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

    for name, value in wiring_errors(arrays["network"], arrays).items():
        print(f"{name} = {value:.4f}")
    if write:
        library.write_gds(str(BUILD / "lna_core.gds"))
        (x0, y0), (x1, y1) = top.bounding_box()
        print(f"lna_core: {x1 - x0:.1f} um by {y1 - y0:.1f} um, written to {BUILD / 'lna_core.gds'}")


if __name__ == "__main__":
    # --wiring NETLIST checks the tails and the replica of the extracted core against the
    # drawing, prints their wiring errors and writes no GDS
    if sys.argv[1:2] == ["--wiring"]:
        if len(sys.argv) != 3:
            sys.exit("usage: lna_core.py --wiring EXTRACTED_NETLIST")
        check_extracted(sys.argv[2])
        main(write=False)
    else:
        main()
