import os
import re
import sys

import pya

ROOT = os.environ.get("INT1_ROOT", ".")
OUT = os.path.join(ROOT, "build", "gds", "int1.gds")

# layers of the kit (number, datatype)
ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
V1, V2, V3, V4, TV1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M4: (50, 25)}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")

# probed inner nets, labelled under their flattened schematic names
PROBES = ["vgp", "vgn", "cmc", "xnet_tp", "xnet_tn", "xnet_bp", "xnet_bn"]
# virtual-ground side: the outermost trunks, so that no clock track crosses them
OUTER = {"vgp", "vgn", "xnet_tp", "xnet_tn"}
# mirror-symmetric about x = 0: the port pairs seed the twin of every net, the left half holds these
TWIN_PORTS = [("outp", "outn"), ("inp", "inn"), ("tinp", "tinn"), ("vrefp", "vrefn")]
LEFT = {"outp", "inp", "tinp", "vrefp", "vgp", "xnet_tp", "xnet_bp", "xota_d1n", "xota_e1n", "xota_ga",
        "xota_za", "xota_s3n", "xnet_xcmfb_rbp", "xnet_xcmfb_rtp"}


def fail(message):
    sys.stderr.write(f"int1.py: {message}\n")
    sys.exit(1)


# netlist

def um(text):
    scale = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
    found = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", text.strip().lower())
    if not found:
        fail(f"cannot read the size {text}")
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
            fail(f"{path}: cannot draw the element {line}")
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
            elif element["model"] in MOS + ("cap_cmim", "rppd"):
                devices[path] = dict(element, nets=mapped, path=path)
            else:
                undrawn.append(f"{path} ({element['model']})")

    walk(top, "", {port: port for port in subckts[top]["ports"]})
    return devices, undrawn


def mirror_images(devices, ports):
    """each net's twin and each device's mirror image, grown from the port pairs: two devices of one
    kind are twins where every known net of the one meets the other's net's twin"""
    twin = {port: port for port in ports}
    for a, b in TWIN_PORTS:
        twin[a], twin[b] = b, a
    partner = {}

    def orders(one):
        nets = one["nets"]
        return [nets, [nets[2], nets[1], nets[0], nets[3]]] if one["model"] in MOS else [nets]

    def fits(mine, theirs):
        return all((twin[a] == b) if a in twin else (b not in twin) for a, b in zip(mine, theirs))

    changed = True
    while changed:
        changed = False
        for name in sorted(devices):
            one = devices[name]
            if name in partner or all(twin.get(n, n) == n for n in one["nets"]):
                continue
            found = [(other, nets) for other in sorted(devices) if other != name and other not in partner
                     and devices[other]["model"] == one["model"] and devices[other]["values"] == one["values"]
                     for nets in orders(devices[other]) if fits(one["nets"], nets)]
            if not found or any(nets != found[0][1] for _, nets in found):
                continue
            other, nets = found[0]
            partner[name], partner[other] = other, name
            for a, b in zip(one["nets"], nets):
                twin[a], twin[b] = b, a
            changed = True
    for name in sorted(set(devices) - set(partner)):
        for n in devices[name]["nets"]:
            twin.setdefault(n, n)
        if any(twin[n] != n for n in devices[name]["nets"]):
            fail(f"{name} has no mirror image")
    for n, m in twin.items():
        if n != m and (n in LEFT) == (m in LEFT):
            fail(f"the twins {n} and {m} are not one a side")
    return twin, partner


SUBCKTS = read_spice(os.path.join(ROOT, "blocks", "int1.sp"), {})
DEVICES, UNDRAWN = flatten(SUBCKTS, "int1")
PORTS = SUBCKTS["int1"]["ports"]
TWIN, PARTNER = mirror_images(DEVICES, PORTS)
placed = set()


def side(n):
    return 0 if TWIN.get(n, n) == n else (-1 if n in LEFT else 1)


def take(name):
    if name not in DEVICES:
        fail(f"the schematic has no device {name}")
    if name in placed:
        fail(f"{name} is drawn twice")
    placed.add(name)
    return DEVICES[name]


