# ---------------------------------------------------------------------------
# detector_core.py    detector_core drawn from the kit's PCells
# ---------------------------------------------------------------------------
import os
import re
import sys

root = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [root, root + "/pycell4klayout-api/source/python"]

import pya
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

# ---------------------------------------------------------------------------
# Rules and layers
# ---------------------------------------------------------------------------
LIBRARY      = "SG13_dev"
GRID         = 0.005
DEVICE_GAP   = 0.60    # between neighbouring devices in a row
GROUP_GAP    = 2.50    # between wells and oxide groups
TRACK_PITCH  = 0.80
CHANNEL_EDGE = 1.20    # row edge to the first and last track
TAP_REACH    = 12.0    # longest run of a row without a tap, um
TOP_PITCH    = 2.00    # Metal5 lines, wide apart against coupling
SEGMENT      = 10.0    # longest rhigh segment, um

LAYERS = {
    "Activ":  (1, 0),  "GatPoly": (5, 0),  "Cont":    (6, 0),
    "Metal1": (8, 0),  "Via1":    (19, 0), "Metal2":  (10, 0),
    "Via2":   (29, 0), "Metal3":  (30, 0), "NWell":   (31, 0),
    "TGO":    (44, 0), "Metal4":  (50, 0), "Metal5":  (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "Via3":    (49, 0), "Via4":    (66, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "Metal5.pin": (67, 2), "Metal5.text": (67, 25),
}

layout = pya.Layout()
layout.dbu = 0.001


def layer(name):
    return layout.layer(*LAYERS[name])


def snap(value):
    return round(value / GRID) * GRID


def box(cell, name, x0, y0, x1, y1):
    cell.shapes(layer(name)).insert(pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))


def rects(cell, name):
    found = set()
    for shape in cell.begin_shapes_rec(layer(name)):
        if shape.shape().is_box() or shape.shape().is_polygon():
            b = shape.shape().dbbox().transformed(shape.dtrans())
            found.add((b.left, b.bottom, b.right, b.top))
    return sorted(found)


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------
def read_subckt(path, name):
    text = open(path).read().replace("\n+", " ")
    body = re.search(r"^\.subckt\s+%s\s+(.*?)^\.ends" % name, text, re.M | re.S | re.I)
    lines = body.group(1).splitlines()
    ports = lines[0].split()
    devices = []
    for line in lines[1:]:
        line = line.split("$")[0].strip()
        if not line.upper().startswith("X"):
            continue
        words = line.split()
        params = {k.lower(): v for k, v in (w.split("=") for w in words if "=" in w)}
        plain = [w for w in words if "=" not in w]
        devices.append({"name": plain[0], "nets": plain[1:-1], "model": plain[-1], "params": params})
    return ports, devices


# LVS compares against the schematic less its estimated wire loads, which
# the extraction replaces.
def unwired(path, folder):
    lines = [line for line in open(path).read().splitlines()
             if not re.match(r"^X\S*\s.*\scparasitic\s", line, re.I)]
    open(os.path.join(folder, os.path.basename(path)), "w").write("\n".join(lines) + "\n")


def micron(value):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value) * 1e6


# ---------------------------------------------------------------------------
# Device wrappers
# ---------------------------------------------------------------------------
# Every wrapper faces its channel in +y. A terminal is a Via1 at (x, y)
# with a net, from which a Metal2 riser runs to the net's track.
class Part:
    def __init__(self, cell, terminals, kind):
        self.cell = cell
        self.terminals = terminals
        self.kind = kind
        self.bbox = cell.dbbox()


def via1(cell, x, y):
    box(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


MOS_CELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos",
             "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}


def mos(device, label, drain_first=False):
    drain, gate, source, bulk = device["nets"]
    p = device["params"]
    params = {"w": p["w"], "l": p["l"], "ng": p.get("ng", "1")}
    pcell = layout.create_cell(MOS_CELLS[device["model"]], LIBRARY, params)
    cell = layout.create_cell(label)
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans()))

    strips = []
    for left, bottom, right, top in rects(pcell, "Metal1"):
        if not strips or abs(strips[-1][0] - left) > 0.01:
            strips.append((left, bottom, right, top))
    gates = rects(pcell, "GatPoly")
    active_top = max(r[3] for r in rects(pcell, "Activ"))
    poly_top = max(r[3] for r in gates)
    metal_top = max(r[3] for r in strips)

    # gate bar over the fingers, contact beside the last strip
    bar = snap(max(poly_top, active_top + 0.10))
    for left, bottom, right, top in gates:
        box(cell, "GatPoly", left, top - 0.05, right, bar + 0.05)
    contact_x = snap(strips[-1][2] + 0.36)
    contact_y = bar + 0.15
    box(cell, "GatPoly", gates[0][0], bar, contact_x + 0.15, bar + 0.30)
    box(cell, "Cont", contact_x - 0.08, contact_y - 0.08, contact_x + 0.08, contact_y + 0.08)
    box(cell, "Metal1", contact_x - 0.155, contact_y - 0.155, contact_x + 0.155, contact_y + 0.155)
    via1(cell, contact_x, contact_y)
    terminals = [(contact_x, contact_y, gate)]

    # source and drain strips alternate, source first unless asked otherwise
    first, second = (drain, source) if drain_first else (source, drain)
    for index, (left, bottom, right, top) in enumerate(strips):
        x = (left + right) / 2
        y = snap(max(bottom + 0.145, min(metal_top, top) - 0.145))
        box(cell, "Metal1", x - 0.105, y - 0.23, x + 0.105, y + 0.23)
        via1(cell, x, y)
        terminals.append((x, y, first if index % 2 == 0 else second))
    kind = device["model"].replace("sg13_", "")
    return Part(cell, terminals, kind), bulk


