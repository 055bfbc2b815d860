# Phase detector layout from the SG13_dev PCells: klayout -zz -r layout/draw.py -rd out=build/gds
import os
import re

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = globals().get("out", "build/gds")
PLOT = globals().get("plot", "doc/plots/layout_pd.png")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
}

# placement, gate core in columns
# Each LO line drives the gates of one column pair, so its wire is the same shape on all four.
NMOS_ROW = ["Mgn1", "Mgn2", "Mgn3", "Mgn4", "Mgn5", "Mgn6", "Mgn7", "Mgn8",
            "Mnx1", "Mnx2", "Mnx3", "Mnx4", "Mnx5", "Mnx6", "Mnx7", "Mnx8",
            "Mnn1", "Mnn2", "Mnn3", "Mnn4", "Mnn5", "Mnn6", "Mnn7", "Mnn8"]
PMOS_ROW = ["Mgp2", "Mgp1", "Mgp4", "Mgp3", "Mgp6", "Mgp5", "Mgp8", "Mgp7",
            "Mpx1", "Mpx2", "Mpx3", "Mpx4", "Mpx5", "Mpx6", "Mpx7", "Mpx8",
            "Mpn1", "Mpn2", "Mpn3", "Mpn4", "Mpn5", "Mpn6", "Mpn7", "Mpn8"]
RESISTORS = ["Rx1", "Rn1", "Rx2", "Rn2"]
CAPACITORS = ["Cx1", "Cn1", "Cx2", "Cn2"]

# channel tracks from the NMOS side up, nets on one track never overlap
# The local LO lines and the two gate outputs are kept apart by grounded shield tracks.
# Side by side, li coupled into lq but not into lqb, and that alone gave the XOR and XNOR
# about 13 mV of offset at tt.
SHIELD = []
TRACKS = [["vss"],
          ["gi", "gib", "gq", "gqb", "nx1", "nx3", "nx5", "nx7", "nn1", "nn3", "nn5", "nn7"],
          SHIELD, ["li"], SHIELD, ["lq"], SHIELD, ["yx"], SHIELD, ["yn"], SHIELD, ["lqb"], SHIELD, ["lib"], SHIELD,
          ["loib", "loi", "loqb", "loq", "px1", "px3", "px5", "px7", "pn1", "pn3", "pn5", "pn7"],
          ["en"], ["vdd"], ["mx"], ["mn"], ["vx"], ["vxn"]]
MATCHED = [["li", "lib", "lq", "lqb"], ["yx", "yn"]]
PORTS = ["loi", "loib", "loq", "loqb", "en", "vx", "vxn", "vdd", "vss"]
LO_PORTS = ["loi", "loib", "loq", "loqb"]

PITCH = 3.0         # column pitch, room for a shield riser between columns
TRACK = 0.8         # channel track pitch
PAD = 0.39          # via landing pads on Metal1 to Metal3
JOG = 0.55          # source and drain pins sit this far outside the device
LO_LEAD = 3.0       # LO port to its first gate
SHIELD_W = 0.24     # riser shields between columns

# Trim stubs: each matched net's track runs on between its shields by this much past the common
# end. 1 fF between the I and Q local lines moved the offset by about 0.25 degrees; the track
# order left them up to 1.2 fF apart. Set from the extracted netlist (li and lib end 0.3 fF below
# lq and lqb, which centres the five corners); set them again after any change to the routing.
TRIM = {"li": 4.0, "lib": 2.85, "lq": 0.0, "lqb": 2.95, "yx": 0.0, "yn": 4.8}
TRIM_ROOM = 12.0    # room for the stubs between the rows and the ladder


def read_schematic():
    text = open(os.path.join(ROOT, "spice", "pd.spice")).read().replace("\n+", " ")
    devices = {}
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line.upper().startswith("X"):
            continue
        words = line.split()
        params = dict(word.split("=") for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        devices[words[0][1:]] = {"model": nodes[-1], "nets": nodes[:-1], "params": params}
    return devices


def micron(value):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    match = re.fullmatch(r"([0-9.]+)([unm]?)", value)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("pd")
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.pins = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, params, x, y, rotation=0):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        trans = pya.DCplxTrans(1.0, rotation, False, x, y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell, trans

    def shapes_of(self, cell, trans, layer):
        boxes = []
        for item in cell.begin_shapes_rec(self.layers[layer]):
            box = item.shape().dbox.transformed(pya.DCplxTrans(item.dtrans()))
            boxes.append(box.transformed(trans))
        return boxes

    def pin(self, net, x, y, riser="Metal2"):
        self.pins.setdefault(net, []).append((x, y, riser))

    def via_stack(self, x, y, low, high):
        stack = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]
        for layer in stack[stack.index(low):stack.index(high) + 1]:
            self.square(layer, x, y, 0.19 if layer.startswith("Via") else PAD)