def matching(pattern, model=None):
    return sorted(name for name in DEVICES if re.fullmatch(pattern, name) and name not in placed
                  and model in (None, DEVICES[name]["model"]))


def left_first(name):
    """a device and its mirror image, the one with more nets of the left half first"""
    other = PARTNER.get(name)
    if other is None:
        fail(f"{name} has no mirror image to draw")
    # the first terminal counts double, so that of two crossing twins the left one drives a left net
    score = lambda n: sum(side(net) * (2 if k == 0 else 1) for k, net in enumerate(DEVICES[n]["nets"]))
    return (other, name) if score(other) < score(name) else (name, other)


# drawing

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("int1")
cells = {}


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


def pcell_cell(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params)
        if cells[key] is None:
            fail(f"the kit has no PCell {name}")
    return cells[key]


def pcell(name, params, x, y, rotation=0):
    cell = pcell_cell(name, params)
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


# tracks: horizontal, drawn at the end from their terminals to their net's trunks
tracks = []  # (layer, net, xs, y, half, place)


def track(layer, net, xs, y, half, place, sides=(-1, 1)):
    tracks.append((layer, net, list(xs), y, half, place, sides))


def stack(x, y, level):
    """vias from the track's metal to the Metal3 trunk"""
    if level == 1:
        square(V1, x, y, 0.095)
        square(M2, x, y, 0.2)
    if level <= 2:
        square(V2, x, y, 0.095)
    if level == 4:
        square(V3, x, y, 0.095)


# track pitches: wide enough that the long parallel runs couple little
GATE_PITCH, STRIP_PITCH, CHANNEL_PITCH = 1.0, 1.0, 2.0


def order(nets):
    """track order: the left half's nets, the shared ones, then the right half's in mirrored order"""
    left = sorted(n for n in nets if side(n) < 0)
    right = [TWIN[n] for n in reversed(left) if TWIN[n] in nets]
    right += sorted(n for n in nets if side(n) > 0 and n not in right)
    return left + sorted(n for n in nets if side(n) == 0) + right


def mirrored(item):
    if item[0] == "mos":
        _, w, l, a, g, b = item
        return ("mos", w, l, TWIN[b], TWIN[g], TWIN[a])
    _, w, l, a, b = item
    return ("res", w, l, TWIN[b], TWIN[a])


def fingers(one):
    if one["model"] == "rppd":
        return [("res", um(one["values"]["w"]), um(one["values"]["l"]), *one["nets"][:2])]
    d, g, s, _ = one["nets"]
    ng = int(one["values"].get("ng", "1"))
    return [("mos", um(one["values"]["w"]) / ng, um(one["values"]["l"]), s, g, d)] * ng


def centroid(xs):
    """the letters of an interleaved half at finger centres xs (left of the axis); the other half is
    its mirror image, A for B, so A's centroid is sum(x of A) - sum(x of B) over n from the axis"""
    n, best = len(xs), None
    for code in range(2 ** n):
        letters = "".join("A" if code >> k & 1 else "B" for k in range(n))
        if "AAA" in letters or "BBB" in letters:
            continue
        offset = abs(sum(x if c == "A" else -x for x, c in zip(xs, letters))) / n
        runs = sum(letters[k] == letters[k + 1] for k in range(n - 1))
        score = (round(offset, 2), runs, letters)
        if best is None or score < best:
            best = score
    return best[2], best[0]


