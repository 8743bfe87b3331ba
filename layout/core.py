import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
}
PINS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# nm on the 5 nm grid
CONTACT = 290
STEP = 330
BREAK = 270  # difftap.3 between two diffusion islands
ENDCAP = 130
STRIP = 130  # half width of a met1 strip, which holds a via
BUS = 160  # half height of a met2 bus
BUS_PITCH = 460
ZONE = 400  # diffusion edge to the outer edge of its nearest bus
ZONE_MIN = 780  # two facing rows keep their poly, npc and li this far apart
RISER = 170  # half width of a met3 riser
METALS = ["met1", "met2", "met3", "met4"]
VIAS = {"met1": ("via", 150), "met2": ("via2", 200), "met3": ("via3", 200)}
PADS = {"met2": 370, "met3": 500, "met4": 500}  # a lone met3 or met4 pad needs 0.24 um2

# capacitor array
# A 1.8 um gap lets C2's plate reach 0.45 um out for its via2 and still stay 1.34 um from every C1 (capm.11).
GAP = 1800
MARGIN = 1000
PLATE = 450
# Magic does not see capm shield met4 from the bottom plate and counts that overlap as wiring,
# so the top-plate pads cover only 3 x 3 via3.
PAD_INSET = 1400
CUT_INSET = 300
STRAP = 400

layout = db.Layout()
layout.dbu = 0.001


def layer(name):
    return layout.layer(*LAYERS[name])


def rect(cell, name, *edges):
    """A db.Box or its four edges, in any order."""
    cell.shapes(layer(name)).insert(db.Box(*edges))


def label(cell, name, text, x, y):
    cell.shapes(layout.layer(*PINS[name])).insert(db.Text(text, db.Trans(db.Point(x, y))))