def draw_mos(drawing, device, x, edge, gate_up):
    params = device["params"]
    width = micron(params["w"])
    kind = "nmos" if "nmos" in device["model"] else "pmos"
    y = edge - width if gate_up else edge
    cell, trans = drawing.pcell(kind, {"w": params["w"], "l": params["l"], "ng": int(params.get("ng", 1))}, x, y)
    drain, gate, source, _ = device["nets"]
    stripes = sorted(drawing.shapes_of(cell, trans, "Metal1"), key=lambda box: box.left)
    poly = drawing.shapes_of(cell, trans, "GatPoly")[0]
    side = 1 if gate_up else -1
    riser = "Metal2" if gate_up else "Metal4"
    channel_edge = poly.top if gate_up else poly.bottom

    # gate contact toward the channel
    gate_x = poly.center().x
    gate_y = edge + side * 0.55
    drawing.box("GatPoly", poly.left, channel_edge - side * 0.01, poly.right, gate_y)
    drawing.square("GatPoly", gate_x, gate_y, 0.36)
    drawing.square("Cont", gate_x, gate_y, 0.16)
    drawing.via_stack(gate_x, gate_y, "Metal1", riser)
    drawing.pin(gate, gate_x, gate_y, riser)

    # source and drain jogs on Metal1, outward
    jog_y = edge - side * 0.15
    for stripe, net, direction in ((stripes[0], drain, -1), (stripes[-1], source, 1)):
        pin_x = stripe.center().x + direction * JOG
        drawing.box("Metal1", stripe.center().x, jog_y - 0.1, pin_x, jog_y + 0.1)
        drawing.via_stack(pin_x, jog_y, "Metal1", riser)
        drawing.pin(net, pin_x, jog_y, riser)
    return y, y + width


def draw_taps(drawing, kind, net, x1, x2, y, rail_x, riser):
    count = int((x2 - x1) / (2 * PITCH)) + 1
    for index in range(count):
        drawing.pcell(kind, {"w": "1u", "l": "1u"}, x1 + index * 2 * PITCH, y)
    drawing.box("Metal1", x1, y + 0.3, x1 + (count - 1) * 2 * PITCH + 1.0, y + 0.7)

    # one riser from the rail into the channel
    drawing.box("Metal1", rail_x, y + 0.3, x1, y + 0.7)
    drawing.via_stack(rail_x, y + 0.5, "Metal1", riser)
    drawing.pin(net, rail_x, y + 0.5, riser)


def draw_resistor(drawing, device, x, y):
    params = device["params"]
    cell, trans = drawing.pcell("rppd", {"w": params["w"], "l": params["l"], "b": int(params.get("b", 0))},
                                x, y, rotation=-90)
    ends = sorted(drawing.shapes_of(cell, trans, "Metal1"), key=lambda box: box.left)
    for end, net in zip((ends[0], ends[-1]), device["nets"][:2]):
        center = end.center()
        drawing.via_stack(center.x, center.y, "Metal1", "Metal4")
        drawing.pin(net, center.x, center.y, "Metal4")


def draw_capacitor(drawing, device, x, y):
    params = device["params"]
    side = micron(params["l"])
    drawing.pcell("cmim", {"w": params["w"], "l": params["l"]}, x, y)
    top, bottom = device["nets"][:2]
    tab_y = y + side + 1.6

    # top plate: TopMetal1 tab to a Metal5 island outside the plate
    tab_x = x + side / 2
    drawing.box("TopMetal1", tab_x - 0.82, y + side - 0.5, tab_x + 0.82, tab_y + 0.82)
    drawing.square("TopVia1", tab_x, tab_y, 0.42)
    drawing.square("Metal5", tab_x, tab_y, 0.8)
    drawing.via_stack(tab_x, tab_y, "Metal2", "Metal5")
    drawing.pin(top, tab_x, tab_y)

    # bottom plate: Metal5 tab on the left edge
    drawing.box("Metal5", x - 0.6, y + side, x + 0.2, tab_y + 0.4)
    drawing.via_stack(x - 0.2, tab_y, "Metal2", "Metal5")
    drawing.pin(bottom, x - 0.2, tab_y)
    return x + side + 0.6


def draw_riser_shields(drawing, xs, nmos_edge, pmos_edge, tracks):
    # Grounded risers between columns, Metal2 from the NMOS row and Metal4 from the PMOS row,
    # across the local-line tracks. Without them the gate risers of neighbouring columns faced
    # each other over lengths set by the track order, which coupled the XOR partners (li, lq and
    # lib, lqb) more than the XNOR partners and gave most of the offset at the slow corners.
    local = [tracks[net] for net in MATCHED[0]]
    for x in xs:
        drawing.box("Metal2", x - SHIELD_W / 2, nmos_edge + 0.3, x + SHIELD_W / 2, max(local) + PAD / 2)
        drawing.via_stack(x, tracks["vss"], "Metal2", "Metal3")
        drawing.box("Metal4", x - SHIELD_W / 2, min(local) - PAD / 2, x + SHIELD_W / 2, pmos_edge - 0.3)
        drawing.via_stack(x, tracks["vdd"], "Metal3", "Metal4")