class Row:
    """Fingers on one line, mirror-symmetric about x = 0: a tap strip, gate tracks (Metal1) below,
    drain and source tracks (Metal2) above. half holds the left half, outer to inner."""

    GAP = 0.62

    def __init__(self, kind, tap_net):
        self.kind, self.tap_net, self.half, self.centre, self.groups = kind, tap_net, [], [], []
        self.resolved = None

    def twins(self, names):
        """devices with their mirror images; those that cross the axis (a net of each half) innermost"""
        pairs = []
        for name in names:
            if name in placed:
                continue
            a, b = left_first(name)
            take(a), take(b)
            crossing = any(side(n) > 0 for n in DEVICES[a]["nets"])
            pairs.append((crossing, a))
        for _, a in sorted(pairs):
            self.half.extend(fingers(DEVICES[a]))

    def interleaved(self, a, b):
        """twin devices interleaved in each half, common centroid, a dummy finger at each end of a half"""
        one, two = take(a), take(b)
        if PARTNER.get(a) != b:
            fail(f"{a} and {b} are not mirror images, so they cannot be interleaved")
        n = int(one["values"].get("ng", "1"))
        w, l = um(one["values"]["w"]) / n, um(one["values"]["l"])
        dummy = ("mos", w, l, self.tap_net, self.tap_net, self.tap_net)
        self.half.append(dummy)
        self.half.extend(("il", len(self.groups), k, w, l) for k in range(n))
        self.half.append(dummy)
        self.groups.append((fingers(one)[0], fingers(two)[0], a, b))

    def single(self, name):
        one = take(name)
        if any(side(n) for n in one["nets"]):
            fail(f"{name} is not its own mirror image, so it cannot sit on the axis")
        self.centre.extend(fingers(one))

    def measure(self, item):
        """(cell, rotation, left edge, width) of an item's body"""
        if item[0] == "il":
            item = ("mos", item[3], item[4])
        if item[0] == "res":
            cell = pcell_cell("rppd", {"w": f"{item[1]:.3f}u", "l": f"{item[2]:.3f}u"})
            bb = pya.DCplxTrans(1, 90, False, 0, 0) * cell.dbbox()
            return cell, 90, bb.left - 0.2, bb.width() + 0.4
        cell = pcell_cell("nmos" if self.kind == "n" else "pmos", {"w": f"{item[1]:.3f}u", "l": f"{item[2]:.3f}u", "ng": 1})
        bb = pya.DBox()
        for s in cell.shapes(layout.layer(*ACTIV)).each():
            bb += s.dbbox()
        return cell, 0, bb.left, bb.width()

    def resolve(self):
        """the whole row, left to right, with each interleaved half's letters chosen on its places"""
        if self.resolved:
            return self.resolved
        widths = [self.measure(item)[3] for item in self.half + self.centre]
        widths += widths[:len(self.half)][::-1]
        total = sum(widths) + self.GAP * (len(widths) - 1)
        xs, x = [], -total / 2
        for w in widths:
            xs.append(x + w / 2)
            x += w + self.GAP
        for index, (a, b, name_a, name_b) in enumerate(self.groups):
            places = [k for k, item in enumerate(self.half) if item[0] == "il" and item[1] == index]
            letters, offset = centroid([xs[k] for k in places])
            print(f"int1.py: {name_a}/{name_b} half {letters}, centroids {offset:.2f} um off the axis")
            for k, letter in zip(places, letters):
                self.half[k] = a if letter == "A" else b
        items = self.half + self.centre + [mirrored(item) for item in self.half[::-1]]
        self.resolved = items, total
        return self.resolved

    def terminals(self):
        """{net: sides} of the gates and of the drains and sources: -1 left half, 0 axis, 1 right half"""
        items, _ = self.resolve()
        halves = [-1] * len(self.half) + [0] * len(self.centre) + [1] * len(self.half)
        gates, strips = {}, {}
        for item, where in zip(items, halves):
            if item[0] == "mos":
                gates.setdefault(item[4], set()).add(where)
            for n in (item[3], item[5]) if item[0] == "mos" else (item[3], item[4]):
                strips.setdefault(n, set()).add(where)
        return gates, strips

    def nets(self):
        return tuple(slots(terms) for terms in self.terminals())

    def height(self):
        gates, strips = self.nets()
        tall = max((item[1] for item in self.half + self.centre if item[0] == "mos"), default=1.0)
        return 2.0 + GATE_PITCH * len(gates[0]) + 0.8 + tall + 1.0 + STRIP_PITCH * len(strips[0]) + 0.8

    def draw(self, y0, place):
        items, total = self.resolve()
        (gates, gate_cross), (strips, strip_cross) = self.nets()
        gate_y = levels(gates, y0 + 2.0, GATE_PITCH)
        ya = y0 + 2.0 + GATE_PITCH * max(len(gates) - 1, 0) + 0.8
        tall = max((item[1] for item in items if item[0] == "mos"), default=1.0)
        strip_y = levels(strips, ya + tall + 1.0, STRIP_PITCH)
        halves = [-1] * len(self.half) + [0] * len(self.centre) + [1] * len(self.half)
        reach, sreach = {}, {}
        x = -total / 2
        for item, where in zip(items, halves):
            cell, rotation, edge, width = self.measure(item)
            if item[0] == "mos":
                _, w, l, a, g, b = item
                cell, trans = pcell("nmos" if self.kind == "n" else "pmos", {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": 1}, x - edge, ya)
                metal = shapes_of(cell, trans, M1)
                poly = shapes_of(cell, trans, POLY)
                for (x1, _, x2, y2), net in ((metal[0], a), (metal[-1], b)):
                    xc, yt = (x1 + x2) / 2, strip_y[net, where]
                    box(M1, x1, y2 - 0.1, x2, yt)
                    box(M1, xc - 0.105, yt - 0.145, xc + 0.105, yt + 0.145)
                    square(V1, xc, yt, 0.095)
                    sreach.setdefault((net, yt), []).append(xc)
                px1, py1, px2, _ = poly[0]
                xc, yt = (px1 + px2) / 2, gate_y[g, where]
                box(POLY, px1, py1 + 0.05, px2, yt)
                square(POLY, xc, yt, 0.15)
                square(CONT, xc, yt, 0.08)
                reach.setdefault((g, yt), []).append(xc)
            else:
                _, w, l, a, b = item
                cell, trans = pcell("rppd", {"w": f"{w:.3f}u", "l": f"{l:.3f}u"}, x - edge, ya + 0.2, rotation)
                pins = shapes_of(cell, trans, (8, 2))
                for (x1, y1, x2, y2), net in zip(pins, (a, b)):
                    xc, yt = (x1 + x2) / 2, strip_y[net, where]
                    box(M1, xc - 0.13, y1, xc + 0.13, yt)
                    box(M1, xc - 0.13, yt - 0.145, xc + 0.13, yt + 0.145)
                    square(V1, xc, yt, 0.095)
                    sreach.setdefault((net, yt), []).append(xc)
            x += width + self.GAP
        edge = total / 2 + self.GAP / 2
        # body: a tap strip along the row, and for pmos one well over it all
        tap = "ptap1" if self.kind == "n" else "ntap1"
        pcell(tap, {"w": f"{2 * edge:.2f}u", "l": "1.0u"}, -edge, y0)
        if self.kind == "p":
            box(NWELL, -edge - 0.5, y0 - 0.5, edge + 0.5, ya + tall + 0.5)
            box(PSD, -total / 2, ya - 0.3, total / 2, ya + tall + 0.3)
        track(M1, self.tap_net, [-edge + 1.0, edge - 1.0], y0 + 0.5, 0.2, (place, "t"))
        cross_over(M1, 0.13, gate_cross, gate_y, reach, (place, "g"))
        cross_over(M2, 0.12, strip_cross, strip_y, sreach, (place, "s"))
        return edge + 0.5


def slots(terms):
    """track order of a row's nets, mirror-symmetric: a twin pair with terminals in both halves takes
    two tracks, low and high, the left twin low on the left and high on the right, its mirror image
    the reverse, so that each sees what the other sees; a pair kept each in its half shares one track"""
    nets = set(terms)
    cross = sorted(n for n in nets if side(n) < 0 and (1 in terms[n] or -1 in terms.get(TWIN[n], ())))
    flat = sorted(n for n in nets if side(n) < 0 and n not in cross)
    lone = sorted(n for n in nets if side(n) > 0 and TWIN[n] not in nets)
    shared = sorted(n for n in nets if side(n) == 0)
    order = [("lo", n) for n in cross] + [("pair", n) for n in flat] + [("one", n) for n in lone + shared]
    return order + [("hi", n) for n in reversed(cross)], cross


def levels(order, base, pitch):
    """{(net, half): y} for the slots"""
    y = {}
    for k, (kind, n) in enumerate(order):
        at = base + pitch * k
        if kind == "lo":
            y[n, -1] = y[TWIN[n], 1] = at
        elif kind == "hi":
            y[n, 1] = y[TWIN[n], -1] = at
        else:
            for where in (-1, 0, 1):
                y[n, where] = y[TWIN[n], where] = at
    return y


# a crossover's via stacks and jog layers, by the track's layer: the left twin's, then its mirror image's
JOGS = {M1: ([V1], M2, 0.2, [V1, V2], M3, 0.15), M2: ([V2], M3, 0.15, [V2, V3], M4, 0.2)}
PADS = {V1: M2, V2: M3}


def cross_over(layer, half, cross, y, reach, place):
    """tracks of a row; each crossing pair's two halves joined on the axis, the left twin by a jog one
    layer up, its mirror image two up, the outer pairs' jogs around the inner ones"""
    for k, n in enumerate(cross):
        c = 1.2 + 1.6 * (len(cross) - 1 - k)
        for twin_, x_in, vias, jog, width in ((n, c) + JOGS[layer][:3], (TWIN[n], c + 0.7) + JOGS[layer][3:]):
            yl, yr = y[twin_, -1], y[twin_, 1]
            ym = min(yl, yr)
            left = reach.pop((twin_, yl), [])
            right = reach.pop((twin_, yr), [])
            track(layer, twin_, left + [-x_in], yl, half, place, sides=(-1,))
            track(layer, twin_, right + [x_in], yr, half, place, sides=(1,))
            for xv, yv in ((-x_in, yl), (x_in, yr)):
                for via in vias:
                    square(via, xv, yv, 0.095)
                    if via in PADS and via is not vias[-1]:
                        square(PADS[via], xv, yv, 0.2)
            box(jog, -x_in - width, min(yl, ym) - width, -x_in + width, max(yl, ym) + width)
            box(jog, -x_in - width, ym - width, x_in + width, ym + width)
            box(jog, x_in - width, min(yr, ym) - width, x_in + width, max(yr, ym) + width)
    for (n, yt), xs in reach.items():
        track(layer, n, xs, yt, half, place)


# rows, bottom up: ota nmos, ota pmos, input pair, input chopper, switches (pmos, nmos)

ota, net, cmfb = "xota_", "xnet_", "xnet_xcmfb_"
# the loads alone, their long fingers the widest row, so that only their own trunks pass it
loads = Row("n", "vss")
loads.interleaved(ota + "xm3a", ota + "xm3b")
# cascodes outermost, then the second stage and the output chopper by the d1 nets
n_ota = Row("n", "vss")
n_ota.interleaved(ota + "xm4a", ota + "xm4b")
n_ota.twins([ota + "xrza", ota + "xm6a"])
n_ota.twins(matching(ota + r"xmco\w+", "sg13_lv_nmos"))
for name in matching(ota + r"xm\w+", "sg13_lv_nmos"):
    if name not in PARTNER:
        n_ota.single(name)

p_ota = Row("p", "vdd")
p_ota.interleaved(ota + "xm7a", ota + "xm7b")
p_ota.twins([ota + "xm9a"])
p_ota.twins(matching(ota + r"xmco\w+", "sg13_lv_pmos"))
for name in matching(ota + r"xm\w+", "sg13_lv_pmos"):
    if name not in PARTNER:
        p_ota.single(name)

pair = Row("p", ota + "tail")
pair.interleaved(ota + "xm2a", ota + "xm2b")

# input chopper beside the pair
chop = Row("n", "vss")
chop.twins(matching(ota + r"xmci\w+"))

p_sw = Row("p", "vdd")
p_sw.twins(matching(net + r"\w+", "sg13_lv_pmos"))
n_sw = Row("n", "vss")
n_sw.twins(matching(net + r"\w+", "sg13_lv_nmos"))

rows = [loads, n_ota, p_ota, pair, chop, p_sw, n_sw]

# capacitors: the common-centroid array, the miller and cmfb capacitors, on one channel of Metal4 tracks

UNIT = 18.2
PX, PY = UNIT + 1.2 + 10.5, 24.0
groups = {"P": matching(net + r"xc2p\d+"), "N": matching(net + r"xc2n\d+"),
          "p": matching(net + r"xc1p\d+"), "n": matching(net + r"xc1n\d+")}
SWAP = {"P": "N", "N": "P", "p": "n", "n": "p"}
# columns of the core, bottom row first; each group point-symmetric about the centre, and each
# column the mirror image of its opposite with the sides swapped
CORE = [["P", "N", "P", "N"], ["p", "n", "p", "n"], ["N", "P", "N", "P"],
        ["P", "N", "P", "N"], ["n", "p", "n", "p"], ["N", "P", "N", "P"]]
# the group whose risers run left of each column: the left half's, so that the right column mirrors it
LEFT_GROUP = ["P", "p", "P", "P", "p", "P"]
for c, column in enumerate(CORE):
    if [SWAP[g] for g in column] != CORE[len(CORE) - 1 - c]:
        fail(f"column {c} of the array is not the mirror image of its opposite")
counts = {g: sum(col.count(g) for col in CORE) for g in groups}
for g, names in groups.items():
    if len(names) != counts[g]:
        fail(f"the array holds {counts[g]} units of group {g}, the schematic {len(names)}")
    for name in names:
        if um(DEVICES[name]["values"]["w"]) != UNIT or um(DEVICES[name]["values"]["l"]) != UNIT:
            fail(f"{name} is not an {UNIT} um unit")
        take(name)
plates = {g: DEVICES[groups[g][0]]["nets"] for g in groups}
for g in "Pp":
    if [TWIN[n] for n in plates[g]] != plates[SWAP[g]] or side(plates[g][0]) >= 0:
        fail(f"the array's group {g} is not the left twin of group {SWAP[g]}")

# beside the array, nearest first, each with its mirror image on the other side
singles = [left_first(name) for name in (ota + "xcca", cmfb + "xcsp", cmfb + "xcrp")]
for pair_ in singles:
    for name in pair_:
        take(name)

rest = sorted(set(DEVICES) - placed)
if rest:
    fail(f"the plan does not draw {', '.join(rest)}")

y = 0.0
spans = []  # (bottom, top, half width) of each row
for index, row in enumerate(rows):
    spans.append((y, y + row.height(), row.draw(y, index)))
    y = spans[-1][1]
y_caps = y + 2.0

cap_nets = {"vss"}
for pair_ in singles:
    for name in pair_:
        cap_nets |= set(DEVICES[name]["nets"][:2])
for g in groups:
    cap_nets |= set(plates[g])
chan_nets = order(cap_nets)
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


# array: 6 x 4 core in a ring of dummies, all plates of the dummies on vss, centred on the axis
cols, nrows = len(CORE) + 2, len(CORE[0]) + 2
ax, ay = -((cols - 1) * PX + UNIT) / 2, cap_base + 4.5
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

# dummy ring: Metal4 under every dummy, and a Metal5 riser a side to the vss track
x1, y1 = ax + UNIT / 2 - 1.0, ay + UNIT / 2 - 1.0
x2, y2 = ax + (cols - 1) * PX + UNIT / 2 + 1.0, ay + (nrows - 1) * PY + UNIT / 2 + 1.0
for bar in ((x1, y1, x2, y1 + 2.0), (x1, y2 - 2.0, x2, y2), (x1, y1, x1 + 2.0, y2), (x2 - 2.0, y1, x2, y2)):
    box(M4, *bar)
for mirror in (1, -1):
    m5_riser(mirror * (ax + UNIT / 2 - 6.0), ay - 3.6, "vss")
    box(M5, mirror * (ax + UNIT / 2 - 6.6), ay - 3.6, mirror * (ax + 4.0), ay - 2.0)

# miller and cmfb capacitors beside the array, the left twin left, its mirror image right
x = ax - 0.6 - 3.5 - 1.5 - 4.0
for a, b in singles:
    one = DEVICES[a]
    size = um(one["values"]["w"])
    x -= size + 1.2
    for mirror, name in ((1, a), (-1, b)):
        top_net, bottom_net = DEVICES[name]["nets"][:2]
        left = x if mirror == 1 else -x - size - 1.2
        pcell("cmim", {"w": one["values"]["w"], "l": one["values"]["l"]}, left + 0.6, cap_base + 0.6)
        near, far = mirror * (x + 0.6 + 1.6), mirror * (x + 0.6 + size - 1.2)
        tm1_riser(near, cap_base + 0.6 + 1.5, top_net)
        m5_riser(far, cap_base + 0.1, bottom_net)
    x -= 4.0

for n in chan_nets:
    if creach[n]:
        track(M4, n, creach[n], chan_y[n], 0.2, ("caps", "c"))

# trunks: vertical Metal3 on two mirrored spines, one a net that two places join; a net of one half
# on its own side, a shared net on both. each trunk as near the axis as the rows that it passes allow,
# outside those placed before it where they overlap: the virtual-ground side last
uses, reach_y = {}, {}
for _, n, _, yt, _, where, _ in tracks:
    uses.setdefault(n, set()).add(where)
    reach_y.setdefault(n, []).append(yt)
keys = sorted({n if side(n) <= 0 else TWIN[n] for n in uses if len(uses[n]) > 1}, key=lambda n: (n in OUTER or TWIN[n] in OUTER, n))
SPINE = 1.4
trunks = {}  # net: [[x, ymin, ymax], ...]
taken = []  # (ymin, ymax, x)
for n in keys:
    ys = reach_y[n] + reach_y.get(TWIN[n], [])
    lo, hi = min(ys) - 1.0, max(ys) + 1.0
    offset = max([half for bottom, top, half in spans if bottom <= hi and top >= lo], default=0.0) + 1.0 + SPINE
    for other_lo, other_hi, x in taken:
        if other_lo <= hi and other_hi >= lo:
            offset = max(offset, x + SPINE)
    taken.append((lo, hi, offset))
    if side(n) == 0:
        trunks[n] = [[-offset, 1e9, -1e9], [offset, 1e9, -1e9]]
    else:
        trunks[n] = [[-offset, 1e9, -1e9]]
        trunks[TWIN[n]] = [[offset, 1e9, -1e9]]

for layer, n, xs, yt, half, _, sides in tracks:
    ends = list(xs)
    for trunk in trunks.get(n, []):
        if (-1 if trunk[0] < 0 else 1) not in sides:
            continue
        ends.append(trunk[0])
        trunk[1], trunk[2] = min(trunk[1], yt), max(trunk[2], yt)
        stack(trunk[0], yt, {M1: 1, M2: 2, M4: 4}[layer])
    box(layer, min(ends) - 0.3, yt - half, max(ends) + 0.3, yt + half)
for n, entries in trunks.items():
    for tx, ya_, yb in entries:
        if yb >= ya_:
            box(M3, tx - 0.15, ya_ - 0.3, tx + 0.15, yb + 0.3)

# labels: ports and probed nets, on their (left) trunk or their first track
for n in PORTS + PROBES:
    if n in trunks and trunks[n][0][2] >= trunks[n][0][1]:
        tx, ya_, yb = trunks[n][0]
        label(M3, n, tx, (ya_ + yb) / 2)
    else:
        found = [t for t in tracks if t[1] == n]
        if not found:
            fail(f"the net {n} is drawn nowhere")
        layer, _, xs, yt, _, _, _ = found[0]
        label(layer, n, min(xs), yt)

if UNDRAWN:
    print("int1.py: not drawn (estimated wire loads of the schematic): " + ", ".join(UNDRAWN))
os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"int1.py: {len(placed)} devices, {len(trunks)} trunks, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um -> {OUT}")