def fit(low, high, size, space):
    """Cut positions centred in low..high, on the 5 nm grid."""
    pitch = size + space
    count = max(1, (high - low + space) // pitch)
    start = low + ((high - low) - (count * pitch - space)) // 2 // 5 * 5
    return [start + k * pitch for k in range(count)]


def cuts(cell, name, box, size, space):
    for x in fit(box.left, box.right, size, space):
        for y in fit(box.bottom, box.top, size, space):
            rect(cell, name, x, y, x + size, y + size)


def stack(cell, x, y, low, high):
    """Vias up from a wire on metal low, with a pad on each metal above it."""
    metals = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in metals[1:]:
        pad = PADS[metal] // 2
        rect(cell, metal, x - pad, y - pad, x + pad, y + pad)
    for metal in metals[:-1]:
        cut, size = VIAS[metal]
        rect(cell, cut, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def half(value):
    return value // 10 * 5


class Frame:
    """Local x to the right; local y away from the rail side, downward in the cell when flipped."""

    def __init__(self, cell, x, y, flip=False):
        self.cell, self.x, self.y, self.flip = cell, x, y, flip

    def at(self, local):
        return self.y - local if self.flip else self.y + local

    def local(self, y):
        return self.y - y if self.flip else y - self.y

    def rect(self, name, x1, y1, x2, y2):
        rect(self.cell, name, self.x + x1, self.at(y1), self.x + x2, self.at(y2))


def region_widths(finger_w, diffusions=()):
    """290 for each region, but 330 between fingers of two widths: poly.7 wants 250 of the wider
    finger's diffusion past its gate, and poly.4 keeps the narrower finger's poly 75 from the step.
    A region split between two islands holds a contact region on each side of the break."""
    count = len(finger_w)
    split = [isinstance(net, tuple) for net in diffusions] or [False] * (count + 1)
    return [2 * CONTACT + BREAK if split[j] else STEP if 0 < j < count and finger_w[j - 1] != finger_w[j]
            else CONTACT for j in range(count + 1)]


def row_length(l, finger_w, diffusions=()):
    return len(finger_w) * l + sum(region_widths(finger_w, diffusions))


def footprint(draw):
    """Draws into a cell of its own, copies that into cell and adds the exact box to the ports."""

    def drawn(cell, *args):
        part = layout.create_cell(f"{draw.__name__}_part")
        ports = draw(part, *args)
        box = part.bbox()
        cell.copy_shapes(part)
        layout.delete_cell(part.cell_index())
        return ports | {"box": (box.left, box.bottom, box.right, box.top)}

    return drawn


def mosfet_row(cell, x, y, kind, w, l, gates, diffusions, reach=None, lines=None, flip=False, tap=None,
               contacts=None, pads=None, exits=None, targets=None):
    """One diffusion strip, a poly finger per gate net and a contact region per diffusion net.

    A diffusion given as a pair of nets breaks the strip there into two islands, the first net
    ending the island on the left and the second starting the one on the right.

    w: one width, or one per finger. reach: {net: y of its met2 bus}, reached by met1 strips with a via.
    lines: {net: y} where met1 strips end with no via, to meet a facing row's. tap: the rail net of a tap
    strip on the rail side. contacts: region widths. pads: {finger: local x of its gate contact}.
    exits: {region: local x of its met1 strip}. targets: {gate net: x}, its group contacted only at the
    finger nearest x. A gate group that neither reaches nor lines is tied in li to a region of its net.
    """
    reach, lines, pads, exits, targets = reach or {}, lines or {}, pads or {}, exits or {}, targets or {}
    frame = Frame(cell, x, y, flip)
    count = len(gates)
    assert len(diffusions) == count + 1
    finger_w = list(w) if isinstance(w, (list, tuple)) else [w] * count
    top = max(finger_w)
    widths = contacts or region_widths(finger_w, diffusions)
    steps = [j for j in range(1, count) if finger_w[j - 1] != finger_w[j]]
    left = [0]
    for width in widths[:-1]:
        left.append(left[-1] + width + l)
    gate_left = [left[i] + widths[i] for i in range(count)]
    middle = [left[j] + widths[j] // 2 for j in range(count + 1)]
    edge = [0] + [left[j] + (250 if finger_w[j - 1] > finger_w[j] else widths[j] - 250) if j in steps else middle[j]
                  for j in range(1, count)]
    edge = [(left[j] + CONTACT, left[j] + widths[j] - CONTACT) if isinstance(diffusions[j], tuple) else (at, at)
            for j, at in enumerate(edge)]
    length = left[-1] + widths[-1]
    implant, tap_implant = ("nsdm", "psdm") if kind == "nfet" else ("psdm", "nsdm")
    strips = {}

    def strip(net, at, bottom):
        if net in reach:
            bus = frame.local(reach[net])
            frame.rect("met1", at - STRIP, bottom, at + STRIP, bus + BUS)
            frame.rect("via", at - 75, bus - 75, at + 75, bus + 75)
        else:
            frame.rect("met1", at - STRIP, bottom, at + STRIP, frame.local(lines[net]))
        strips.setdefault(net, []).append(x + at)

    for i in range(count):
        frame.rect("diff", edge[i][1] if i else 0, 0, edge[i + 1][0] if i < count - 1 else length, finger_w[i])
    frame.rect(implant, -125, -125, length + 125, top + 125)

    def side(j, right):
        """Centre and net of region j next to finger j (right) or finger j - 1."""
        if isinstance(diffusions[j], tuple):
            return (left[j] + widths[j] - CONTACT // 2 if right else left[j] + CONTACT // 2), diffusions[j][right]
        return middle[j], diffusions[j]

    columns = [(j, right) for j, net in enumerate(diffusions)
               for right in ((0, 1) if isinstance(net, tuple) else (None,))]
    for j, right in columns:
        centre, net = side(j, right)
        neighbours = (j - 1, j) if right is None else (j - 1 + right,)
        height = min(finger_w[i] for i in neighbours if 0 <= i < count)
        rows = fit(40, height - 40, 170, 170)
        low, high = rows[0], rows[-1] + 170
        li_low, li_high = low - 80, high + 80
        li_low = min(li_low, li_high - 340)  # li.6 area
        for row in rows:
            frame.rect("licon", centre - 85, row, centre + 85, row + 170)
        if net in reach or net in lines:
            frame.rect("li1", centre - 85, li_low, centre + 85, li_high)
            at = exits.get(j, centre)
            frame.rect("li1", min(at, centre) - 85, li_low, max(at, centre) + 85, li_high)
            mcons = fit(low, high, 170, 190)
            for row in mcons:
                frame.rect("mcon", at - 85, row, at + 85, row + 170)
            strip(net, at, mcons[0] - 60)
        else:
            assert net == tap, f"region {j} ({net}) has no way out"
            frame.rect("li1", centre - 85, -250, centre + 85, li_high)

    for i in range(count):
        frame.rect("poly", gate_left[i], -ENDCAP, gate_left[i] + l, top + ENDCAP)
    groups, start = [], 0
    for i in range(1, count + 1):
        if i == count or gates[i] != gates[start]:
            groups.append((start, i - 1, gates[start]))
            start = i
    places = []
    for first, last, net in groups:
        if last > first:
            frame.rect("poly", gate_left[first], top + ENDCAP, gate_left[last] + l, top + 540)
        fingers = range(first, last + 1)
        if net in targets:
            fingers = [min(fingers, key=lambda i: abs(x + gate_left[i] + l // 2 - targets[net]))]
        for i in fingers:
            at = pads.get(i, gate_left[i] + l // 2)
            places.append(at)
            frame.rect("poly", gate_left[i], top + ENDCAP, gate_left[i] + l, top + 540)
            frame.rect("poly", min(at - 135, gate_left[i]), top + 210, max(at + 135, gate_left[i] + l), top + 540)
            frame.rect("licon", at - 85, top + 290, at + 85, top + 460)
            frame.rect("li1", at - 85, top + 210, at + 85, top + 540)
            if net in reach or net in lines:
                frame.rect("mcon", at - 85, top + 290, at + 85, top + 460)
                strip(net, at, top + 230)
            else:
                # dummy: the gate joins the outer region of its own net in li
                options = [side(j, j == i)[0] for j in (i, i + 1) if side(j, j == i)[1] == net]
                assert options, f"gate {i} ({net}) has no way out"
                centre = options[0] if i == 0 else options[-1]
                frame.rect("li1", centre - 85, top - 100, centre + 85, top + 540)
                frame.rect("li1", min(at, centre) - 85, top + 210, max(at, centre) + 85, top + 540)
    frame.rect("npc", min(places) - 185, top + 190, max(places) + 185, top + 560)

    rail = None
    if tap:
        frame.rect("tap", 0, -560, length, -270)
        frame.rect(tap_implant, -125, -685, length + 125, -125)
        low_y, high_y = sorted((frame.at(-500), frame.at(-330)))
        cuts(cell, "licon", db.Box(x + 120, low_y, x + length - 120, high_y), 170, 170)
        frame.rect("li1", 0, -580, length, -250)
        cuts(cell, "mcon", db.Box(x + 120, low_y, x + length - 120, high_y), 170, 190)
        frame.rect("met1", 0, -560, length, -270)
        rail = frame.at(-415)
    return {"length": length, "strips": strips, "rail": rail}


def zone(start, nets):
    """Bus centres upward from start, the outer edge of the first bus, and the zone's far edge."""
    buses = {net: start + BUS + k * BUS_PITCH for k, net in enumerate(nets)}
    return buses, start + max(ZONE_MIN, len(nets) * BUS_PITCH - 140)


def bus(cell, y, xs):
    rect(cell, "met2", min(xs) - 200, y - BUS, max(xs) + 200, y + BUS)


def extend(cell, port, x):
    """A port's met2 bus on to x."""
    _, at, y = port
    bus(cell, y, [at, x])


def riser(cell, x, ys, edge=None):
    """met3 between via2 landings, or on to an edge of the core for a port."""
    low, high = min(ys) - 185, max(ys) + 185
    if edge is not None:
        low, high = min(low, edge), max(high, edge)
    rect(cell, "met3", x - RISER, low, x + RISER, high)
    for y in ys:
        rect(cell, "via2", x - 100, y - 100, x + 100, y + 100)


def rail_to(cell, y, x1, x2):
    rect(cell, "met1", x1, y - 145, x2, y + 145)


def mirror_row(rail, outer, inner):
    """Two devices (drain, gate, size) of two fingers each on one rail, dummy A B B A dummy:
    gates, diffusions, widths. B's fingers share a drain; each A finger has its own, on an island
    with the dummy beside it."""
    (outer_drain, outer_gate, outer_size), (inner_drain, inner_gate, inner_size) = outer, inner
    assert outer_size["fingers"] == inner_size["fingers"] == 2, "the row interleaves two fingers of each device"
    outer_w, inner_w = outer_size["w"] // 2, inner_size["w"] // 2
    gates = [rail, outer_gate, inner_gate, inner_gate, outer_gate, rail]
    diffusions = [rail, rail, (outer_drain, rail), inner_drain, (rail, outer_drain), rail, rail]
    return gates, diffusions, [outer_w, outer_w, inner_w, inner_w, outer_w, outer_w]


def unit_row(rail, drain, gate, units):
    """units in parallel between drain and rail; with an odd count the far dummy sits on the drain."""
    inner = [rail if k % 2 == 0 else drain for k in range(units + 1)]
    return [rail] + [gate] * units + [inner[-1]], [rail] + inner + [inner[-1]]


def pair_row(first, second, fingers):
    """Half of the common-centroid quad: fingers // 2 of each device, ABBA..., sharing the tail."""
    letters = [(first, second)[(k + 1) // 2 % 2] for k in range(fingers)]
    diffusions = [letters[0][0]]
    for k in range(1, fingers):
        diffusions.append(letters[k][0] if letters[k] == letters[k - 1] else "tail")
    return [gate for _, gate in letters], diffusions + [letters[-1][0]]


@footprint
def draw_ota(cell, x, y, sizes):
    """Symmetrical OTA of cells/ota.spice with its lower-left corner at x, y."""
    pair, tail = sizes["input"], sizes["tail"]
    load, source, sink_diode, sink = (sizes[key] for key in ("load", "source", "sink_diode", "sink"))
    assert load["l"] == source["l"] and sink_diode["l"] == sink["l"], "a row has one length"
    assert pair["fingers"] % 2 == 0, "the quad takes half of each input device's fingers in each row"
    pair_w, pair_l = pair["w"] // pair["fingers"], pair["l"]
    tail_gates, tail_diffusions = unit_row("vss", "tail", "nbias", tail["units"])
    mirror_gates, mirror_diffusions, mirror_w = mirror_row("vss", ("cross", "cross", sink_diode),
                                                           ("out", "cross", sink))
    right_gates, right_diffusions, right_w = mirror_row("vdd", ("cross", "right", source), ("right", "right", load))
    left_gates, left_diffusions, left_w = mirror_row("vdd", ("left", "left", load), ("out", "left", source))
    first_gates, first_diffusions = pair_row(("left", "inp"), ("right", "inn"), pair["fingers"])
    second_gates, second_diffusions = pair_row(("right", "inn"), ("left", "inp"), pair["fingers"])
    mirror_top, load_top_w = max(mirror_w), max(left_w)

    lengths = {
        "tail": row_length(tail["l"], [tail["w"]] * len(tail_gates)),
        "mirror": row_length(sink["l"], mirror_w, mirror_diffusions),
        "load": max(row_length(load["l"], left_w, left_diffusions), row_length(load["l"], right_w, right_diffusions)),
        "pair": row_length(pair_l, [pair_w] * len(first_gates)),
    }
    widest = max(lengths.values())
    centre = x + 300 + half(widest)
    start = {name: centre - half(length) for name, length in lengths.items()}
    shift = 500  # the second pair row sits 1 um right of the first so that their strips never meet

    tail_y = y + 700
    tail_buses, tail_top = zone(tail_y + tail["w"] + ZONE, ["tail", "nbias"])
    first_y = tail_top + 400
    pair_buses, pair_top = zone(first_y + pair_w + ZONE, ["inp", "inn", "tail", "left", "right"])
    second_y = pair_top + ZONE + pair_w
    mirror_y = second_y + 850
    mirror_buses, mirror_far = zone(mirror_y + mirror_top + ZONE, ["cross", "out"])
    right_y = mirror_far + 760
    # the lower load row's nets come first, so no strip of one row crosses the other's
    load_buses, load_far = zone(right_y + load_top_w + ZONE, ["cross", "right", "left", "out"])
    left_y = load_far + ZONE + load_top_w
    top = left_y + 740

    offset = half(lengths["pair"]) + shift + 900
    riser_x = {"left": centre - offset, "right": centre + offset, "cross": centre - offset - 800,
               "out": centre + offset + 800}
    rows = {
        "tail": mosfet_row(cell, start["tail"], tail_y, "nfet", tail["w"], tail["l"], tail_gates, tail_diffusions,
                           reach=tail_buses, tap="vss", targets={"nbias": x}),
        "first": mosfet_row(cell, start["pair"] - shift, first_y, "nfet", pair_w, pair_l, first_gates,
                            first_diffusions, reach=pair_buses),
        "second": mosfet_row(cell, start["pair"] + shift, second_y, "nfet", pair_w, pair_l, second_gates,
                             second_diffusions, reach=pair_buses, flip=True),
        "mirror": mosfet_row(cell, start["mirror"], mirror_y, "nfet", mirror_w, sink["l"], mirror_gates,
                             mirror_diffusions, reach=mirror_buses, tap="vss", targets={"cross": riser_x["cross"]}),
        "right": mosfet_row(cell, start["load"], right_y, "pfet", right_w, load["l"], right_gates, right_diffusions,
                            reach={net: load_buses[net] for net in ("cross", "right")}, tap="vdd",
                            targets={"right": riser_x["right"]}),
        "left": mosfet_row(cell, start["load"], left_y, "pfet", left_w, load["l"], left_gates, left_diffusions,
                           reach={net: load_buses[net] for net in ("left", "out")}, flip=True, tap="vdd",
                           targets={"left": riser_x["left"]}),
    }
    risers = {
        "tail": (rows["first"]["strips"]["tail"][0], [tail_buses["tail"], pair_buses["tail"]]),
        "left": (riser_x["left"], [pair_buses["left"], load_buses["left"]]),
        "right": (riser_x["right"], [pair_buses["right"], load_buses["right"]]),
        "cross": (riser_x["cross"], [mirror_buses["cross"], load_buses["cross"]]),
        "out": (riser_x["out"], [mirror_buses["out"], load_buses["out"]]),
    }
    rect(cell, "nwell", start["load"] - 180, right_y - 740, start["load"] + lengths["load"] + 180, top)

    for at, ys in risers.values():
        riser(cell, at, ys)

    vertical = max(start[name] + lengths[name] for name in ("tail", "mirror", "load")) + 300
    right_edge = vertical + 900
    wanted = {}
    for name in ("tail", "first", "second", "mirror", "right", "left"):
        for net, xs in rows[name]["strips"].items():
            wanted.setdefault(net, {}).setdefault(name, []).extend(xs)

    def xs_for(net, names):
        found = [at for name in names for at in wanted[net].get(name, [])]
        if net in risers:
            found.append(risers[net][0])
        return found

    bus(cell, tail_buses["tail"], xs_for("tail", ["tail"]))
    bus(cell, tail_buses["nbias"], xs_for("nbias", ["tail"]) + [x + 200])
    inputs = centre - offset - 1200
    for net in ("inp", "inn"):
        bus(cell, pair_buses[net], xs_for(net, ["first", "second"]) + [inputs + 200])
    for net in ("tail", "left", "right"):
        bus(cell, pair_buses[net], xs_for(net, ["first", "second"]))
    for net in ("cross", "out"):
        bus(cell, mirror_buses[net], xs_for(net, ["mirror"]))
    for net in ("cross", "right", "left"):
        bus(cell, load_buses[net], xs_for(net, ["right", "left"]))
    bus(cell, load_buses["out"], xs_for("out", ["left"]) + [right_edge - 200])

    for name in ("tail", "mirror", "right", "left"):
        rail_to(cell, rows[name]["rail"], start[name if name in lengths else "load"], vertical + 400)
    rect(cell, "met1", vertical, rows["tail"]["rail"] - 145, vertical + 400, rows["mirror"]["rail"] + 145)
    rect(cell, "met1", vertical, rows["right"]["rail"] - 145, vertical + 400, rows["left"]["rail"] + 145)

    return {
        "inp": ("met2", inputs + 100, pair_buses["inp"]),
        "inn": ("met2", inputs + 100, pair_buses["inn"]),
        "nbias": ("met2", x + 100, tail_buses["nbias"]),
        "out": ("met2", right_edge - 100, load_buses["out"]),
        "vss": ("met1", vertical + 200, rows["mirror"]["rail"]),
        "vdd": ("met1", vertical + 200, rows["right"]["rail"]),
        "rails": {name: rows[name]["rail"] for name in ("tail", "mirror", "right", "left")},
    }


def draw_inverter(cell, x, y, sizes):
    """Inverter with its input on a met2 bus at the left; y is the centre of its vss rail."""
    nfet, pfet = sizes["inverter_nfet"], sizes["inverter_pfet"]
    nfet_y = y + 415
    buses, far = zone(nfet_y + nfet["w"] + ZONE, ["stage"])
    pfet_y = far + ZONE + pfet["w"]
    middle = half(nfet_y + nfet["w"] + ZONE + far)
    lower = mosfet_row(cell, x, nfet_y, "nfet", nfet["w"], nfet["l"], ["stage"], ["vss", "out"], reach=buses,
                       lines={"out": far}, tap="vss", pads={0: CONTACT // 2})
    upper = mosfet_row(cell, x, pfet_y, "pfet", pfet["w"], pfet["l"], ["stage"], ["vdd", "out"],
                       lines={"stage": buses["stage"], "out": nfet_y + nfet["w"] + ZONE}, flip=True, tap="vdd",
                       pads={0: CONTACT // 2})
    rect(cell, "nwell", x - 180, pfet_y - pfet["w"] - 180, x + upper["length"] + 180, pfet_y + 740)
    return {
        "stage": ("met2", x, buses["stage"]),
        "out": ("met1", lower["strips"]["out"][0], middle),
        "vss": ("met1", x, lower["rail"]),
        "vdd": ("met1", x, upper["rail"]),
    }


@footprint
def draw_comparator(cell, x, y, sizes):
    """One OTA and its output inverter, as cells/comparator.spice."""
    ota = draw_ota(cell, x, y, sizes)
    ota_right = ota["box"][2]
    _, middle, ground = ota["vss"]
    vertical = middle - 200
    inverter_x = ota_right + 600
    inverter = draw_inverter(cell, inverter_x, ground, sizes)
    _, _, stage_y = inverter["stage"]
    _, _, out_y = ota["out"]
    riser(cell, ota_right - 300, [out_y, stage_y])
    bus(cell, stage_y, [ota_right - 300, inverter_x + CONTACT // 2])
    rail_to(cell, ground, vertical, inverter_x + 100)
    _, _, supply = inverter["vdd"]
    rail_to(cell, supply, vertical, inverter_x + 100)
    _, _, ota_supply = ota["vdd"]
    rect(cell, "met1", vertical, min(supply, ota_supply) - 145, vertical + 400, max(supply, ota_supply) + 145)
    return {key: ota[key] for key in ("inp", "inn", "nbias", "vdd", "vss", "rails")} | {"out": inverter["out"]}


@footprint
def draw_reset_switch(cell, x, y, sizes):
    """XMresetn and XMresetp of cells/core.spice; y is the centre of the nfet's vss rail.

    The va regions are drawn as wide as the schematic's ad over w, since the extraction reads them.
    """
    nfet, pfet = sizes["nfet"], sizes["pfet"]
    nfet_y = y + 415
    facing = nfet_y + nfet["w"] + ZONE
    buses, far = zone(facing, ["rst", "rst_b"])
    pfet_y = far + ZONE + pfet["w"]
    nfet_gate = nfet["va"] + half(nfet["l"])
    pfet_gate = pfet["va"] + half(pfet["l"])
    # Both gate contacts share one x. va and vdiff leave on met1 a strip and a space to either side.
    pfet_x = x + nfet_gate - pfet_gate
    va_at, vdiff_at = nfet_gate - 2 * STRIP - 140, nfet_gate + 2 * STRIP + 140
    lower = mosfet_row(cell, x, nfet_y, "nfet", nfet["w"], nfet["l"], ["rst"], ["va", "vdiff"],
                       reach={"rst": buses["rst"]}, lines={"va": far, "vdiff": far}, tap="vss",
                       contacts=[nfet["va"], nfet["vdiff"]], exits={0: va_at, 1: vdiff_at})
    upper = mosfet_row(cell, pfet_x, pfet_y, "pfet", pfet["w"], pfet["l"], ["rst_b"], ["va", "vdiff"],
                       reach={"rst_b": buses["rst_b"]}, lines={"va": facing, "vdiff": facing}, flip=True, tap="vdd",
                       contacts=[pfet["va"], pfet["vdiff"]], exits={0: x + va_at - pfet_x, 1: x + vdiff_at - pfet_x})
    right = x + vdiff_at + 900
    bus(cell, buses["rst"], lower["strips"]["rst"] + [right - 200])
    bus(cell, buses["rst_b"], upper["strips"]["rst_b"] + [right - 200])
    rect(cell, "nwell", pfet_x - 180, pfet_y - pfet["w"] - 180, pfet_x + upper["length"] + 180, pfet_y + 740)
    middle = half(facing + far)
    return {
        "va": ("met1", lower["strips"]["va"][0], middle),
        "vdiff": ("met1", lower["strips"]["vdiff"][0], middle),
        "rst": ("met2", right - 100, buses["rst"]),
        "rst_b": ("met2", right - 100, buses["rst_b"]),
        "vss": ("met1", x + 100, lower["rail"]),
        "vdd": ("met1", pfet_x + 100, upper["rail"]),
    }


def draw_capacitor_array(cell, x, y, sizes, straps):
    """Units at one pitch, the outer ring dummies with both plates on vss; y is the bottom of the vss margin."""
    unit, units, c2_place = sizes["unit"], sizes["units"], sizes["c2"]
    pitch = unit + GAP
    size = 2 * MARGIN + units * unit + (units - 1) * GAP
    last = units - 1

    def place(column, row):
        left, bottom = x + MARGIN + column * pitch, y + MARGIN + row * pitch
        return db.Box(left, bottom, left + unit, bottom + unit)

    def ring(name, outer, inner):
        rect(cell, name, outer.left, outer.bottom, outer.right, inner.bottom)
        rect(cell, name, outer.left, inner.top, outer.right, outer.top)
        rect(cell, name, outer.left, inner.bottom, inner.left, inner.top)
        rect(cell, name, inner.right, inner.bottom, outer.right, inner.top)

    boxes = {(column, row): place(column, row) for column in range(units) for row in range(units)}
    inner = boxes[(1, 1)] + boxes[(last - 1, last - 1)]
    c2 = boxes[c2_place]

    for (column, row), box in boxes.items():
        pad = box.enlarged(-PAD_INSET)
        rect(cell, "capm", box)
        rect(cell, "met4", pad)
        cuts(cell, "via3", box.enlarged(-max(PAD_INSET + 100, CUT_INSET)), 200, 200)
        if 0 < column < last and 0 < row < last:
            continue
        # dummy: top plate out over the vss ring and down through via3 onto it
        if column == 0:
            tab = db.Box(box.left - 650, pad.bottom, pad.left + 300, pad.top)
            via = db.Box(box.left - 550, pad.bottom + 100, box.left - 350, pad.top - 100)
        elif column == last:
            tab = db.Box(pad.right - 300, pad.bottom, box.right + 650, pad.top)
            via = db.Box(box.right + 350, pad.bottom + 100, box.right + 550, pad.top - 100)
        elif row == 0:
            tab = db.Box(pad.left, box.bottom - 650, pad.right, pad.bottom + 300)
            via = db.Box(pad.left + 100, box.bottom - 550, pad.right - 100, box.bottom - 350)
        else:
            tab = db.Box(pad.left, pad.top - 300, pad.right, box.top + 650)
            via = db.Box(pad.left + 100, box.top + 350, pad.right - 100, box.top + 550)
        rect(cell, "met4", tab)
        cuts(cell, "via3", via, 200, 200)

    # bottom plates: vss ring, vsf plane with a hole for C2, C2's own plate wide enough for via2
    outline = db.Box(x, y, x + size, y + size)
    ring("met3", outline, inner.enlarged(GAP - PLATE))
    ring("met3", inner.enlarged(PLATE), c2.enlarged(GAP - PLATE))
    rect(cell, "met3", c2.enlarged(PLATE))

    # substrate tie under the bottom margin, up to met3 in each channel
    middle = y + 400
    tap = db.Box(x + 300, middle - 250, x + size - 300, middle + 250)
    rect(cell, "tap", tap)
    rect(cell, "psdm", tap.enlarged(125))
    cuts(cell, "licon", db.Box(tap.left + 120, middle - 85, tap.right - 120, middle + 85), 170, 170)
    rect(cell, "li1", tap.left + 40, middle - 165, tap.right - 40, middle + 165)
    cuts(cell, "mcon", db.Box(tap.left + 120, middle - 85, tap.right - 120, middle + 85), 170, 190)
    rect(cell, "met1", tap.left, middle - 200, tap.right, middle + 200)
    for column in range(last):
        centre = boxes[(column, 0)].right + GAP // 2
        rect(cell, "via", centre - 400, middle - 75, centre - 250, middle + 75)
        rect(cell, "met2", centre - 485, middle - 200, centre + 340, middle + 200)
        rect(cell, "via2", centre + 50, middle - 100, centre + 250, middle + 100)

    # vdiff: via2 down from C2's plate, up the channel, then right under the array on met2
    channel = c2.top + GAP // 2
    cuts(cell, "via2", db.Box(c2.right + 160, c2.bottom, c2.right + 360, c2.top), 200, 200)
    rect(cell, "met2", c2.right + 75, c2.bottom + 15, c2.right + 445, channel + 200)
    rect(cell, "met2", c2.right + 75, channel - 200, x + size, channel + 200)
    vdiff = db.Box(x + size - 1000, channel - 200, x + size, channel + 200)

    # vsf: via2 at a channel crossing of the plane, left under the array on met2
    crossing = boxes[(1, 2)].right + GAP // 2, boxes[(1, 2)].top + GAP // 2
    cuts(cell, "via2", db.Box(crossing[0] - 300, crossing[1] - 300, crossing[0] + 300, crossing[1] + 300), 200, 200)
    rect(cell, "met2", crossing[0] - 385, crossing[1] - 385, crossing[0] + 385, crossing[1] + 385)
    rect(cell, "met2", x, crossing[1] - 200, crossing[0], crossing[1] + 200)
    vsf = db.Box(x, crossing[1] - 200, x + 1000, crossing[1] + 200)

    # va: top plates joined on met4, out from the right column one row above C2
    for first, second in straps:
        start, end = boxes[first].center(), boxes[second].center()
        rect(cell, "met4", start.x - STRAP // 2, start.y - STRAP // 2, end.x + STRAP // 2, end.y + STRAP // 2)
    corner = boxes[(last - 1, c2_place[1] + 1)]
    exit_y = corner.top + GAP // 2
    rect(cell, "met4", corner.center().x - STRAP // 2, corner.center().y, corner.center().x + STRAP // 2,
         exit_y + STRAP // 2)
    rect(cell, "met4", corner.center().x - STRAP // 2, exit_y - STRAP // 2, x + size, exit_y + STRAP // 2)
    va = db.Box(x + size - 1000, exit_y - STRAP // 2, x + size, exit_y + STRAP // 2)

    return {"va": va, "vsf": vsf, "vdiff": vdiff, "tap": tap, "outline": outline}


# sizes in nm; w is each device's total width, split evenly over its fingers (a multiple of 5 nm each)
OTA_SIZES = {
    "input": {"w": 4000, "l": 4000, "fingers": 2},  # XMinp, XMinn
    "load": {"w": 2000, "l": 8000, "fingers": 2},  # XMloadl, XMloadr
    "source": {"w": 2000, "l": 8000, "fingers": 2},  # XMsource, XMcross
    "sink_diode": {"w": 2000, "l": 8000, "fingers": 2},  # XMsinkd
    "sink": {"w": 1920, "l": 8000, "fingers": 2},  # XMsink
    "tail": {"w": 1000, "l": 4000, "units": 10},  # XMtail0 to XMtail9
}
COMPARATOR_SIZES = OTA_SIZES | {
    "sink": {"w": 2000, "l": 8000, "fingers": 2},
    "inverter_pfet": {"w": 600, "l": 350},
    "inverter_nfet": {"w": 420, "l": 500},
}
# va and vdiff are the widths of the diffusions on each side of the gate
SWITCH_SIZES = {
    "nfet": {"w": 420, "l": 150, "va": 400, "vdiff": 290},
    "pfet": {"w": 800, "l": 150, "va": 290, "vdiff": 290},
}
CAPACITOR_SIZES = {"unit": 4000, "units": 6, "c2": (3, 2)}
# (column, row) pairs; C2 at (3, 2) gets two strap ends, as a C1 unit has on average,
# so that the extracted strap loading per unit matches
VA_STRAPS = [
    ((1, 1), (2, 1)), ((2, 1), (3, 1)), ((3, 1), (4, 1)),
    ((1, 2), (2, 2)), ((2, 2), (3, 2)),
    ((1, 3), (2, 3)), ((3, 3), (4, 3)),
    ((1, 4), (2, 4)), ((2, 4), (3, 4)), ((3, 4), (4, 4)),
    ((1, 1), (1, 2)), ((1, 2), (1, 3)), ((1, 3), (1, 4)),
    ((3, 2), (3, 3)), ((4, 2), (4, 3)),
]


def draw_core(top):
    array = draw_capacitor_array(top, 0, 0, CAPACITOR_SIZES, VA_STRAPS)
    right = array["outline"].right
    switch_x, switch_y = right + 1400, 18500
    ota_x = right + 4600
    upper_y = 19870  # a comparator and 0.6 um up: the OTA beside the ON comparator, their rails in line
    switch = draw_reset_switch(top, switch_x, switch_y, SWITCH_SIZES)
    ota = draw_ota(top, ota_x, upper_y, OTA_SIZES)
    gap = ota["box"][2]
    # the supply lines stand between vdiff and vb_cmp
    vdiff_x, ground_x, supply_x, bias_x = (gap + offset for offset in (400, 1100, 1800, 2600))
    comparator_x = gap + 3200
    off = draw_comparator(top, comparator_x, 0, COMPARATOR_SIZES)
    on = draw_comparator(top, comparator_x, upper_y, COMPARATOR_SIZES)
    top_edge = on["box"][3]

    # va on met4, away from everything but the switch
    va_x = right + 700
    _, strip_x, strip_y = switch["va"]
    _, inn_x, inn_y = ota["inn"]
    rect(top, "met4", array["va"].left, array["va"].bottom, va_x + 200, array["va"].top)
    rect(top, "met4", va_x - 200, strip_y - 200, va_x + 200, inn_y + 200)
    rect(top, "met4", va_x - 200, inn_y - 200, inn_x + 250, inn_y + 200)
    rect(top, "met1", va_x - 160, strip_y - 145, strip_x, strip_y + 145)
    stack(top, va_x, strip_y, "met1", "met4")
    extend(top, ota["inn"], inn_x - 100)
    stack(top, inn_x, inn_y, "met2", "met4")

    # vdiff: array, switch, OTA output and both comparators
    line_y = array["vdiff"].center().y
    _, vdiff_strip_x, _ = switch["vdiff"]
    via_y = switch_y + 675
    rect(top, "met2", array["vdiff"].right, line_y - 200, vdiff_x + 200, line_y + 200)
    rect(top, "via", vdiff_strip_x - 75, via_y - 75, vdiff_strip_x + 75, via_y + 75)
    rect(top, "met2", vdiff_strip_x - 160, line_y, vdiff_strip_x + 160, via_y + 160)
    extend(top, ota["out"], vdiff_x)
    for port in (off["inn"], on["inp"]):
        extend(top, port, vdiff_x)
    riser(top, vdiff_x, [line_y, off["inn"][2], on["inp"][2], ota["out"][2]], top_edge)

    # references through the empty left part of their blocks, biases from the edge
    vref_x, threshold_x = ota_x + 18000, comparator_x + 18000
    extend(top, ota["inp"], vref_x)
    riser(top, vref_x, [ota["inp"][2]], 0)
    extend(top, off["inp"], threshold_x)
    riser(top, threshold_x, [off["inp"][2]], 0)
    extend(top, on["inn"], threshold_x)
    riser(top, threshold_x, [on["inn"][2]], top_edge)
    amplifier_bias_x = ota_x + 2500
    riser(top, amplifier_bias_x, [ota["nbias"][2]], 0)
    for port in (off["nbias"], on["nbias"]):
        extend(top, port, bias_x)
    riser(top, bias_x, [off["nbias"][2], on["nbias"][2]], 0)

    # rst and rst_b as a pair from the bottom edge
    reset_x = {"rst": switch_x + 1950, "rst_b": switch_x + 2650}
    for name, x in reset_x.items():
        extend(top, switch[name], x)
        riser(top, x, [switch[name][2]], 0)

    # vss: bottom rail from the array's tap to the OFF comparator,
    # the switch onto the OTA's tail rail, that on to the ON comparator's and down to the bottom rail
    rail_to(top, 285, array["tap"].right - 700, comparator_x + 400)
    _, rail_x, rail_y = switch["vss"]
    rail_to(top, rail_y, rail_x, ota_x + 700)
    rect(top, "met1", ota_x + 300, rail_y - 145, ota_x + 700, ota["rails"]["tail"] + 145)
    rail_to(top, ota["rails"]["tail"], gap - 1000, comparator_x + 400)
    rect(top, "met1", ground_x - 200, 140, ground_x + 200, ota["rails"]["tail"] + 145)

    # vdd: the switch onto the OTA's lower load rail, the OTA's top rail on to the ON comparator's,
    # and a riser down to the OFF comparator's
    _, rail_x, rail_y = switch["vdd"]
    load_y = ota["rails"]["right"]
    rail_to(top, rail_y, rail_x, ota_x - 100)
    rect(top, "met1", ota_x - 500, rail_y - 145, ota_x - 100, load_y + 145)
    rail_to(top, load_y, ota_x - 500, ota_x + 1400)
    rail_to(top, ota["rails"]["left"], gap - 1000, supply_x + 160)
    for rail in (off["rails"]["left"], on["rails"]["left"]):
        rail_to(top, rail, supply_x - 160, comparator_x + 1400)
    supplies = [off["rails"]["left"], on["rails"]["left"], ota["rails"]["left"]]
    for rail in supplies:
        stack(top, supply_x, rail, "met1", "met3")
    rect(top, "met3", supply_x - RISER, min(supplies), supply_x + RISER, max(supplies))

    ports = {
        "vsf": ("met2", array["vsf"].left + 500, array["vsf"].center().y),
        "vref": ("met3", vref_x, 200),
        "von": ("met3", threshold_x, top_edge - 200),
        "voff": ("met3", threshold_x, 200),
        "rst": ("met3", reset_x["rst"], 200),
        "rst_b": ("met3", reset_x["rst_b"], 200),
        "vdiff": ("met3", vdiff_x, top_edge - 200),
        "on_raw": on["out"],
        "off_raw": off["out"],
        "vb_amp": ("met3", amplifier_bias_x, 200),
        "vb_cmp": ("met3", bias_x, 200),
        "vdd": ("met1", ota_x + 2000, ota["rails"]["left"]),
        "vss": ("met3", 500, 500),
    }
    for name, (metal, x, y) in ports.items():
        label(top, metal, name, x, y)


def main(path="build/gds/core.gds"):
    top = layout.create_cell("core")
    draw_core(top)
    layout.write(path)
    box = top.dbbox()
    print(f"core {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")


if __name__ == "__main__":
    main(*sys.argv[1:])