def resistor(device, label, segment):
    a, b, bulk = device["nets"]
    w, total = device["params"]["w"], micron(device["params"]["l"])
    count = max(2, 2 * int(-(-total // (2 * segment))))
    length = total / count
    pcell = layout.create_cell("rhigh", LIBRARY, {"w": w, "l": "%.4fu" % length, "b": 0})
    heads = rects(pcell, "Metal1")
    low, high = heads[0], heads[-1]
    pitch = micron(w) + 0.9
    cell = layout.create_cell(label)
    for index in range(count):
        cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(index * pitch, 0)))

    # segments in series, joined alternately at the foot and the head
    for index in range(count - 1):
        head = low if index % 2 == 0 else high
        box(cell, "Metal1", head[0] + index * pitch, head[1], head[2] + (index + 1) * pitch, head[3])
    y = (high[1] + high[3]) / 2
    x = (high[0] + high[2]) / 2
    via1(cell, x, y)
    via1(cell, x + (count - 1) * pitch, y)
    terminals = [(x, y, a), (x + (count - 1) * pitch, y, b)]
    return Part(cell, terminals, "rhigh"), bulk


# Only the inner metals of a stack get pads, the outer two are wires.
def stack(cell, x, y, bottom=2, top=5):
    pcell = layout.create_cell("via_stack", LIBRARY, {"b_layer": "Metal%d" % bottom,
                                                      "t_layer": "Metal%d" % top,
                                                      "vn_columns": 1, "vn_rows": 1})
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, y)))
    for level in range(bottom + 1, top):
        box(cell, "Metal%d" % level, x - 0.21, y - 0.21, x + 0.21, y + 0.21)


# The bottom plate leaves through a Metal5 tongue on the left, the top plate
# through TopMetal1 on the right, down to a Metal5 island.
def mim(device, label):
    top, bottom = device["nets"]
    w, l = micron(device["params"]["w"]), micron(device["params"]["l"])
    pcell = layout.create_cell("cmim", LIBRARY, {"w": device["params"]["w"], "l": device["params"]["l"]})
    cell = layout.create_cell(label)
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans()))
    box(cell, "Metal5", -0.6, l, 1.4, l + 2.0)
    stack(cell, 0.4, l + 1.5)
    right = w - 0.33
    box(cell, "TopMetal1", right - 1.8, l - 1.0, right, l + 5.0)
    middle = right - 0.9
    box(cell, "TopVia1", middle - 0.21, l + 4.0 - 0.21, middle + 0.21, l + 4.0 + 0.21)
    box(cell, "Metal5", middle - 0.6, l + 3.2, middle + 0.6, l + 4.8)
    stack(cell, middle, l + 4.0)
    return Part(cell, [(0.4, l + 1.5, bottom), (middle, l + 4.0, top)], "cmim"), "VSS"


def tap(kind, net, label):
    params = {"w": "1u", "l": "1u"} if kind == "ntap1" else {"w": "0.78u", "l": "0.78u"}
    pcell = layout.create_cell(kind, LIBRARY, params)
    cell = layout.create_cell(label)
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans()))
    metal = rects(pcell, "Metal1")[0]
    x, y = snap((metal[0] + metal[2]) / 2), snap((metal[1] + metal[3]) / 2)
    via1(cell, x, y)
    return Part(cell, [(x, y, net)], kind)


# ---------------------------------------------------------------------------
# Hand-placed pairs
# ---------------------------------------------------------------------------
# The preamplifier, the latch, the output latch and the trim capacitors are
# drawn as two mirror-image halves about the comparator's axis at x = 0, in
# Metal1 lines and Metal2 risers, so that each net of a pair sees the same
# wiring as its partner. Pairs run from the axis outward, left half first.
# Devices shared by the halves are split into two equal halves, which LVS
# merges again.
#
# The halves are stacked in two tiers, each a lower and an upper row about
# its own channel, which keeps the latch within a few microns of the axis.
# The lower tier holds the integrating and regenerating stages, the trim
# capacitors and the preamplifier, the upper tier the output latch and loads.
TIERS = [
    # integrating and regenerating stages, trim, preamplifier
    ([("XLATNS", "XLATNR"), ("XHOLDS", "XHOLDR"), ("XTRIMM3", "XTRIMP3"), ("XTRIMM2", "XTRIMP2"),
      ("XTRIMM1", "XTRIMP1"), ("XTRIMM0", "XTRIMP0"), ("XSAP", "XSAM"), ("XTAIL", "XTAIL"),
      ("XCLKBN", "XCLKBN"), ("XCASP", "XCASM"), ("XPREM", "XPREP"), ("XPTAIL", "XPTAIL")],
     [("XLATPS", "XLATPR"), ("XTOP", "XTOP"), ("XRSTM", "XRSTP"), ("XCLKBP", "XCLKBP")]),

    # output latch and loads
    ([("XLATMN", "XLATPN"), ("XSETHN", "XRESETHN"), ("XLATMNC", "XLATPNC"), ("XRESETN", "XSETN"),
      ("XSENSEN", "XSENSEBN"), ("XKEEPN", "XKEEPBN"), ("XRLOADP", "XRLOADM")],
     [("XLATMP", "XLATPP"), ("XSETHP", "XRESETHP"), ("XLATMPC", "XLATPPC"), ("XSETP", "XRESETP"),
      ("XSENSEP", "XSENSEBP"), ("XKEEPP", "XKEEPBP")]),
]
PAIRED_SPLIT = {"XTAIL", "XTOP", "XPTAIL", "XCLKBN", "XCLKBP"}

