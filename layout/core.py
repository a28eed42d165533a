import itertools
import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(KIT, "python"))
sys.path.insert(0, os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICKOX = (44, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# DIMENSIONS (nm)
CNT = 160
VIA = 190
STUB = 210            # Metal1 stub, wide enough to land a Via1
BAR_TOP = -180        # gate poly bar, under the Activ
BAR_BOTTOM = -550
FOOT = 800            # Activ bottom to the first track
TRACK = 240
PITCH = 500
TRACK_GAP = 700       # between two intervals on one track
MARGIN = 700          # last track to the next row
GAP_MOS = 500
GAP_TAP = 700
GAP_SEGMENT = 1000
GAP_WELL = 3100       # Activ to Activ across wells of different nets: 1.8 um of PWell
WELL_OVER = 620
TAP_W = 450
RING_GAP = 500
RING = RING_GAP + TAP_W
STRAP_GAP = 1500      # a capacitor's two straps

# high-impedance nets, which get their wires away from the others
QUIET = set()
# nets whose tracks lie next to their rows and whose trunks are placed first, in this order
NEAR = []


def um(value):
    return int(round(value * 1000))


# NETLIST
def read_subckts(path):
    lines = []
    for raw in open(path):
        raw = raw.split(";")[0].rstrip()
        if not raw or raw.startswith("*"):
            continue
        if raw.startswith("+"):
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    subckts, body = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            body = subckts[words[1]] = {"ports": words[2:], "items": []}
        elif words[0].lower() == ".ends":
            body = None
        elif body is not None and words[0][0] in "Xx":
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            body["items"].append((words[0], nodes[:-1], nodes[-1], params))
    return subckts


def flatten(subckts, name, nets=None, prefix=""):
    cell = subckts[name]
    nets = nets or {p: p for p in cell["ports"]}
    devices = {}
    for inst, nodes, model, params in cell["items"]:
        mapped = [nets.get(n, prefix + n) for n in nodes]
        if model in subckts:
            inner = dict(zip(subckts[model]["ports"], mapped))
            devices.update(flatten(subckts, model, inner, prefix + inst + "."))
        else:
            devices[prefix + inst] = (model, mapped, params)
    return devices


# CANVAS
class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("core")
        self.cells = {}

    def box(self, layer, x0, y0, x1, y1):
        shapes = self.top.shapes(self.layout.layer(*layer))
        shapes.insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def cut(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def label(self, layer, x, y, text):
        self.top.shapes(self.layout.layer(*layer)).insert(db.Text(text, x, y))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    def place(self, cell, x, y, rotation=0):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, False, x, y)))

    def shapes(self, cell, layer):
        return [s.shape().bbox() for s in cell.begin_shapes_rec(self.layout.layer(*layer))]


# ELEMENTS
class Element:
    well = None
    name = None

    def __init__(self, width, height):
        self.width = width
        self.height = height
        self.pins = []
        self.x = 0
        self.y = 0