def route_channel(drawing, channel_bottom, shield_x, reach=()):
    # Metal3 tracks, risers on Metal2 from below and on Metal4 from above
    # Rows on both sides share pin columns, so the two sides must never rise on the same layer.
    tracks = {}
    spans = {}
    for index, row in enumerate(TRACKS):
        for net in row:
            tracks[net] = channel_bottom + (index + 0.5) * TRACK
            xs = [x for x, _, _ in drawing.pins[net]]
            spans[net] = [min(xs) - (LO_LEAD if net in LO_PORTS else 0.0), max(xs)]
    for net in ("vss", "vdd"):
        spans[net] = [min([spans[net][0]] + list(reach)), max([spans[net][1]] + list(reach))]

    # matched nets run side by side over the same length
    # the shields run on past the common end to cover the trim stubs
    shield_right = max(spans[net][1] for group in MATCHED for net in group) + TRIM_ROOM - 1.0
    for group in MATCHED:
        common = [min(spans[net][0] for net in group), max(spans[net][1] for net in group)]
        for net in group:
            spans[net] = [common[0], common[1] + TRIM[net]]

    # shields, tied to vss at the left end
    shields = [channel_bottom + (index + 0.5) * TRACK for index, row in enumerate(TRACKS) if row is SHIELD]
    for track_y in shields:
        drawing.box("Metal3", shield_x - PAD / 2, track_y - PAD / 2, shield_right + PAD / 2, track_y + PAD / 2)
        drawing.via_stack(shield_x, track_y, "Metal2", "Metal3")
    drawing.box("Metal2", shield_x - 0.15, tracks["vss"], shield_x + 0.15, max(shields))

    for net, (left, right) in spans.items():
        track_y = tracks[net]
        drawing.box("Metal3", left - PAD / 2, track_y - PAD / 2, right + PAD / 2, track_y + PAD / 2)
        for x, y, riser in drawing.pins[net]:
            drawing.box(riser, x - 0.15, y, x + 0.15, track_y)
            drawing.via_stack(x, track_y, *sorted(("Metal3", riser)))
        if net in PORTS:
            label_x = left if net in LO_PORTS + ["vdd", "vss"] else right
            drawing.square("Metal3.pin", label_x, track_y, PAD)
            drawing.top.shapes(drawing.layers["Metal3.text"]).insert(pya.DText(net, label_x, track_y))
    return tracks


def wire_length(drawing, tracks, net):
    xs = [x for x, _, _ in drawing.pins[net]]
    risers = sum(abs(y - tracks[net]) for _, y, _ in drawing.pins[net])
    return max(xs) - min(xs) + LO_LEAD + risers


def save_plot(path):
    view = pya.LayoutView()
    view.load_layout(os.path.join(ROOT, OUT, "pd.gds"), True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(path, 900, 400)


def main():
    devices = read_schematic()
    drawing = Drawing()

    # rows either side of the channel
    nmos_edge = 8.0
    left = 2.0
    channel_bottom = nmos_edge + 1.2
    channel_top = channel_bottom + (len(TRACKS) + 0.5) * TRACK
    pmos_edge = channel_top + 0.8
    for column, name in enumerate(NMOS_ROW):
        draw_mos(drawing, devices[name], left + column * PITCH, nmos_edge, True)
    pmos_top = pmos_edge
    for column, name in enumerate(PMOS_ROW):
        pmos_top = max(pmos_top, draw_mos(drawing, devices[name], left + column * PITCH, pmos_edge, False)[1])
    row_right = left + len(NMOS_ROW) * PITCH

    # bulk ties
    draw_taps(drawing, "ptap1", "vss", left, row_right - PITCH, nmos_edge - 6.0 - 2.0, left - 1.2, "Metal2")
    draw_taps(drawing, "ntap1", "vdd", left, row_right - PITCH, pmos_top + 1.0, left - 1.2, "Metal4")
    drawing.box("NWell", left - 1.0, pmos_edge - 1.0, row_right, pmos_top + 2.5)

    # RC ladder right of the rows, resistors above the channel and capacitors below
    x = row_right + 2.0 + TRIM_ROOM
    for index, name in enumerate(RESISTORS):
        draw_resistor(drawing, devices[name], x + 1.5 * index, channel_top + 2.0 + 2.5 * index)
    for name in CAPACITORS:
        side = micron(devices[name]["params"]["l"])
        x = draw_capacitor(drawing, devices[name], x, channel_bottom - 4.2 - side) + 1.5

    # shield risers midway between the source pin of one column and the drain pin of the next
    shield_xs = [left + column * PITCH + 0.44 + PITCH / 2 for column in range(len(NMOS_ROW) - 1)]
    tracks = route_channel(drawing, channel_bottom, left - 1.2, shield_xs)
    draw_riser_shields(drawing, shield_xs, nmos_edge, pmos_edge, tracks)
    os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
    drawing.layout.write(os.path.join(ROOT, OUT, "pd.gds"))
    for net in LO_PORTS:
        print(f"{net} wire {wire_length(drawing, tracks, net):.2f} um")
    save_plot(os.path.join(ROOT, PLOT))


main()