# The tails take no line in the channel. They are joined in Metal3 under
# the lower row instead, so that they do not cross the latch.
BRIDGED = {"PTAIL", "TAIL"}
AXIS_GAP     = 0.80    # axis to the first device of a half
LINE_WIDTH   = 0.26    # Metal1 lines, wide enough to enclose Via1
LINE_PITCH   = 0.60
LINE_EDGE    = 0.45    # row edge to the first and last line
RAIL_WIDTH   = 0.50
RAIL_GAP     = 0.40    # row edge to its supply rail
TIER_GAP     = 0.60    # between the rails of two tiers
LOAD_SEGMENT = 3.0     # short, to keep the climbs over the loads short
PAIR_REACH   = 15.0    # tap spacing of the pair rows, clear of the trim group
COLUMN       = 0.42    # least distance of two Metal2 risers


def via2(cell, x, y):
    box(cell, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# Landing pad of the least area for a via at (x, y) on a vertical wire,
# drawn toward y_toward and no further the other way than a riser's end.
def pad(cell, name, x, y, y_toward):
    reach = 0.72 - 0.145
    low, high = (y - 0.145, y + reach) if y_toward > y else (y - reach, y + 0.145)
    box(cell, name, x - 0.1, low, x + 0.1, high)


# A net that a tier above needs leaves its tier by a Metal2 exit and climbs
# in Metal4 over the rows above, either to a Metal2 stub at the foot of the
# channel where it is used or to the top of the block.
def paired(devices, outside):
    named = {device["name"]: device for device in devices}
    cell = layout.create_cell("comparator_pairs")
    climbing, base = [], 0.0
    for index, (lower, upper) in enumerate(TIERS):
        above = [name for rows in TIERS[index + 1:] for pair in rows[0] + rows[1] for name in pair]
        later = {net for name in above for net in named[name]["nets"]} - SUPPLIES
        leftward = {net for rows in TIERS[index + 1:] for left, _ in rows[0] + rows[1]
                    for net in named[left]["nets"]}
        used = {net for pair in lower + upper for name in pair for net in named[name]["nets"]} - SUPPLIES
        joins = [(x, key) for x, _, key, net in climbing if net in used]
        drawn, exits, bottom, top = tier(named, lower, upper, outside | later, leftward, joins,
                                         [x for x, _, _, _ in climbing], "comparator_pairs_%d" % index)
        offset = 0.0 if index == 0 else snap(base + TIER_GAP - bottom)
        cell.insert(pya.DCellInstArray(drawn.cell_index(), pya.DTrans(0, offset)))

        # climbs over this tier, to its channel or past it
        for x, start, key, net in climbing:
            end = offset if net in used else offset + top
            box(cell, "Metal4", x - 0.1, start - 0.145, x + 0.1, end + 0.145)
            for y, toward in [(start, end), (end, start)]:
                pad(cell, "Metal3", x, y, toward)
                via2(cell, x, y)
                box(cell, "Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            if net not in used:
                box(cell, "Metal2", x - 0.1, end - 0.145, x + 0.1, end + 0.145)
        climbing = [(x, offset + top, key, net) for x, _, key, net in climbing if net not in used]
        climbing += [(x, offset + top, key, net) for x, key, net in exits]
        base = offset + top
    return Part(cell, [(x, base, net) for x, _, _, net in climbing], "pairs")


def tier(named, lower_pairs, upper_pairs, outside, leftward, joins, blocked, label):
    cell = layout.create_cell(label)
    risers = []
    sinks = []
    rows = {"lower": [], "upper": []}
    raised = []
    gates = []
    net_of = {}
    mirror = {}

    def build(name, label):
        device = named[name]
        if name in PAIRED_SPLIT:
            params = device["params"]
            halves = {"w": "%gu" % (micron(params["w"]) / 2),
                      "ng": str(max(1, int(params.get("ng", "1")) // 2))}
            device = dict(device, params=dict(params, **halves))
        if device["model"] == "rhigh":
            return resistor(device, label, LOAD_SEGMENT)[0]

        # An odd finger count puts the drain away from the gate contact, so
        # that the risers of a cross-coupled gate and its own drain do not
        # run side by side.
        return mos(device, label, int(device["params"].get("ng", "1")) % 2 == 1)[0]

    # A lower and an upper riser may share a column when the lower one's
    # line lies below the upper one's. Each such order is kept, with its
    # mirror, and a position that would make the orders circular is refused.
    # A column that crosses the whole channel shares with nothing.
    below = {}

    def reaches(start, goal, extra):
        seen, todo = set(), [start]
        while todo:
            key = todo.pop()
            if key == goal:
                return True
            if key not in seen:
                seen.add(key)
                todo.extend(below.get(key, set()) | {b for a, b in extra if a == key})
        return False

    def fits(columns):
        orders = set()
        for x, key, role in columns:
            for other_x, _, other, other_role in risers + sinks:
                if abs(other_x - x) >= COLUMN or (other == key and abs(other_x - x) < 0.001):
                    continue
                if "through" in (role, other_role) or role.split()[0] == other_role.split()[0]:
                    return None
                if "sink" in role or "sink" in other_role:
                    continue
                low, high = (other, key) if role == "upper" else (key, other)
                orders |= {(low, high), (mirror.get(low, low), mirror.get(high, high))}
        if any(reaches(high, low, orders) for low, high in orders):
            return None
        return orders

    def order(orders):
        for low, high in orders:
            below.setdefault(low, set()).add(high)

    # A terminal's key names its line. A supply that faces a signal in the
    # other half gets a line of its own, the signal's mirror, so that every
    # line is symmetric. A net that leaves the block takes a line in each
    # half, joined outside, so that it does not cross the axis.
    def keys(left_nets, right_nets):
        pairs = []
        for left, right in zip(left_nets, right_nets):
            if left != right and right in SUPPLIES:
                pairs.append((left, "~" + left))
                net_of["~" + left] = right
            elif left != right and left in SUPPLIES:
                pairs.append(("~" + right, right))
                net_of["~" + right] = left
            elif left == right and (left in outside or left in BRIDGED) and left not in SUPPLIES:
                pairs.append((left + "/left", right + "/right"))
            else:
                pairs.append((left, right))
            net_of.setdefault(pairs[-1][0], left)
            net_of.setdefault(pairs[-1][1], right)
            mirror[pairs[-1][0]], mirror[pairs[-1][1]] = pairs[-1][1], pairs[-1][0]
        return pairs

    # The row's own supply drops to a rail beyond the row, across the
    # device, so it takes no line and no column in the channel. VDD in the
    # lower row climbs straight through the channel to the upper rail.
    def role(key, row):
        if (row, key) in [("lower", "VSS"), ("upper", "VDD")]:
            return row + " sink"
        return "through" if (row, key) == ("lower", "VDD") else row

    def put(part, right_part, x, row, alone=False):
        pairs = keys([net for _, _, net in part.terminals], [net for _, _, net in right_part.terminals])
        while True:
            trans = (pya.DTrans(pya.DTrans.M0, x, part.bbox.top) if row == "upper"
                     else pya.DTrans(x, -part.bbox.top))
            points = [trans * pya.DPoint(tx, ty) for tx, ty, _ in part.terminals]
            orders = fits([(point.x, key, role(key, row)) for point, (key, _) in zip(points, pairs)])
            if orders is not None and (alone or max(point.x for point in points) < -COLUMN / 2):
                order(orders)
                break
            x = snap(x - 0.1)
        sides = [(part, trans, 0)]
        if not alone:
            sides.append((right_part, pya.DTrans(pya.DTrans.M90) * trans, 1))
        for piece, placed, side in sides:
            instance = cell.insert(pya.DCellInstArray(piece.cell.cell_index(), placed))
            for index, ((tx, ty, _), pair) in enumerate(zip(piece.terminals, pairs)):
                point = placed * pya.DPoint(tx, ty)
                kind = role(pair[side], row)
                column = [point.x, point.y, pair[side], kind]
                (sinks if "sink" in kind else risers).append(column)
                if index == 0 and piece.kind.endswith("mos"):
                    gates.append(column)
                if row == "upper":
                    raised.append(column)
            rows[row].append((instance, piece.bbox.transformed(placed)))
        return part.bbox.transformed(trans).left

    # columns that arrive from the tier below, at the foot of the channel
    for x, key in joins:
        risers.append([x, 0.0, key, "lower"])
        net_of[key] = key

    # rows, each with a tap on the axis and more within reach of every device
    for pairs, row, kind, net in [(lower_pairs, "lower", "ptap1", "VSS"),
                                  (upper_pairs, "upper", "ntap1", "VDD")]:
        middle = tap(kind, net, "%s_%s" % (label, kind))
        cursor = put(middle, middle, snap(-(middle.bbox.left + middle.bbox.right) / 2), row, True) - AXIS_GAP
        reach = cursor - PAIR_REACH
        for left_name, right_name in pairs:
            if left_name in PAIRED_SPLIT:
                part = right_part = build(left_name, "comparator_pairs_%s_half" % left_name)
            else:
                part = build(left_name, "comparator_pairs_" + left_name)
                right_part = build(right_name, "comparator_pairs_" + right_name)
            if cursor - part.bbox.width() < reach:
                cursor = put(middle, middle, snap(cursor - middle.bbox.right), row) - DEVICE_GAP
                reach = cursor - PAIR_REACH
            cursor = put(part, right_part, snap(cursor - part.bbox.right), row) - DEVICE_GAP
        put(middle, middle, snap(cursor - middle.bbox.right), row)
    edge = snap(min(area.left for _, area in rows["lower"] + rows["upper"]))

    # exits to the comparator's channel, mirrored
    exits = []

    def leave(start, key, kind, step=0.05):
        partner = mirror.get(key, key)
        for attempt in range(800):
            x = snap(start + (attempt // 2 + 1) * step * (1 if attempt % 2 else -1))
            orders = fits([(x, key, kind), (-x, partner, kind)])
            free = not any(abs(abs(x) - abs(other)) < COLUMN for other in blocked)
            if edge < x < -COLUMN and orders is not None and free:
                order(orders)
                break
        for column, column_key in [(x, key), (-x, partner)]:
            exits.append([column, None, column_key, kind])
            risers.append(exits[-1])

    # a net that the tier above uses on the left leaves on the left
    for key in sorted({key for _, _, key, _ in risers if net_of.get(key, key) in outside},
                      key=lambda key: (key not in leftward, key)):
        lefts = [x for x, _, other, kind in risers if other == key and x < 0 and kind != "through"]
        if lefts and not any(other == key for _, _, other, _ in exits):
            leave(snap(sum(lefts) / len(lefts)), key, "upper")
    if "VSS" in outside:
        leave(snap(edge + 0.5), "VSS", "through")
    if "VDD" in outside:
        leave(snap(edge + 0.5), "VDD", "upper sink")

    # Lines are packed from whole mirror pairs, so every line is symmetric,
    # bottom up in the order that shared columns need. A pair whose spans
    # overlap takes two lines next to each other, with the lines either side
    # kept clear over its span, so that both nets have the same neighbours.
    extent = {}
    for x, _, key, kind in risers:
        if kind in ["lower", "upper"] and net_of.get(key, key) not in BRIDGED:
            left, right = extent.get(key, (x, x))
            extent[key] = (min(left, x - 0.15), max(right, x + 0.15))
    for key, (left, right) in extent.items():
        if right - left < 0.8:
            extent[key] = (left, left + 0.8) if left > 0 else (right - 0.8, right)
    units = []
    for key in sorted(extent):
        partner = mirror.get(key, key)
        if not any(key in unit for unit in units):
            units.append(tuple(sorted({key, partner})))
    lean = {unit: sum({"upper": 1, "lower": -1}.get(kind, 0) for _, _, key, kind in risers if key in unit)
            for unit in units}
    lines, guards, line = [], [], {}
    stacks = set()

    # A line kept clear for one pair may be kept clear for another.
    def room(number, spans, guard=False):
        taken = [] if number < 0 or number >= len(lines) else lines[number] + ([] if guard else guards[number])
        return all(right + LINE_PITCH < left_new or right_new + LINE_PITCH < left
                   for left, right in taken for left_new, right_new in spans)

    while units:
        ready = [unit for unit in units
                 if not any(low in other and high in unit for other in units if other != unit
                            for low, highs in below.items() for high in highs)]
        unit = min(ready, key=lambda unit: (lean[unit], unit))
        units.remove(unit)
        spans = [extent[key] for key in unit]
        stacked = (len(unit) > 1 and spans[0][0] < spans[1][1] + LINE_PITCH
                   and spans[1][0] < spans[0][1] + LINE_PITCH)
        lowest = max([line[low] + 1 for low, highs in below.items() if low in line
                      for high in highs if high in unit] + [0])
        number = lowest
        while not (room(number, spans) and (not stacked or (
                room(number + 1, spans) and room(number - 1, spans, True) and room(number + 2, spans, True)))):
            number += 1
        while len(lines) < number + (3 if stacked else 1):
            lines.append([])
            guards.append([])
        if stacked:
            lines[number].extend(spans)
            lines[number + 1].extend(spans)
            guards[number + 2].extend(spans)
            if number > 0:
                guards[number - 1].extend(spans)
            line[unit[0]], line[unit[1]] = number, number + 1
            stacks.update(unit)
        else:
            lines[number].extend(spans)
            for key in unit:
                line[key] = number
    while not any(line[key] == len(lines) - 1 for key in line):
        lines.pop()
    track = {key: LINE_EDGE + line[key] * LINE_PITCH for key in line}
    ceiling = LINE_EDGE * 2 + (len(lines) - 1) * LINE_PITCH

    # upper row raised over the channel, in its well, and the two rails
    well = pya.DBox()
    for instance, area in rows["upper"]:
        instance.transform(pya.DTrans(0, ceiling))
        well += area.moved(0, ceiling)
    well = well.enlarged(0.7, 0.7)
    box(cell, "NWell", well.left, well.bottom, well.right, well.top)
    for column in raised:
        column[1] += ceiling
    ground = snap(min(area.bottom for _, area in rows["lower"]) - RAIL_GAP - RAIL_WIDTH / 2)
    supply = snap(well.top - 0.7 + RAIL_GAP + RAIL_WIDTH / 2)
    top = snap(supply + RAIL_WIDTH / 2 + 0.3)
    for y in [ground, supply]:
        box(cell, "Metal1", edge, y - RAIL_WIDTH / 2, -edge, y + RAIL_WIDTH / 2)

    # Bridged nets take no line. Each riser drops to a Metal3 bus under the
    # lower row, one level a net.
    floor = min(y for _, y, _, kind in risers if kind == "lower") - 0.6
    depth = {net: floor - 0.5 * index for index, net in enumerate(sorted(BRIDGED))}

    # Risers, sinks, vias and lines. A gate rises in Metal3, away from the
    # Metal2 of the drain and source beside it.
    for column in risers + sinks:
        x, y, key, kind = column
        if net_of.get(key, key) in BRIDGED:
            low, high = depth[net_of[key]], y
            via2(cell, x, low)
        elif y is None and "sink" in kind:
            low, high = supply, top
            via1(cell, x, supply)
        elif kind == "through":
            low, high = (ground, top) if key == "VSS" else (y, supply)
            via1(cell, x, ground if key == "VSS" else supply)
        elif "sink" in kind:
            low, high = sorted((y, ground if key == "VSS" else supply))
            via1(cell, x, ground if key == "VSS" else supply)
        else:
            # risers of a stacked pair reach past the partner's line too
            far = track[mirror[key]] if key in stacks else track[key]
            end = max(track[key], far) if kind == "lower" else min(track[key], far)
            low, high = sorted((y if y is not None else top, end))
            via1(cell, x, track[key])
        gate = kind in ["lower", "upper"] and any(column is other for other in gates)
        box(cell, "Metal3" if gate else "Metal2", x - 0.1, low - 0.145, x + 0.1, high + 0.145)
        if gate:
            pad(cell, "Metal2", x, y, 2 * y - track[key])
            pad(cell, "Metal2", x, track[key], y)
            via2(cell, x, y)
            via2(cell, x, track[key])
    for key, (left, right) in extent.items():
        y = track[key]
        box(cell, "Metal1", left, y - LINE_WIDTH / 2, right, y + LINE_WIDTH / 2)
    for net, y in depth.items():
        xs = [x for x, _, key, _ in risers if net_of.get(key, key) == net]
        if xs:
            box(cell, "Metal3", min(xs) - 0.145, y - 0.1, max(xs) + 0.145, y + 0.1)

    return cell, [(x, key, net_of.get(key, key)) for x, _, key, _ in exits], ground - RAIL_WIDTH / 2, top


# ---------------------------------------------------------------------------
# Rows and channel
# ---------------------------------------------------------------------------
# NMOS and resistors stand below the channel, PMOS above it, mirrored. Each
# net has one Metal3 track, and nets whose spans miss each other share a
# line. In a block the lower row rises in Metal2 and the upper row comes
# down in Metal4, so the rows never cross and any line order is free. At the
# top level both rows use Metal4 and never share a column. The upper row is
# raised once the lines are counted.
def assemble(name, ports, lower, upper, level=2, gap=DEVICE_GAP, anchor=None, pitch=TRACK_PITCH):
    riser, via, metal = "Metal%d" % level, "Via%d" % level, "Metal%d" % (level + 1)
    split = level == 2
    cell = layout.create_cell(name)
    risers = []
    raised = []
    wells = []

    def target(part):
        nets = {net for _, _, net in part.terminals} - SUPPLIES
        xs = [x for x, _, net, _ in risers if net in nets]
        return sum(xs) / len(xs) if xs else None

    def put(part, left, mirrored):
        x = snap(left - part.bbox.left)
        while True:
            trans = (pya.DTrans(pya.DTrans.M0, x, part.bbox.top) if mirrored
                     else pya.DTrans(x, -part.bbox.top))
            columns = []
            for tx, ty, net in part.terminals:
                point = trans * pya.DPoint(tx, ty)
                columns.append([point.x, point.y, net, mirrored])
            if not any(clash(column) for column in columns):
                break
            x = snap(x + 0.1)
        instance = cell.insert(pya.DCellInstArray(part.cell.cell_index(), trans))
        if mirrored:
            raised.append(instance)
        risers.extend(columns)
        return part.bbox.transformed(trans)

    # The upper row follows the lower one. Each part is sorted and pushed
    # toward the mean of the lower risers on its signal nets. In both rows a
    # tap goes in wherever the last one is more than TAP_REACH behind.
    def place(groups, mirrored):
        cursor = 0.0
        for well, parts in groups:
            placed = []
            taps = [part for part in parts if part.kind.endswith("tap1")]
            if mirrored:
                parts = sorted((part for part in parts if not part.kind.endswith("tap1")),
                               key=lambda part: (target(part) is None, target(part) or 0))
            reach = None
            for part in parts:
                aim = target(part) if mirrored else None
                left = cursor if aim is None else max(cursor, aim - part.bbox.width() / 2)
                if taps and (reach is None or left + part.bbox.width() > reach):
                    spot = max(cursor, left - taps[0].bbox.width() - gap)
                    placed.append(put(taps[0], spot, mirrored))
                    reach = placed[-1].right + TAP_REACH
                    left = max(left, placed[-1].right + gap)
                placed.append(put(part, left, mirrored))
                cursor = placed[-1].right + gap
            if taps and placed and placed[-1].right > reach - TAP_REACH / 2:
                placed.append(put(taps[0], cursor, mirrored))
                cursor = placed[-1].right + gap
            if well and placed:
                first = placed[0]
                for other in placed[1:]:
                    first += other
                wells.extend((layer_name, first.enlarged(0.7, 0.7), mirrored) for layer_name in well)
            cursor += GROUP_GAP

    def clash(column):
        x, _, net, mirrored = column
        for ox, _, onet, omirrored in risers:
            if split and omirrored != mirrored:
                continue
            apart = abs(ox - x)
            if apart < 0.42 and (onet != net or apart > 0.001):
                return True
        return False

    place(lower, False)
    place(upper, True)

    # lines packed from the left
    extent = {}
    for x, _, net, _ in risers:
        left, right = extent.get(net, (x, x))
        extent[net] = (min(left, x - 0.15), max(right, x + 0.15))
    if anchor:
        net, x = anchor
        extent[net] = (min(extent[net][0], x - 0.3), extent[net][1])
    extent = {net: (left, max(right, left + 0.8)) for net, (left, right) in extent.items()}
    lines, line = [], {}
    for net in sorted(extent, key=lambda net: extent[net][0]):
        free = [index for index, end in enumerate(lines) if end + pitch < extent[net][0]]
        if free:
            lines[free[0]] = extent[net][1]
        else:
            free = [len(lines)]
            lines.append(extent[net][1])
        line[net] = free[0]

    # lines that mostly serve the lower row go low, to keep risers short
    lean = [0.0] * len(lines)
    for _, _, net, mirrored in risers:
        lean[line[net]] += 1 if mirrored else -1
    order = sorted(range(len(lines)), key=lambda index: lean[index])
    track = {net: CHANNEL_EDGE + order.index(line[net]) * pitch for net in line}
    ceiling = CHANNEL_EDGE * 2 + (len(lines) - 1) * pitch
    for instance in raised:
        instance.transform(pya.DTrans(0, ceiling))
    for column in risers:
        if column[1] is not None:
            column[1] += ceiling if column[3] else 0
    for layer_name, area, mirrored in wells:
        area = area.moved(0, ceiling) if mirrored else area
        box(cell, layer_name, area.left, area.bottom, area.right, area.top)

    # risers, vias and tracks
    for x, y, net, mirrored in risers:
        low, high = sorted((y, track[net]))
        if split and mirrored:
            for name_of in ["Metal2", "Metal3"]:
                box(cell, name_of, x - 0.1, y - 0.36, x + 0.1, y + 0.36)
            for name_of in ["Via2", "Via3"]:
                box(cell, name_of, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            box(cell, "Metal4", x - 0.1, low - 0.145, x + 0.1, high + 0.145)
            box(cell, "Via3", x - 0.095, track[net] - 0.095, x + 0.095, track[net] + 0.095)
            continue
        box(cell, riser, x - 0.1, low - 0.145, x + 0.1, high + 0.145)
        box(cell, via, x - 0.095, track[net] - 0.095, x + 0.095, track[net] + 0.095)
    if split:
        DOWN[name] = [x for x, _, _, mirrored in risers if mirrored]
    spans = TRACKS.setdefault(name, {})
    for net, (left, right) in extent.items():
        y = track[net]
        box(cell, metal, left, y - 0.1, right, y + 0.1)
        spans[net] = (y, left, right)
        if net in ports:
            box(cell, metal + ".pin", left, y - 0.1, right, y + 0.1)
            cell.shapes(layer(metal + ".text")).insert(pya.DText(net, pya.DTrans(left + 0.1, y)))
    return cell


TRACKS = {}
PORTS = {}
DOWN = {}
SUPPLIES = {"VDD", "VSS", "VDDH"}


def draw(path, subckt, order=(), segment=SEGMENT, paired_core=False):
    ports, devices = read_subckt(path, subckt)
    rank = {name: index for index, name in enumerate(order)}
    devices.sort(key=lambda d: rank.get(d["name"], len(rank)))
    groups = {}
    if paired_core:
        names = {name for rows in TIERS for pair in rows[0] + rows[1] for name in pair}
        inside = [device for device in devices if device["name"] in names]
        devices = [device for device in devices if device["name"] not in names]
        drawn = [device for device in devices if device["model"] != "cparasitic"]
        part = paired(inside, set(ports) | {net for device in drawn for net in device["nets"]})
        part.name = "PAIRS"
        groups[("lv_nmos", "VSS")] = [part]
    for device in devices:
        label = "%s_%s" % (subckt, device["name"])
        if device["model"] in MOS_CELLS:
            part, bulk = mos(device, label)
        elif device["model"] == "rhigh":
            part, bulk = resistor(device, label, segment)
        elif device["model"] == "cap_cmim":
            part, bulk = mim(device, label)
        else:
            continue
        part.name = device["name"]
        groups.setdefault((part.kind, bulk), []).append(part)

    lower, upper = [], []
    thin = groups.get(("lv_nmos", "VSS"), []) + groups.get(("rhigh", "VSS"), [])
    thin += groups.get(("cmim", "VSS"), [])
    thin.sort(key=lambda part: rank.get(part.name, len(rank)))
    lower.append((None, [tap("ptap1", "VSS", subckt + "_lv_tap")] + thin))
    if ("hv_nmos", "VSS") in groups:
        lower.append((["TGO"], [tap("ptap1", "VSS", subckt + "_hv_tap")] + groups[("hv_nmos", "VSS")]))
    for (kind, bulk), parts in sorted(groups.items()):
        if kind.endswith("pmos"):
            well = ["NWell", "TGO"] if kind.startswith("hv") else ["NWell"]
            upper.append((well, [tap("ntap1", bulk, "%s_%s_%s_tap" % (subckt, kind, bulk))] + parts))
    PORTS[subckt] = ports
    return assemble(subckt, ports, lower, upper)


# ---------------------------------------------------------------------------
# Top level
# ---------------------------------------------------------------------------
# A block is reached by Via3 on its own port tracks, and the top level routes
# in Metal4 risers and Metal5 tracks over it, clear of the block's own
# Metal4 columns.
def block(inner, nets, label):
    cell = layout.create_cell(label)
    cell.insert(pya.DCellInstArray(inner.cell_index(), pya.DTrans()))
    terminals = []
    for port, net in zip(PORTS[inner.name], nets):
        y, left, right = TRACKS[inner.name][port]
        taken = DOWN.get(inner.name, []) + [other for other, _, _ in terminals]
        neighbours = [(oleft, oright) for other, (oy, oleft, oright) in TRACKS[inner.name].items()
                      if other != port and abs(oy - y) < 0.01]
        x = snap(left + 0.3)
        while any(abs(x - other) < 0.45 for other in taken):
            x = snap(x + 0.05)
        if x > right - 0.3 and any(oleft < x + 0.6 and oright > right for oleft, oright in neighbours):
            # a short port line with no free column is lengthened to the left
            x = snap(left + 0.25)
            while any(abs(x - other) < 0.45 for other in taken):
                x = snap(x - 0.05)
            if any(oright > x - 0.6 and oleft < left for oleft, oright in neighbours):
                raise RuntimeError("no column for %s of %s" % (port, inner.name))
            box(cell, "Metal3", x - 0.3, y - 0.1, left + 0.2, y + 0.1)
        elif x > right - 0.3:
            box(cell, "Metal3", right - 0.2, y - 0.1, x + 0.3, y + 0.1)
        box(cell, "Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        terminals.append((x, y, net))
    return Part(cell, terminals, inner.name)


def buffer(nets, label, standard):
    output, driven, supply, ground = nets
    cell = layout.create_cell(label)
    cell.insert(pya.DCellInstArray(standard.cell_index(), pya.DTrans()))
    terminals = [(1.95, 1.68, driven), (0.95, 1.68, output), (0.3, 0.0, ground), (1.45, 3.78, supply)]
    for x, y, _ in terminals:
        stack(cell, x, y, 1, 4)
    return Part(cell, terminals, "buffer")


def core(path, blocks):
    ports, devices = read_subckt(path, "detector_core")
    kit = pya.Layout()
    kit.read(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
    standard = layout.create_cell("sg13g2_buf_2")
    standard.copy_tree(kit.cell("sg13g2_buf_2"))
    lower, upper = [], []
    for device in devices:
        label = "detector_core_" + device["name"]
        if device["model"] == "sg13g2_buf_2":
            lower.append(buffer(device["nets"], label, standard))
        elif device["model"] == "comparator":
            lower.append(block(blocks["comparator"], device["nets"], label))
        elif device["model"] in blocks:
            upper.append(block(blocks[device["model"]], device["nets"], label))
    pair = next(d for d in read_subckt(path.replace("detector_core", "comparator"), "comparator")[1]
                if d["name"] == "XPREP")
    dummy = {"nets": ["VSS"] * 4, "model": pair["model"], "params": pair["params"]}
    ends = assemble("comparator_dummy", ["VSS"], [(None, [tap("ptap1", "VSS", "comparator_dummy_tap"),
                                                           mos(dummy, "comparator_dummy_pair")[0]])], [])
    PORTS[ends.name] = ["VSS"]
    lower = [block(ends, ["VSS"], "detector_core_dummy_left")] + lower
    lower.append(block(ends, ["VSS"], "detector_core_dummy_right"))
    cell = assemble("detector_core", ports, [(None, lower)], [(None, upper)], 4, GROUP_GAP, ("VSS", TIE),
                    TOP_PITCH)
    guard(cell)
    return cell


# Substrate ring round the shifter row, tied to the VSS track at TIE, left
# of every riser.
TIE = -3.0


def guard(cell):
    shifters = pya.DBox()
    for instance in cell.each_inst():
        if instance.dcplx_trans.is_mirror():
            shifters += instance.dbbox()
    width = 0.78
    ring = shifters.enlarged(1.5, 1.5)
    ring.left = TIE + width / 2
    sides = [(ring.left - width, ring.bottom - width, ring.width() + 2 * width, width),
             (ring.left - width, ring.top, ring.width() + 2 * width, width),
             (ring.left - width, ring.bottom, width, ring.height()),
             (ring.right, ring.bottom, width, ring.height())]
    for x, y, w, l in sides:
        pcell = layout.create_cell("ptap1", LIBRARY, {"w": "%.3fu" % w, "l": "%.3fu" % l})
        cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(snap(x), snap(y))))
    frame = ring.enlarged(width - 0.1, width - 0.1)
    box(cell, "Metal1", frame.left, frame.bottom, frame.right, frame.bottom + width - 0.2)
    box(cell, "Metal1", frame.left, frame.top - width + 0.2, frame.right, frame.top)
    box(cell, "Metal1", frame.left, frame.bottom, frame.left + width - 0.2, frame.top)
    box(cell, "Metal1", frame.right - width + 0.2, frame.bottom, frame.right, frame.top)
    top = snap(ring.bottom - width / 2)
    y = TRACKS[cell.name]["VSS"][0]
    stack(cell, TIE, top, 1, 4)
    box(cell, "Metal4", TIE - 0.1, y - 0.145, TIE + 0.1, top + 0.145)
    box(cell, "Via4", TIE - 0.095, y - 0.095, TIE + 0.095, y + 0.095)


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------
here = os.path.dirname(os.path.abspath(__file__))
cells = os.path.join(here, "..", "cells")
out = os.path.join(here, "..", "build", "layout")
os.makedirs(os.path.join(out, "schematic"), exist_ok=True)
for name in ["detector_core.sp", "comparator.sp", "level_shifter.sp"]:
    unwired(os.path.join(cells, name), os.path.join(out, "schematic"))

# The clear devices stand left of the pairs, on the side where OUT leaves.
comparator = draw(os.path.join(cells, "comparator.sp"), "comparator",
                  ["XRBIAS", "XBIAS", "XCLRN", "XCLRO", "PAIRS"], paired_core=True)

level_shifter = draw(os.path.join(cells, "level_shifter.sp"), "level_shifter",
                     ["XARMBN", "XARMDN", "XRSTART", "XCSTART", "XDISARM", "XARMED", "XPDB", "XPD",
                      "XCASB", "XCAS", "XKEEP", "XFBN", "XBBN"])
bias = draw(os.path.join(cells, "level_shifter.sp"), "cascode_bias", segment=50.0)
detector_core = core(os.path.join(cells, "detector_core.sp"),
                     {"comparator": comparator, "level_shifter": level_shifter, "cascode_bias": bias})

for top in [comparator, level_shifter, detector_core]:
    options = pya.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(os.path.join(out, top.name + ".gds"), options)