class Mos(Element):
    def __init__(self, canvas, model, nets, params):
        kind = "pmosHV" if "pmos" in model else "nmosHV"
        shape = {"w": params["w"], "l": params["l"], "ng": params.get("ng", "1")}
        self.cell = canvas.pcell(kind, shape)
        active = max(canvas.shapes(self.cell, ACTIV), key=lambda b: b.area())
        super().__init__(active.width(), active.height())
        drain, gate, source, bulk = nets
        self.well = bulk if kind == "pmosHV" else None
        self.offset = -active.left
        strips = [b for b in canvas.shapes(self.cell, METAL1) if b.height() == active.height()]
        self.strips = sorted(strips, key=lambda b: b.left)
        self.fingers = sorted({(b.left, b.right) for b in canvas.shapes(self.cell, GATPOLY)})
        self.nets = [source if i % 2 == 0 else drain for i in range(len(self.strips))]
        self.gate = gate

    def locate(self):
        x0 = self.x + self.offset
        self.xg = x0 + sum(self.fingers[0]) // 2
        self.pins = [(self.gate, self.xg, self.y - 270)]
        self.pins += [(net, x0 + s.center().x, self.y + s.bottom)
                      for net, s in zip(self.nets, self.strips)]

    def draw(self, canvas):
        x0 = self.x + self.offset
        canvas.place(self.cell, x0, self.y)
        canvas.box(GATPOLY, x0 + self.fingers[0][0], self.y + BAR_BOTTOM, x0 + self.fingers[-1][1],
                   self.y + BAR_TOP)
        canvas.box(CONT, self.xg - CNT // 2, self.y - 480, self.xg + CNT // 2, self.y - 320)
        canvas.box(METAL1, self.xg - STUB // 2, self.y - 530, self.xg + STUB // 2, self.y - 270)


class Tap(Element):
    def __init__(self, net, height):
        super().__init__(TAP_W, height)
        self.net = net
        self.well = None if net == "VSS" else net

    def locate(self):
        self.pins = [(self.net, self.x + self.width // 2, self.y + 20)]

    def draw(self, canvas):
        draw_tap(canvas, self.x, self.y, self.x + self.width, self.y + self.height, self.well is None)


class Resistor(Element):
    # An odd number of bends brings both heads to the bottom. A straight one is laid on its side.
    def __init__(self, canvas, model, nets, params):
        bends = int(params.get("b", "0"))
        self.cell = canvas.pcell(model, {"w": params["w"], "l": params["l"], "b": str(bends)})
        heads = sorted(canvas.shapes(self.cell, METAL1), key=lambda b: (b.bottom, b.left))
        self.frame = self.cell.bbox()
        self.upright = bends % 2 == 1
        if self.upright:
            self.heads = sorted(heads[:2], key=lambda b: b.left)
            super().__init__(self.frame.width(), self.frame.top)
        else:
            self.heads = [heads[0], heads[-1]]
            super().__init__(self.frame.height(), self.frame.width())
        self.nets = nets[:2]

    def origin(self):
        if self.upright:
            return self.x - self.frame.left, self.y
        return self.x + self.frame.top, self.y - self.frame.left

    def locate(self):
        x, y = self.origin()
        if self.upright:
            self.pins = [(net, x + h.center().x, y + h.bottom) for net, h in zip(self.nets, self.heads)]
        else:
            self.pins = [(net, x - h.center().y, y + h.left) for net, h in zip(self.nets, self.heads)]

    def draw(self, canvas):
        x, y = self.origin()
        canvas.place(self.cell, x, y, rotation=0 if self.upright else 1)


def draw_tap(canvas, x0, y0, x1, y1, substrate, contacts=True):
    canvas.box(ACTIV, x0, y0, x1, y1)
    if substrate:
        canvas.box(PSD, x0 - 30, y0 - 30, x1 + 30, y1 + 30)
    if not contacts:
        return
    canvas.box(METAL1, x0 + 70, y0 + 20, x1 - 70, y1 - 20)
    horizontal = x1 - x0 > y1 - y0
    length = (x1 - x0 if horizontal else y1 - y0) - 300
    count = max(1, (length + 180) // 340)
    start = (x0 if horizontal else y0) + 150 + (length - (count * 340 - 180)) // 2
    for i in range(count):
        a = start + i * 340
        if horizontal:
            yc = (y0 + y1) // 2
            canvas.box(CONT, a, yc - CNT // 2, a + CNT, yc + CNT // 2)
        else:
            xc = (x0 + x1) // 2
            canvas.box(CONT, xc - CNT // 2, a, xc + CNT // 2, a + CNT)


# SEGMENTS AND ROWS
class Segment:
    def __init__(self, elements, ring=None):
        self.elements = elements
        self.ring = ring
        self.pmos = any(e.well for e in elements)
        self.height = max(e.height for e in elements)
        margin = RING if ring else 0
        x = margin
        for previous, element in zip([None] + elements, elements):
            if previous is not None:
                if element.well != previous.well:
                    x += GAP_WELL
                elif isinstance(element, Tap) or isinstance(previous, Tap):
                    x += GAP_TAP
                else:
                    x += GAP_MOS
            element.x = x
            x += element.width
        self.width = x + margin
        self.left = 0

    def place(self, x):
        for element in self.elements:
            element.x += x - self.left
        self.left = x

    def locate(self, y):
        self.y = y
        for element in self.elements:
            element.y = y
            element.locate()
        self.ring_bottom = y + BAR_BOTTOM - RING
        self.pins = [p for e in self.elements for p in e.pins]
        if self.ring:
            self.pins.append((self.ring, self.left + TAP_W // 2, self.ring_bottom + 20))

    def draw(self, canvas):
        for element in self.elements:
            element.draw(canvas)
        if self.pmos:
            self.draw_wells(canvas)
            self.draw_implant(canvas)
        if self.ring:
            self.draw_ring(canvas)

    def draw_wells(self, canvas):
        groups = []
        for element in self.elements:
            if groups and groups[-1][0] == element.well:
                groups[-1][2] = element.x + element.width
            else:
                groups.append([element.well, element.x, element.x + element.width])
        extra = RING if self.ring else 0
        for _, left, right in groups:
            canvas.box(NWELL, left - extra - WELL_OVER, self.y + BAR_BOTTOM - extra - WELL_OVER,
                       right + extra + WELL_OVER, self.y + self.height + extra + WELL_OVER)

    def draw_implant(self, canvas):
        # one pSD over each run of PMOS, so that no narrow pSD gap is left between devices
        runs = []
        for element in self.elements:
            if runs and isinstance(element, Mos) and isinstance(runs[-1][-1], Mos) \
                    and runs[-1][-1].well == element.well:
                runs[-1].append(element)
            else:
                runs.append([element])
        for run in runs:
            if isinstance(run[0], Mos):
                canvas.box(PSD, run[0].x - 180, self.y - 400,
                           run[-1].x + run[-1].width + 180, self.y + self.height + 400)

    def draw_ring(self, canvas):
        substrate = not self.pmos
        left, right = self.left, self.left + self.width
        bottom = self.ring_bottom
        top = self.y + self.height + RING
        draw_tap(canvas, left, bottom, left + TAP_W, top, substrate)
        draw_tap(canvas, right - TAP_W, bottom, right, top, substrate)
        draw_tap(canvas, left + TAP_W, top - TAP_W, right - TAP_W, top, substrate)
        canvas.box(METAL1, left + 70, top - TAP_W + 20, right - 70, top - 20)

        # The stubs cross the bottom side, so it gets short Metal1 islands over single contacts
        # in the gaps between stubs: a tie's Activ may reach at most 6 um beyond its last contact.
        draw_tap(canvas, left + TAP_W, bottom, right - TAP_W, bottom + TAP_W, substrate, contacts=False)
        stubs = sorted(x for _, x, _ in self.pins if x > left + TAP_W)
        edges = [left + TAP_W] + stubs + [right - TAP_W]
        last = left
        yc = bottom + TAP_W // 2
        for a, b in zip(edges, edges[1:]):
            x = (a + b) // 2
            if b - a >= STUB + 2 * 180 + 160 and x - last >= 3000:
                canvas.box(CONT, x - CNT // 2, yc - CNT // 2, x + CNT // 2, yc + CNT // 2)
                canvas.box(METAL1, x - 80, yc - 290, x + 80, yc + 290)
                last = x


class Row:
    def __init__(self, segments):
        self.segments = segments
        self.pmos = any(s.pmos for s in segments)
        self.ring = any(s.ring for s in segments)
        self.height = max(s.height for s in segments)
        x = 0
        for previous, segment in zip([None] + segments, segments):
            if previous is not None:
                x += GAP_WELL if previous.pmos or segment.pmos else GAP_SEGMENT
            segment.place(x)
            x += segment.width
        self.width = x

    def move(self, dx):
        for segment in self.segments:
            segment.place(segment.left + dx)

    def below(self):
        return max(-BAR_BOTTOM + (RING if s.ring else 0) + (WELL_OVER if s.pmos else 0)
                   for s in self.segments)

    def above(self):
        return max((RING if s.ring else 0) + (WELL_OVER if s.pmos else 0) for s in self.segments)

    def foot(self):
        return FOOT + (RING if self.ring else 0)

    def locate(self, y):
        self.y = y
        for segment in self.segments:
            segment.locate(y)
        self.pins = [p for s in self.segments for p in s.pins]

    def draw(self, canvas):
        for segment in self.segments:
            segment.draw(canvas)


def clearance(upper, lower):
    if upper.pmos and lower.pmos:
        return 1800
    if upper.pmos or lower.pmos:
        return 700
    return 400


# ROUTING
def rank(net):
    return NEAR.index(net) if net in NEAR else len(NEAR)


def assign_tracks(intervals):
    # A quiet net has a track of its own with an empty track on each side.
    ends, assigned, alone = [], {}, set()
    for net, (left, right) in sorted(intervals.items(), key=lambda item: (rank(item[0]), item[1])):
        for index, end in enumerate(ends):
            if net not in QUIET and index not in alone and left >= end + TRACK_GAP:
                ends[index] = right
                assigned[net] = index
                break
        else:
            ends.append(right)
            assigned[net] = len(ends) - 1
            if net in QUIET:
                alone.add(len(ends) - 1)
    offsets, level = [], 0
    for index in range(len(ends)):
        if index in alone and index > 0:
            level += PITCH
        offsets.append(level)
        level += 2 * PITCH if index in alone else PITCH
    return assigned, offsets


def choose_trunks(spans, wanted):
    # a quiet net's trunk keeps the columns beside it free
    columns, trunks = {}, {}
    for net in sorted(spans, key=lambda n: (rank(n), spans[n][0] - spans[n][1])):
        low, high = spans[net]
        base = int(round(wanted[net] / PITCH))
        reach = (-1, 0, 1) if net in QUIET else (0,)
        for step in itertools.count():
            column = base + (step + 1) // 2 * (1 if step % 2 else -1)
            if all(high < a or low > b for side in reach for a, b in columns.get(column + side, [])):
                for side in reach:
                    columns.setdefault(column + side, []).append((low, high))
                trunks[net] = column * PITCH
                break
    return trunks


def route(canvas, rows, ports, anchors):
    # An anchor is a row whose channel a net's trunk must reach with no pin there (a
    # capacitor's strap).
    channels = {}
    for index, row in enumerate(rows):
        row.locate(0)
        for net, x, _ in row.pins:
            channels.setdefault(net, {}).setdefault(index, []).append(x)
    for net in ports:
        if net not in channels:
            raise SystemExit(f"port {net} has no pin in the layout")
    for net, where in channels.items():
        if sum(len(xs) for xs in where.values()) < 2 and net not in ports:
            raise SystemExit(f"net {net} has a single pin")

    spans, wanted = {}, {}
    for net, where in channels.items():
        if len(where) > 1 or net in ports or net in anchors:
            reach = list(where) + anchors.get(net, [])
            spans[net] = (min(reach), max(reach))
            xs = sorted(x for xs in where.values() for x in xs)
            wanted[net] = xs[len(xs) // 2]
    trunks = choose_trunks(spans, wanted)

    plans = []
    for index in range(len(rows)):
        intervals = {}
        for net, where in channels.items():
            if index in where:
                xs = where[index] + ([trunks[net]] if net in trunks else [])
                intervals[net] = (min(xs) - 450, max(xs) + 450)
        plans.append((intervals,) + assign_tracks(intervals))

    # Rows go from the top down, each channel under its row. The rows of an array lie at one
    # pitch, so that a centroid between them stays where the table puts it.
    pitches = []
    for index in range(len(rows) - 1):
        row, lower, offsets = rows[index], rows[index + 1], plans[index][2]
        depth = row.foot() + (offsets[-1] if offsets else 0) + MARGIN + (RING if lower.ring else 0)
        pitches.append(lower.height + max(depth, row.below() + clearance(row, lower) + lower.above()))
    for array in {row.array for row in rows} - {None}:
        inside = [i for i in range(len(rows) - 1) if rows[i].array == rows[i + 1].array == array]
        for i in inside:
            pitches[i] = max(pitches[j] for j in inside)
    bottom = -rows[0].height
    levels = []
    for index, row in enumerate(rows):
        row.locate(bottom)
        levels.append([row.y - row.foot() - offset for offset in plans[index][2]])
        row.draw(canvas)
        bottom -= pitches[index] if index < len(pitches) else 0

    landings = {}
    for index, row in enumerate(rows):
        intervals, assigned, _ = plans[index]
        for net, x, end in row.pins:
            yt = levels[index][assigned[net]]
            canvas.box(METAL1, x - STUB // 2, yt, x + STUB // 2, end)
            canvas.cut(VIA1, x, yt, VIA)
            canvas.box(METAL1, x - STUB // 2, yt - 155, x + STUB // 2, yt + 155)
        for net, (left, right) in intervals.items():
            yt = levels[index][assigned[net]]
            canvas.box(METAL2, left + 100, yt - TRACK // 2, right - 100, yt + TRACK // 2)
            if net in trunks:
                x = trunks[net]
                canvas.cut(VIA2, x, yt, VIA)
                canvas.box(METAL2, x - 150, yt - TRACK // 2, x + 150, yt + TRACK // 2)
                landings.setdefault(net, []).append(yt)
    for net, ys in landings.items():
        x = trunks[net]
        canvas.box(METAL3, x - TRACK // 2, min(ys) - 350, x + TRACK // 2, max(ys) + 350)
        if net in ports:
            canvas.box(METAL3_PIN, x - TRACK // 2, max(ys) - 150, x + TRACK // 2, max(ys) + 150)
            canvas.label(METAL3_PIN, x, max(ys), net)
    tops = [row.y - row.foot() for row in rows]
    return trunks, {net: (min(ys), max(ys)) for net, ys in landings.items()}, tops


# CAPACITORS
def draw_capacitor(canvas, params, nets, trunks, spans, x, strap):
    # Laid over the rows: the top plate drops through TopVia1 and a Metal4 strap onto its
    # net's trunk, the bottom plate through a Metal5 tab and a second strap onto the other
    # trunk. Both straps lie under the plate's lower left corner, in the channel given.
    cell = canvas.pcell("cmim", {"w": params["w"], "l": params["l"]})
    x -= cell.bbox().left
    y = strap + 2800
    canvas.place(cell, x, y)

    xt = x + 3000
    canvas.box(TOPMETAL1, xt - 1000, strap - 900, xt + 1000, y + 1500)
    canvas.cut(TOPVIA1, xt, strap, 420)
    canvas.cut(METAL5, xt, strap, 1000)
    xb = x + 8000
    canvas.box(METAL5, xb - 500, strap - STRAP_GAP - 500, xb + 500, y)
    for xs, ys, net in ((xt, strap, nets[0]), (xb, strap - STRAP_GAP, nets[1])):
        canvas.cut(VIA4, xs, ys, VIA)
        canvas.cut(METAL4, xs, ys, 310)
        xn = trunks[net]
        canvas.box(METAL4, min(xs, xn) - 155, ys - 155, max(xs, xn) + 155, ys + 155)
        canvas.cut(VIA3, xn, ys, VIA)
        canvas.cut(METAL3, xn, ys, 310)
        low, high = spans[net]
        canvas.box(METAL3, xn - TRACK // 2, min(low - 350, ys), xn + TRACK // 2, max(high + 350, ys))
    return cell.bbox().moved(x, y)


# PARTS
# A table lists rows and arrays. A row is a list of segments, an array ("array", rows) the rows
# of matched devices. A segment is (ring net or None, items). An item is an instance name,
# ("dummy", instance it copies, rail), ("bent", instance, bends) or ("tap", net, height in um).
def build_rows(canvas, devices, prefix, table):
    rows = []
    for number, entry in enumerate(table):
        array = f"{prefix}{number}" if entry[0] == "array" else None
        for segments in entry[1] if array else [entry]:
            built = []
            for ring, items in segments:
                elements = []
                for item in items:
                    if isinstance(item, tuple) and item[0] == "dummy":
                        model, _, params = DEVICES[prefix + item[1]]
                        elements.append(Mos(canvas, model, [item[2]] * 4, params))
                    elif isinstance(item, tuple) and item[0] == "bent":
                        model, nets, params = devices.pop(prefix + item[1])
                        elements.append(Resistor(canvas, model, nets, bent(params, item[2])))
                    elif isinstance(item, tuple):
                        elements.append(Tap(item[1], um(item[2])))
                    else:
                        model, nets, params = devices.pop(prefix + item)
                        kind = Mos if model.startswith("sg13_hv") else Resistor
                        elements.append(kind(canvas, model, nets, params))
                        elements[-1].name = prefix + item
                built.append(Segment(elements, ring))
            rows.append((built, array))
    return rows


def bent(params, bends):
    # The kit reads a bent resistor as its straight parts plus w + 0.68 um a bend, so each
    # part gets that share of the schematic's length.
    length = float(params["l"].rstrip("u"))
    width = float(params["w"].rstrip("u"))
    part = (length - bends * (width + 0.68)) / (bends + 1)
    return dict(params, l=f"{round(part * 200) / 200:.3f}u", b=str(bends))


def bias_rows(canvas, devices):
    table = [
        [("VCHIP", [("dummy", "XD", "VCHIP"), "XD", "XPV", "XPN", "XPK", ("dummy", "XD", "VCHIP")])],
        [(None, [("tap", "VCHIP", 1), "XTP", "XPU", "XIE.XP", "XIK.XP", ("tap", "VCHIP", 1)]),
         (None, [("tap", "VDDL", 4), "XOK.XP"])],
        [(None, [("tap", "VSS", 4), ("dummy", "XND", "VSS"), "XND", "XNN", "XNK",
                 ("dummy", "XND", "VSS"), "XTN", "XNP", "XNKR", "XIE.XN", "XIK.XN", "XOK.XN",
                 ("tap", "VSS", 4)])],
    ]
    return build_rows(canvas, devices, "XB.", table)


def zcd_rows(canvas, devices):
    QUIET.update({"XZ.A", "XZ.B", "XZ.D1"})
    # input units (XM1, 10) and reference units (XM2, 12) alternate, B A B ... B, in two equal
    # halves side by side, so that both centroids fall on the middle of the array
    array = []
    for half in range(2):
        units = [("dummy", "XM1_1", "VSS")]
        units += [f"XM2_{half * 6 + i // 2 + 1}" if i % 2 == 0 else f"XM1_{half * 5 + i // 2 + 1}"
                  for i in range(11)]
        array.append(("VSS", units + [("dummy", "XM1_1", "VSS")]))
    table = [
        [("VCHIP", [("dummy", "XP1", "VCHIP"), "XP2", "XPB", "XP1", "XP3", ("dummy", "XP1", "VCHIP")]),
         (None, [("tap", "VSS", 8), "XM1C", "XM3", "XBD", "XI1.XN", "XN1.XNA", "XN1.XNB", "XIZ.XN",
                 "XO.XN", "XSW", ("tap", "VSS", 8)]),
         (None, [("tap", "VCHIP", 1), "XI1.XP", "XN1.XPA", "XN1.XPB", "XIZ.XP", "XPU",
                 ("tap", "VCHIP", 1)]),
         (None, [("tap", "VDDL", 4), "XO.XP"])],
        array,
        [(None, [("tap", "VSS", 8), "XM2C", "XCL2", "XCL1", "XVCD", ("tap", "VSS", 8)]),
         (None, [("tap", "VSS", 8), ("bent", "XRB1", 5), ("bent", "XRB2", 5), ("tap", "VSS", 8), "XROS",
                 ("tap", "VSS", 2)])],
    ]
    return build_rows(canvas, devices, "XZ.", table)


def pkd_rows(canvas, devices):
    # Every fF on C1, the comparator's high-impedance output, delays PEAK by about 0.2 mV of
    # VREC, and N falls by ~0.4 V after each peak and drags VT with it. Both nets therefore
    # keep their wires apart from the others, and C1 takes the track next to each row.
    QUIET.update({"XP.VA", "XP.VT", "XP.C1", "XP.N"})
    NEAR.append("XP.C1")
    # Comparator inputs in a 3 x 5 array, 8 C2 units on the corners and 7 C1 units on the
    # middle row and column, so that both centroids fall on the middle unit and C1 needs a
    # single track and a short trunk. Its loads are a cross-quad on the rows above, placed
    # under the middle column. The tracker pair and its loads are cross-quads on the rows
    # below, the loads to the left, so that N and VT meet in few places. Each matched row has
    # its own ring and a dummy at each end.
    grid = [["XC2A", "XC2B", "XC1A", "XC2C", "XC2D"],
            ["XC1B", "XC1C", "XC1D", "XC1E", "XC1F"],
            ["XC2E", "XC2F", "XC1G", "XC2G", "XC2H"]]
    beside = [
        [(None, [("tap", "VSS", 1), "XKV", "XKA", "XKR", ("tap", "VSS", 1)])],
        [(None, [("tap", "XP.TA3", 2), "XQ2", "XQ1"])],
        [(None, [("tap", "VCHIP", 1), "XPF", "XPG", ("tap", "VCHIP", 1)])],
    ]
    table = [
        [(None, [("tap", "VCHIP", 1), "XMT3", "XCL1", "XQL1", ("tap", "VCHIP", 1)])],
        [(None, [("tap", "VCHIP", 1), "XCU1", "XQU1", "XIEP.XP", "XIPX.XP", "XNOR.XPA", "XNOR.XPB",
                 "XNOR.XPC", ("tap", "VCHIP", 1)]),
         (None, [("tap", "VDDL", 4), "XOPK.XP"])],
        [(None, [("tap", "VSS", 1), "XIEP.XN", "XNOR.XNA", "XNOR.XNB", "XNOR.XNC", "XIPX.XN",
                 "XOPK.XN", ("tap", "VSS", 1)])],
        ("array", [
            [(None, [("tap", "VSS", 1), "XQS1", "XQN2", "XQN1", "XQ1D0", ("tap", "VSS", 1)]),
             ("VSS", [("dummy", "XCN2A", "VSS"), "XCN2A", "XCN1A", ("dummy", "XCN2A", "VSS")]),
             (None, [("tap", "VSS", 1), "XCS1", "XC1D0", ("tap", "VSS", 1)])],
            [(None, [("tap", "VCHIP", 4), "XMT1", "XMT2", ("tap", "VCHIP", 4)]),
             ("VSS", [("dummy", "XCN2A", "VSS"), "XCN1B", "XCN2B", ("dummy", "XCN2A", "VSS")])],
        ]),
        ("array", [[("XP.TA2", [("dummy", "XC1A", "XP.TA2")] + units + [("dummy", "XC1A", "XP.TA2")])]
                   + side for units, side in zip(grid, beside)]),
        ("array", [
            [("VSS", [("dummy", "XNA1", "VSS"), "XNA1", "XNB1", ("dummy", "XNA1", "VSS")]),
             ("XP.TA1", [("dummy", "XMA1", "XP.TA1"), "XMA1", "XMB1", ("dummy", "XMA1", "XP.TA1")]),
             (None, [("tap", "VSS", 1), "XMD", "XNE", ("tap", "VSS", 1)])],
            [("VSS", [("dummy", "XNA1", "VSS"), "XNB2", "XNA2", ("dummy", "XNA1", "VSS")]),
             ("XP.TA1", [("dummy", "XMA1", "XP.TA1"), "XMB2", "XMA2", ("dummy", "XMA1", "XP.TA1")])],
        ]),
    ]
    return build_rows(canvas, devices, "XP.", table)


# FLOORPLAN
# attenuator and hold capacitors: the instance whose row's channel takes their straps, and
# the side of the core that they line up with
CAPACITORS = {"XP.XCA": ("XP.XMB2", "right"), "XP.XCB": ("XP.XCN1B", "right"),
              "XP.XCT": ("XP.XC1G", "left")}

# Each part row goes into the first row of the core that still has room for it. The zcd is
# packed first, among rows of its own, so that its fast nodes stay short; the others may then
# fill any row. A row of a matched array starts a new row of the core, so that the array's
# rows stay together, and the rows of arrays line up on their left edge.
WIDTH = 90000


def pack(parts):
    shelves = []
    for index, rows in enumerate(parts):
        for segments, array in rows:
            width = Row(segments).width
            for shelf in shelves if array is None else []:
                if shelf[0] + GAP_WELL + width <= WIDTH and (index > 0 or shelf[2] == 0):
                    shelf[0] += GAP_WELL + width
                    shelf[1].extend(segments)
                    break
            else:
                shelves.append([width, list(segments), index, array])
    rows = []
    for _, segments, _, array in shelves:
        rows.append(Row(segments))
        rows[-1].array = array
    return rows


def main(netlist, out):
    global DEVICES
    subckts = read_subckts(netlist)
    DEVICES = flatten(subckts, "core")
    devices = dict(DEVICES)
    instances = {item[0] for item in subckts["core"]["items"]}
    canvas = Canvas()

    parts = [("XZ", zcd_rows), ("XB", bias_rows), ("XP", pkd_rows)]
    rows = pack([part(canvas, devices) for prefix, part in parts if prefix in instances])
    held = {n: devices.pop(n) for n in CAPACITORS if n in devices}
    if devices:
        raise SystemExit("not placed: " + " ".join(sorted(devices)))

    width = max(row.width for row in rows)
    aligned = max((row.width for row in rows if row.array is not None), default=0)
    for row in rows:
        row.move((width - (row.width if row.array is None else aligned)) // 2)
    where = {e.name: index for index, row in enumerate(rows)
             for s in row.segments for e in s.elements if e.name}
    anchors = {}
    for name, (_, nets, _) in held.items():
        for net in nets:
            anchors.setdefault(net, []).append(where[CAPACITORS[name][0]])
    trunks, spans, tops = route(canvas, rows, subckts["core"]["ports"], anchors)

    # Capacitors whose straps share a channel take alternate levels, 750 nm apart.
    plates, shared = [], {}
    for name, (_, nets, params) in held.items():
        anchor, side = CAPACITORS[name]
        index = where[anchor]
        strap = tops[index] - shared.get(index, 0)
        shared[index] = shared.get(index, 0) + STRAP_GAP // 2
        size = canvas.pcell("cmim", {"w": params["w"], "l": params["l"]}).bbox().width()
        x = 0 if side == "left" else width - size
        plates.append(draw_capacitor(canvas, params, nets, trunks, spans, x, strap))
    for a, b in itertools.combinations(plates, 2):
        if a.overlaps(b):
            raise SystemExit("capacitors overlap")

    frame = canvas.top.bbox()
    canvas.box(THICKOX, frame.left - 500, frame.bottom - 500, frame.right + 500, frame.top + 500)
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    canvas.layout.write(out)


if __name__ == "__main__":
    here = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(here, "build", "layout", "core.gds")
    main(sys.argv[2] if len(sys.argv) > 2 else os.path.join(here, "cells", "core.spice"), out)
