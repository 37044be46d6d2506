import os
import re
from itertools import combinations

import pya

ROOT = os.environ.get("INT1_ROOT", ".")
OUT = os.path.join(ROOT, "build", "gds", "int1.gds")

# layers of the kit (number, datatype)
ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
V1, V2, V3, V4, TV1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M4: (50, 25)}

# probed inner nets, labelled under their flattened schematic names
PROBES = ["vgp", "vgn", "cmc", "xnet_tp", "xnet_tn", "xnet_bp", "xnet_bn"]
# virtual-ground side: its own spine right of the rows, so that it crosses no clock line
RIGHT = {"vgp", "vgn", "xnet_tp", "xnet_tn"}


# netlist

def um(text):
    scale = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
    found = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", text.strip().lower())
    if not found:
        raise ValueError(f"cannot read the size {text}")
    return float(found[1]) * scale.get(found[2], 1e6)


def read_spice(path, subckts):
    lines = []
    for raw in open(path):
        raw = raw.split(";")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    current = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".include":
            read_spice(os.path.join(os.path.dirname(path), words[1].strip("'\"")), subckts)
        elif head == ".subckt":
            current = subckts[words[1].lower()] = {"ports": [w.lower() for w in words[2:]], "elements": []}
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            values = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            plain = [w.lower() for w in words[1:] if "=" not in w]
            current["elements"].append({"name": head, "nodes": plain[:-1], "model": plain[-1], "values": values})
        elif current is not None:
            raise ValueError(f"{path}: cannot draw the element {line}")
    return subckts


def flatten(subckts, top):
    devices, undrawn = {}, []

    def walk(cell, prefix, nets):
        for element in subckts[cell]["elements"]:
            mapped = [nets.get(node, prefix + node) for node in element["nodes"]]
            path = prefix + element["name"]
            if element["model"] in subckts:
                child = subckts[element["model"]]
                walk(element["model"], path + "_", dict(zip(child["ports"], mapped)))
            elif element["model"] in ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd"):
                devices[path] = dict(element, nets=mapped, path=path)
            else:
                undrawn.append(f"{path} ({element['model']})")

    walk(top, "", {port: port for port in subckts[top]["ports"]})
    return devices, undrawn


SUBCKTS = read_spice(os.path.join(ROOT, "blocks", "int1.sp"), {})
DEVICES, UNDRAWN = flatten(SUBCKTS, "int1")
PORTS = SUBCKTS["int1"]["ports"]
placed = set()


def take(name):
    if name not in DEVICES:
        raise SystemExit(f"int1.py: the schematic has no device {name}")
    if name in placed:
        raise SystemExit(f"int1.py: {name} is drawn twice")
    placed.add(name)
    return DEVICES[name]


def matching(pattern):
    return sorted(name for name in DEVICES if re.fullmatch(pattern, name) and name not in placed)


# drawing

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("int1")
cells = {}


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


def pcell(name, params, x, y, rotation=0):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params)
        if cells[key] is None:
            raise SystemExit(f"int1.py: the kit has no PCell {name}")
    cell = cells[key]
    trans = pya.DCplxTrans(1, rotation, False, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def shapes_of(cell, trans, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return sorted({(b.left, b.bottom, b.right, b.top) for b in (trans * s.dbbox() for s in cell.shapes(index).each())})


def label(layer, text, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(pya.DText(text, x, y))


# trunks: vertical Metal3, one a net, joined by each channel's tracks
trunks = {}  # net: [x, ymin, ymax]
LEFT_ORDER = []


def trunk_at(net, y):
    entry = trunks[net]
    entry[1], entry[2] = min(entry[1], y), max(entry[2], y)
    return entry[0]


# track pitches: wide enough that the long parallel runs couple little
GATE_PITCH, STRIP_PITCH, CHANNEL_PITCH = 1.0, 1.0, 2.0


def apart(nets):
    """track order: the n and p halves of a differential pair on opposite sides of the others"""
    return sorted(nets, key=lambda n: (n.endswith("p"), not n.endswith("n"), n))


class Row:
    """Fingers on one line: a tap strip, gate tracks (Metal1) below, drain and source tracks (Metal2) above."""

    GAP = 0.62

    def __init__(self, kind, tap_net):
        self.kind, self.tap_net, self.items, self.res = kind, tap_net, [], []

    def finger(self, w, l, d, g, s):
        self.items.append(("mos", w, l, d, g, s))

    def device(self, name):
        one = take(name)
        d, g, s, _ = one["nets"]
        ng = int(one["values"].get("ng", "1"))
        for _ in range(ng):
            self.finger(um(one["values"]["w"]) / ng, um(one["values"]["l"]), d, g, s)

    def interleaved(self, a, b, dummy):
        """two devices of equal fingers, alternating, common centroid, a dummy finger at each end"""
        one, two = take(a), take(b)
        n = int(one["values"].get("ng", "1"))
        if int(two["values"].get("ng", "1")) != n or one["values"]["w"] != two["values"]["w"] or one["values"]["l"] != two["values"]["l"]:
            raise SystemExit(f"int1.py: {a} and {b} differ, so they cannot be interleaved")
        w, l = um(one["values"]["w"]) / n, um(one["values"]["l"])
        self.finger(w, l, dummy, dummy, dummy)
        for letter in centroid(n):
            d, g, s, _ = (one if letter == "A" else two)["nets"]
            self.finger(w, l, d, g, s)
        self.finger(w, l, dummy, dummy, dummy)

    def resistor(self, name, mirrored=False):
        one = take(name)
        a, b = one["nets"][:2]
        self.items.append(("res", um(one["values"]["w"]), um(one["values"]["l"]), *((b, a) if mirrored else (a, b))))

    def gate_nets(self):
        return apart({item[4] for item in self.items if item[0] == "mos"})

    def strip_nets(self):
        nets = set()
        for item in self.items:
            nets |= {item[3], item[5]} if item[0] == "mos" else {item[3], item[4]}
        return apart(nets)

    def height(self):
        tall = max((item[1] for item in self.items if item[0] == "mos"), default=1.0)
        return 2.0 + GATE_PITCH * len(self.gate_nets()) + 0.8 + tall + 1.0 + STRIP_PITCH * len(self.strip_nets()) + 0.8

    def draw(self, x0, y0):
        gates, strips = self.gate_nets(), self.strip_nets()
        gate_y = {net: y0 + 2.0 + GATE_PITCH * k for k, net in enumerate(gates)}
        ya = y0 + 2.0 + GATE_PITCH * max(len(gates) - 1, 0) + 0.8
        tall = max((item[1] for item in self.items if item[0] == "mos"), default=1.0)
        strip_y = {net: ya + tall + 1.0 + STRIP_PITCH * k for k, net in enumerate(strips)}
        reach = {net: [] for net in gates}
        sreach = {net: [] for net in strips}
        x = x0
        for item in self.items:
            if item[0] == "mos":
                _, w, l, d, g, s = item
                cell, trans = pcell("nmos" if self.kind == "n" else "pmos", {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": 1}, x, ya)
                metal = shapes_of(cell, trans, M1)
                poly = shapes_of(cell, trans, POLY)
                left, right = metal[0], metal[-1]
                for (x1, _, x2, y2), net in ((left, s), (right, d)):
                    xc, yt = (x1 + x2) / 2, strip_y[net]
                    box(M1, x1, y2 - 0.1, x2, yt)
                    box(M1, xc - 0.105, yt - 0.145, xc + 0.105, yt + 0.145)
                    square(V1, xc, yt, 0.095)
                    sreach[net].append(xc)
                px1, py1, px2, _ = poly[0]
                xc, yt = (px1 + px2) / 2, gate_y[g]
                box(POLY, px1, py1 + 0.05, px2, yt)
                square(POLY, xc, yt, 0.15)
                square(CONT, xc, yt, 0.08)
                reach[g].append(xc)
                x = max(b[2] for b in shapes_of(cell, trans, ACTIV)) + self.GAP
            else:
                _, w, l, a, b = item
                cell, trans = pcell("rppd", {"w": f"{w:.3f}u", "l": f"{l:.3f}u"}, x + l + 0.7, ya + 0.2, 90)
                pins = shapes_of(cell, trans, (8, 2))
                for (x1, y1, x2, y2), net in zip(pins, (a, b)):
                    xc, yt = (x1 + x2) / 2, strip_y[net]
                    box(M1, xc - 0.13, y1, xc + 0.13, yt)
                    box(M1, xc - 0.13, yt - 0.145, xc + 0.13, yt + 0.145)
                    square(V1, xc, yt, 0.095)
                    sreach[net].append(xc)
                x = x + l + 1.6 + self.GAP
        right = x
        # body: a tap strip along the row, and for pmos one well over it all
        tap = "ptap1" if self.kind == "n" else "ntap1"
        pcell(tap, {"w": f"{right - x0:.2f}u", "l": "1.0u"}, x0, y0)
        if self.kind == "p":
            box(NWELL, x0 - 0.5, y0 - 0.5, right + 0.5, ya + tall + 0.5)
            box(PSD, x0, ya - 0.3, right - self.GAP, ya + tall + 0.3)
        track(M1, self.tap_net, [x0 + 1.0], y0 + 0.5, 0.2)
        for net, xs in reach.items():
            track(M1, net, xs, gate_y[net], 0.13)
        for net, xs in sreach.items():
            track(M2, net, xs, strip_y[net], 0.12)
        return right


def track(layer, net, xs, y, half):
    """a horizontal track from its terminals to the net's trunk, if it has one; drawn at the end"""
    if net in trunks:
        trunk_at(net, y)
    tracks.append((layer, net, list(xs), y, half))


def stack(x, y, level):
    """vias from the track's metal to the Metal3 trunk"""
    if level == 1:
        square(V1, x, y, 0.095)
        square(M2, x, y, 0.2)
    if level <= 2:
        square(V2, x, y, 0.095)
    if level == 4:
        square(V3, x, y, 0.095)


tracks = []


def centroid(n):
    """the order of 2n fingers of A and B: at most two alike in a row, centroids as close as the count allows"""
    if n % 2 == 0:
        half = ["A" if k % 2 == 0 else "B" for k in range(n)]
        return half + half[::-1]
    best = None
    for chosen in combinations(range(2 * n), n):
        order = ["B"] * (2 * n)
        for k in chosen:
            order[k] = "A"
        if order[0] != "A" or "AAA" in "".join(order) or "BBB" in "".join(order):
            continue
        offset = abs(sum(chosen) - sum(set(range(2 * n)) - set(chosen)))
        runs = sum(order[k] == order[k + 1] for k in range(2 * n - 1))
        score = (offset, runs)
        if best is None or score < best[0]:
            best = (score, order)
    return best[1]


# rows, top down: switches (nmos, pmos), input pair, ota pmos, ota nmos

ota, net, cmfb = "xota_", "xnet_", "xnet_xcmfb_"
# first-stage outputs (d1n, d1p) and outputs nearest the spine, bias devices beyond
n_ota = Row("n", "vss")
for name in ("xm6a", "xm6b"):
    n_ota.device(ota + name)
n_ota.resistor(ota + "xrza")
n_ota.resistor(ota + "xrzb", mirrored=True)
n_ota.interleaved(ota + "xm4a", ota + "xm4b", "vss")
for name in ("xm8", "xm13", "xm16", "xm11", "xm14"):
    n_ota.device(ota + name)
n_ota.interleaved(ota + "xm3a", ota + "xm3b", "vss")

p_ota = Row("p", "vdd")
for name in ("xm9a", "xm9b"):
    p_ota.device(ota + name)
p_ota.interleaved(ota + "xm7a", ota + "xm7b", "vdd")
for name in ("xm9", "xm0", "xm10", "xm15", "xm12", "xm1"):
    p_ota.device(ota + name)

pair = Row("p", ota + "tail")
pair.interleaved(ota + "xm2a", ota + "xm2b", ota + "tail")

p_sw = Row("p", "vdd")
n_sw = Row("n", "vss")
for name in matching(cmfb + r"xm\d+[np]?"):
    (p_sw if DEVICES[name]["model"] == "sg13_lv_pmos" else n_sw).device(name)
for name in matching(net + r"xm[sd]\w+"):
    (p_sw if DEVICES[name]["model"] == "sg13_lv_pmos" else n_sw).device(name)
for name in matching(net + r"xmt\w+"):
    n_sw.device(name)

rows = [n_ota, p_ota, pair, p_sw, n_sw]

# capacitors: the common-centroid array, the miller and cmfb capacitors, on one channel of Metal4 tracks

UNIT = 18.2
PX, PY = UNIT + 1.2 + 10.5, 24.0
groups = {"P": matching(net + r"xc2p\d+"), "N": matching(net + r"xc2n\d+"),
          "p": matching(net + r"xc1p\d+"), "n": matching(net + r"xc1n\d+")}
# columns of the core, bottom row first; each group point-symmetric about the centre
CORE = [["P", "N", "P", "N"], ["p", "n", "p", "n"], ["N", "P", "N", "P"],
        ["P", "N", "P", "N"], ["n", "p", "n", "p"], ["N", "P", "N", "P"]]
# the group whose risers run left of each column; the right half mirrors the left
LEFT_GROUP = ["P", "p", "P", "N", "n", "N"]
counts = {g: sum(col.count(g) for col in CORE) for g in groups}
for g, names in groups.items():
    if len(names) != counts[g]:
        raise SystemExit(f"int1.py: the array holds {counts[g]} units of group {g}, the schematic {len(names)}")
    for name in names:
        if um(DEVICES[name]["values"]["w"]) != UNIT or um(DEVICES[name]["values"]["l"]) != UNIT:
            raise SystemExit(f"int1.py: {name} is not an {UNIT} um unit")
        take(name)
plates = {g: DEVICES[groups[g][0]]["nets"] for g in groups}

# in pairs a side, the second mirrored
singles = [ota + "xcca", ota + "xccb", cmfb + "xcsp", cmfb + "xcsn", cmfb + "xcrp", cmfb + "xcrn"]

rest = sorted(set(DEVICES) - placed - set(singles))
if rest:
    raise SystemExit(f"int1.py: the plan does not draw {', '.join(rest)}")

# every net that two places join gets a trunk
uses = {}
for index, row in enumerate(rows):
    for n in row.gate_nets():
        uses.setdefault(n, set()).add((index, "g"))
    for n in row.strip_nets():
        uses.setdefault(n, set()).add((index, "s"))
    uses.setdefault(row.tap_net, set()).add((index, "t"))
cap_nets = set()
for name in singles:
    cap_nets |= set(DEVICES[name]["nets"])
for g in groups:
    cap_nets |= set(plates[g])
cap_nets.add("vss")
for n in cap_nets:
    uses.setdefault(n, set()).add(("caps", "c"))
left = [n for n in apart(uses) if len(uses[n]) > 1 and n not in RIGHT]
right_nets = [n for n in apart(uses) if len(uses[n]) > 1 and n in RIGHT]

SPINE = 1.4
for k, n in enumerate(left):
    trunks[n] = [-SPINE * (k + 1), 1e9, -1e9]

x_rows = 2.0
ylevels = []
y = 0.0
for row in rows:
    ylevels.append(y)
    y += row.height()
y_caps = y + 2.0

for n in right_nets:
    trunks[n] = [None, 1e9, -1e9]

rights = [row.draw(x_rows, y0) for row, y0 in zip(rows, ylevels)]


# cap channel
chan_nets = apart(cap_nets)
chan_y = {n: y_caps + 1.0 + CHANNEL_PITCH * k for k, n in enumerate(chan_nets)}
cap_base = y_caps + 1.0 + CHANNEL_PITCH * len(chan_nets) + 2.0
creach = {n: [] for n in chan_nets}


def tm1_riser(x, y_from, n):
    """TopMetal1 down from a top plate, then TopVia1 and Via4 onto the net's Metal4 track"""
    yt = chan_y[n]
    box(TM1, x - 1.0, yt - 1.0, x + 1.0, y_from)
    square(TV1, x, yt, 0.21)
    square(M5, x, yt, 0.55)
    square(V4, x, yt, 0.095)
    creach[n].append(x)


def m5_riser(x, y_from, n):
    yt = chan_y[n]
    box(M5, x - 0.6, yt - 0.5, x + 0.6, y_from)
    square(V4, x, yt, 0.095)
    creach[n].append(x)


# array: 6 x 4 core in a ring of dummies, all plates of the dummies on vss
cols, nrows = len(CORE) + 2, len(CORE[0]) + 2
ax, ay = x_rows + 4.0, cap_base + 4.5
ring = []
for c in range(cols):
    for r in range(nrows):
        ux, uy = ax + c * PX, ay + r * PY
        pcell("cmim", {"w": f"{UNIT}u", "l": f"{UNIT}u"}, ux, uy)
        if c in (0, cols - 1) or r in (0, nrows - 1):
            box(M5, ux + 4.0, uy - 3.6, ux + UNIT - 4.0, uy)
            box(TM1, ux + 4.0, uy - 3.4, ux + UNIT - 4.0, uy + 1.0)
            for k in range(4):
                square(TV1, ux + 6.0 + 2.0 * k, uy - 2.7, 0.21)
            box(M4, ux + 3.0, uy + 3.0, ux + UNIT - 3.0, uy + UNIT - 3.0)
            for i in range(4):
                for j in range(4):
                    square(V4, ux + 4.0 + 3.4 * i, uy + 4.0 + 3.4 * j, 0.095)
            ring.append((ux, uy))
            continue
        g = CORE[c - 1][r - 1]
        leftside = g == LEFT_GROUP[c - 1]
        if leftside:
            box(TM1, ux - 0.6 - 1.0 - 2.0, uy + 7.0, ux + 1.0, uy + 11.0)
            box(M5, ux - 0.6 - 3.5 - 1.5, uy + 2.0, ux, uy + 6.0)
        else:
            box(TM1, ux + UNIT - 1.0, uy + 7.0, ux + UNIT + 0.6 + 1.0 + 2.0, uy + 11.0)
            box(M5, ux + UNIT, uy + 2.0, ux + UNIT + 0.6 + 3.5 + 1.5, uy + 6.0)

# column risers: TopMetal1 for the top plates, Metal5 for the bottom plates
for c in range(1, cols - 1):
    ux = ax + c * PX
    column = CORE[c - 1]
    lg = LEFT_GROUP[c - 1]
    rg = next(g for g in column if g != lg)
    highest = {g: ay + (max(r for r, h in enumerate(column) if h == g) + 1) * PY for g in (lg, rg)}
    tm1_riser(ux - 0.6 - 2.0, highest[lg] + 11.0, plates[lg][0])
    m5_riser(ux - 0.6 - 4.25, highest[lg] + 6.0, plates[lg][1])
    tm1_riser(ux + UNIT + 0.6 + 2.0, highest[rg] + 11.0, plates[rg][0])
    m5_riser(ux + UNIT + 0.6 + 4.25, highest[rg] + 6.0, plates[rg][1])

# dummy ring: Metal4 under every dummy, and one Metal5 riser to the vss track
x1, y1 = ax + UNIT / 2 - 1.0, ay + UNIT / 2 - 1.0
x2, y2 = ax + (cols - 1) * PX + UNIT / 2 + 1.0, ay + (nrows - 1) * PY + UNIT / 2 + 1.0
for bar in ((x1, y1, x2, y1 + 2.0), (x1, y2 - 2.0, x2, y2), (x1, y1, x1 + 2.0, y2), (x2 - 2.0, y1, x2, y2)):
    box(M4, *bar)
m5_riser(ax + UNIT / 2 - 6.0, ay - 3.6, "vss")
box(M5, ax + UNIT / 2 - 6.6, ay - 3.6, ax + 4.0, ay - 2.0)

array_right = ax + cols * PX

# the right spine: beyond the array and the rows that its trunks pass (switches and pair)
x_right = max(array_right, *rights[2:]) + 2.0
for k, n in enumerate(right_nets):
    trunks[n][0] = x_right + SPINE * k

# miller and cmfb capacitors, beyond the right spine
x = x_right + SPINE * len(right_nets) + 4.0
for k, name in enumerate(singles):
    one = take(name)
    side = um(one["values"]["w"])
    top_net, bottom_net = one["nets"][:2]
    pcell("cmim", {"w": one["values"]["w"], "l": one["values"]["l"]}, x + 0.6, cap_base + 0.6)
    near, far = x + 0.6 + 1.6, x + 0.6 + side - 1.2
    if k % 2:
        near, far = x + 0.6 + side - 1.6, x + 0.6 + 1.2
    tm1_riser(near, cap_base + 0.6 + 1.5, top_net)
    m5_riser(far, cap_base + 0.1, bottom_net)
    x += side + 1.2 + 4.0


for n in chan_nets:
    if creach[n]:
        track(M4, n, creach[n], chan_y[n], 0.2)
for layer, n, xs, yt, half in tracks:
    ends = list(xs)
    if n in trunks:
        ends.append(trunks[n][0])
        stack(trunks[n][0], yt, {M1: 1, M2: 2, M4: 4}[layer])
    box(layer, min(ends) - 0.3, yt - half, max(ends) + 0.3, yt + half)
for n, (tx, ya_, yb) in trunks.items():
    if yb >= ya_:
        box(M3, tx - 0.15, ya_ - 0.3, tx + 0.15, yb + 0.3)

# labels: ports and probed nets, on their trunk or their first track
for n in PORTS + PROBES:
    if n in trunks and trunks[n][2] >= trunks[n][1]:
        label(M3, n, trunks[n][0], (trunks[n][1] + trunks[n][2]) / 2)
    else:
        found = [t for t in tracks if t[1] == n]
        if not found:
            raise SystemExit(f"int1.py: the net {n} is drawn nowhere")
        layer, _, xs, yt, _ = found[0]
        label(layer, n, min(xs), yt)

if UNDRAWN:
    print("int1.py: not drawn (estimated wire loads of the schematic): " + ", ".join(UNDRAWN))
os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"int1.py: {len(placed)} devices, {len(trunks)} trunks, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um -> {OUT}")
