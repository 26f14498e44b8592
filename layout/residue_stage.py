"""Layout of the residue stage: rows of devices with a wiring channel above each row."""
import math
import os
import random
import sys
from collections import defaultdict

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CIRCUITS = ["residue_stage", "sampling_network", "comparator", "charging_sources"]
OUTPUT = os.path.join(ROOT, "build", "gds", "residue_stage.gds")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20),
    "polyres": (66, 13), "met2_label": (69, 5),
}

# device geometry, um
FINGER = 4.0        # widest finger
SD = 0.42           # source or drain strip between gates
GATE_PAD = 0.3      # gate contact column from the device's left edge
DIFF_START = 0.75   # first diffusion edge from the device's left edge
GAP = 0.3           # between devices in a row
ROW_WIDTH = 70.0
TAP_EVERY = 8.0
STUB = 0.26         # met1 stub width
TRACK = 0.3         # met2 track width
PITCH = 0.5         # met2 track pitch
TRUNK = 1.0         # met3 trunk pitch
SUPPLIES = ("VDD", "VSS")
# nets of the path from CLK to PRESET and of the latch window, whose delays the timing rests on
TIMED = {f"xsampling.{net}" for net in ("clk_n", "clk_in", "tap_w", "tap_l", "tap_e", "tap_e_n", "tap_p", "tap_p_n",
                                         "load", "load_n", "preset_n", "preset_g", "XD1.slow", "XD2.slow", "XD3.slow", "XD4.slow")}
QUIET = ("VX", "VTHR", "TA", "TB", "OUT", "xsampling.bot_a", "xsampling.bot_b", "Y", "PRESET",
         "xcomparator.O", "xcomparator.D", "xcomparator.GT", "xcomparator.T", "xcharging.GN2")
# nets that float while a sample is held; their trunks keep two columns clear on either side
FLOATING = ("TA", "TB", "VX")
# The comparator's threshold comes from a slow ladder, which keeps every charge kicked into it for
# many periods. Its track runs between the supplies, and the trunks of the nets outside QUIET keep
# CLEAR from its terminals in its rows and stay on the side where their own terminals lie, so that
# none of their tracks crosses its trunk.
SHIELDED = ("VTHR",)
CLEAR = 5.0


# schematic

def read_circuits():
    cells = {}
    for name in CIRCUITS:
        lines = []
        for raw in open(os.path.join(ROOT, "circuits", f"{name}.spice")):
            text = raw.split("$")[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.startswith("+"):
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
        body = None
        for text in lines:
            words = text.split()
            if words[0].lower() == ".subckt":
                ports = [w for w in words[2:] if "=" not in w]
                defaults = dict(w.split("=", 1) for w in words[2:] if "=" in w)
                body = cells[words[1]] = (ports, defaults, [])
            elif words[0].lower() == ".ends":
                body = None
            elif body is not None and words[0][0] in "xX":
                body[2].append(words)
    return cells


def value(text, scope):
    return float(eval(text.strip("{}"), {}, dict(scope)))


class Device:
    def __init__(self, name, model, nets, size):
        self.name, self.model, self.nets = name, model, nets
        self.w, self.l, self.m = size.get("w", 0), size.get("l", 0), int(size.get("m", 1))
        self.kind = ("p" if "pfet" in model else "n" if "nfet" in model
                     else "mim" if "cap_mim" in model else "res")


def flatten(cells, name, nets, scope, prefix, found):
    ports, defaults, body = cells[name]
    local = dict(zip(ports, nets))
    values = {key: value(text, scope) for key, text in defaults.items()}
    values.update(scope)
    for words in body:
        pins = [w for w in words[1:] if "=" not in w]
        given = {k: value(v, values) for k, v in (w.split("=", 1) for w in words[1:] if "=" in w)}
        master, pins = pins[-1], [local.get(p) or f"{prefix}{p}" for p in pins[:-1]]
        if master in cells:
            inner = {k: v for k, v in given.items() if k in cells[master][1]}
            flatten(cells, master, pins, inner, f"{prefix}{words[0]}.", found)
        else:
            found[f"{prefix}{words[0]}"] = Device(f"{prefix}{words[0]}", master, pins, given)


# drawing primitives

class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("residue_stage")
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, text, x, y):
        self.top.shapes(self.index["met2_label"]).insert(db.DText(text, x, y))


def snap(x):
    return round(x * 200) / 200


# units: something drawn in a row, with terminals that rise to the channel above

class Unit:
    """A drawn piece. Terminals are (x, y, net, layer) relative to the unit's origin."""
    def __init__(self, width, height, terminals, draw, kind="n", body=None):
        self.width, self.height, self.terminals, self.draw = width, height, terminals, draw
        self.kind, self.body = kind, body
        self.diff = 0


def contact_column(canvas, x, y1, y2, via=True):
    count = max(1, int((y2 - y1 - 0.16 + 0.17) // 0.34))
    start = snap((y1 + y2) / 2 - (count - 1) * 0.17)
    for k in range(count):
        canvas.square("licon", x, start + k * 0.34, 0.085)
    canvas.box("li", x - 0.085, start - 0.085 - 0.08, x + 0.085, start + (count - 1) * 0.34 + 0.085 + 0.08)
    top = start + (count - 1) * 0.34
    if via:
        canvas.square("mcon", x, top, 0.085)
    return top - 0.085 - 0.06


def contact_y(finger):
    count = max(1, int((finger - 0.16 + 0.17) // 0.34))
    return snap(finger / 2 - (count - 1) * 0.17) + (count - 1) * 0.34 - 0.145


def mos(kind, w, l, fingers, nets, lvt=False, body=None):
    """Fingers side by side, strips alternating source and drain, gates joined by a poly bar above.

    The sources join on li1 below the diffusion and the drains on met1 above the poly bar, so
    each terminal rises to the channel through one stub.
    """
    finger = snap(w / fingers)
    drain, gate, source = nets
    length = (fingers + 1) * SD + fingers * l
    bar = finger + 0.435
    strap = bar + 0.185 + 0.2
    columns = [DIFF_START + SD / 2 + k * (SD + l) for k in range(fingers + 1)]
    sources, drains = columns[0::2], columns[1::2]
    middle = drains[len(drains) // 2]
    terminals = [(GATE_PAD, bar - 0.145, gate, "met1"), (sources[0], contact_y(finger), source, "met1"),
                 (middle, strap if len(drains) > 1 else contact_y(finger), drain, "met1")]

    def draw(canvas, x0, y0):
        x1, x2 = x0 + DIFF_START, x0 + DIFF_START + length
        canvas.box("diff", x1, y0, x2, y0 + finger)
        canvas.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y0 - 0.125, x2 + 0.125, y0 + finger + 0.125)
        if lvt:
            canvas.box("lvtn", x1 - 0.18, y0 - 0.18, x2 + 0.18, y0 + finger + 0.18)
        for k in range(fingers):
            gx = x1 + SD + k * (SD + l)
            canvas.box("poly", gx, y0 - 0.15, gx + l, y0 + bar + 0.185)
        canvas.box("poly", x0 + GATE_PAD - 0.185, y0 + bar - 0.185, gx + l, y0 + bar + 0.185)
        canvas.square("licon", x0 + GATE_PAD, y0 + bar, 0.085)
        canvas.square("npc", x0 + GATE_PAD, y0 + bar, 0.185)
        canvas.square("li", x0 + GATE_PAD, y0 + bar, 0.165)
        canvas.square("mcon", x0 + GATE_PAD, y0 + bar, 0.085)
        for x in columns:
            contact_column(canvas, x0 + x, y0, y0 + finger, x not in sources[1:])

        # source strap
        if len(sources) > 1:
            for x in sources:
                canvas.box("li", x0 + x - 0.085, y0 - 0.65, x0 + x + 0.085, y0 + finger / 2)
            canvas.box("li", x0 + sources[0] - 0.085, y0 - 0.65, x0 + sources[-1] + 0.085, y0 - 0.48)

        # drain strap
        if len(drains) > 1:
            for x in drains:
                canvas.box("met1", x0 + x - STUB / 2, y0 + contact_y(finger), x0 + x + STUB / 2, y0 + strap + 0.26)
            canvas.box("met1", x0 + drains[0] - STUB / 2, y0 + strap, x0 + drains[-1] + STUB / 2, y0 + strap + 0.26)

    unit = Unit(DIFF_START + length + GAP, strap + 0.26, terminals, draw, kind, body)
    unit.diff = finger
    return unit


def tap(kind, net):
    """A well or substrate contact: n+ in the n-well for PMOS, p+ beside NMOS."""
    def draw(canvas, x0, y0):
        canvas.box("tap", x0 + 0.5, y0, x0 + 1.0, y0 + 0.5)
        canvas.box("nsdm" if kind == "p" else "psdm", x0 + 0.375, y0 - 0.125, x0 + 1.125, y0 + 0.625)
        contact_column(canvas, x0 + 0.75, y0, y0 + 0.5)
    unit = Unit(1.0 + GAP, 0.5, [(0.75, contact_y(0.5), net, "met1")], draw, kind, net)
    unit.diff = 0.5
    return unit


def spacer(width):
    return Unit(width, 0.5, [], lambda canvas, x0, y0: None, "gap")


def mim(w, l, top, bottom):
    """cap_mim_m3_1: met3 bottom plate, capm and a met4 top plate through via3."""
    def draw(canvas, x0, y0):
        canvas.box("met3", x0, y0, x0 + w + 0.28, y0 + l + 0.28)
        canvas.box("capm", x0 + 0.14, y0 + 0.14, x0 + 0.14 + w, y0 + 0.14 + l)
        canvas.box("met4", x0 + 0.14, y0 + 0.14, x0 + 0.14 + w, y0 + 0.14 + l)
        count_x, count_y = int((w - 0.6) // 0.4) + 1, int((l - 0.6) // 0.4) + 1
        for i in range(count_x):
            for j in range(count_y):
                cx = x0 + 0.14 + w / 2 + (i - (count_x - 1) / 2) * 0.4
                cy = y0 + 0.14 + l / 2 + (j - (count_y - 1) / 2) * 0.4
                canvas.square("via3", cx, cy, 0.1)
    return Unit(w + 0.28 + 2.0, l + 0.28, [(0.75, l + 0.28, bottom, "met3"), (w - 0.5, l, top, "met4")], draw, "mim")


def resistor(l, ends):
    """res_high_po_0p35 along x, with a 2.16 um contact head at each end."""
    head, width = 2.16, 0.35
    length = l + 2 * head

    def draw(canvas, x0, y0):
        x1, y1 = x0 + 0.6, y0 + 0.6
        canvas.box("poly", x1, y1, x1 + length, y1 + width)
        canvas.box("polyres", x1 + head, y1, x1 + head + l, y1 + width)
        canvas.box("rpm", x1 - 0.5, y1 - 0.5, x1 + length + 0.5, y1 + width + 0.5)
        canvas.box("psdm", x1 - 0.2, y1 - 0.2, x1 + length + 0.2, y1 + width + 0.2)
        canvas.box("npc", x1 - 0.1, y1 - 0.1, x1 + length + 0.1, y1 + width + 0.1)
        for start in (x1, x1 + head + l):
            canvas.box("licon", start + 0.08, y1 + 0.08, start + head - 0.08, y1 + width - 0.08)
            canvas.box("li", start, y1, start + head, y1 + width)
            for k in range(3):
                canvas.square("mcon", start + 0.5 + k * 0.58, y1 + width / 2, 0.085)
            canvas.box("met1", start + 0.3, y1 + width / 2 - 0.145, start + head - 0.3, y1 + width / 2 + 0.145)
    stub_y = 0.6 + width / 2 - 0.145
    terminals = [(0.6 + 0.3 + STUB / 2, stub_y, ends[0], "met1"), (0.6 + head + l + head - 0.3 - STUB / 2, stub_y, ends[1], "met1")]
    return Unit(length + 1.2 + 1.0, width + 1.2, terminals, draw, "res")


# devices to units

def pieces(device, count=None):
    """Split a device into count units of equal width; m copies become separate units."""
    count = count or device.m
    width = device.w * device.m / count
    fingers = math.ceil(width / FINGER - 1e-9)
    drain, gate, source, body = device.nets[:4]
    return [mos(device.kind, width, device.l, fingers, (drain, gate, source), "lvt" in device.model, body) for _ in range(count)]


def dummy(like, net):
    return mos(like.kind, min(like.w, FINGER), like.l, 1, (net, net, net), "lvt" in like.model, like.nets[3])


def interleave(*groups):
    """Spread the units of each group evenly along a row."""
    order = []
    for index, group in enumerate(groups):
        order += [((k + 0.5) / len(group), -len(group), index, unit) for k, unit in enumerate(group)]
    return [entry[-1] for entry in sorted(order, key=lambda entry: entry[:3])]


# rows and channels

class Row:
    def __init__(self, units, kind="mos"):
        self.kind = kind
        self.units = with_taps(units) if kind == "mos" else units
        self.has_mim = any(unit.kind == "mim" for unit in self.units)


def with_taps(units):
    """An n-tap opens every run of PMOS, whose well it biases; both kinds repeat along the row."""
    placed, since, previous = [], {"n": TAP_EVERY, "p": TAP_EVERY}, None
    for unit in units:
        kind = unit.kind
        if kind in since and (since[kind] + unit.width > TAP_EVERY or kind == "p" and (previous is None or previous.kind != "p")):
            placed.append(tap(kind, unit.body if kind == "p" else "VSS"))
            since[kind] = 0.0
        placed.append(unit)
        for key in since:
            since[key] += unit.width
        previous = unit
    return placed


def fill_rows(groups, width=ROW_WIDTH, lead=(), pull=None):
    """Groups of units packed into rows of about the given width, then rearranged to shorten
    the signals between them (pull: net -> -1 or +1, the side where it leaves the rows)."""
    rows, current, used = [], [], 0.0
    for group in groups:
        size = 1.25 * sum(unit.width for unit in group)
        if current and used + size > width:
            rows.append(current)
            current, used = [], 0.0
        current.append(group)
        used += size
    if current:
        rows.append(current)
    if pull is not None and len(groups) > 2:
        rows = settled(rows, width, pull)
    return [Row(list(lead) + [unit for group in row for unit in group]) for row in rows]


def settled(rows, width, pull, steps=6000):
    """Swap and move groups between and within rows while the summed spans of their signals
    shrink, by simulated annealing with a fixed seed so that every build draws the same."""
    groups = [group for row in rows for group in row]
    size = [1.25 * sum(unit.width for unit in group) for group in groups]
    signals = [sorted({net for unit in group for _, _, net, _ in unit.terminals} - set(SUPPLIES)) for group in groups]
    slots = [[groups.index(group) for group in row] for row in rows]
    height = 10.0

    def cost(slots):
        where, total = defaultdict(list), 0.0
        for r, row in enumerate(slots):
            x = 0.0
            for g in row:
                for net in signals[g]:
                    where[net].append((r, x + size[g] / 2))
                x += size[g]
            total += 20.0 * max(0.0, x - 1.15 * width)
        for net, points in sorted(where.items()):
            levels = [r for r, _ in points] + ([-1 if pull[net] < 0 else len(slots)] if net in pull else [])
            span = max(x for _, x in points) - min(x for _, x in points) + height * (max(levels) - min(levels))
            total += span * (4.0 if net in TIMED else 1.0)
        return total

    chance = random.Random(7)
    current = cost(slots)
    for step in range(steps):
        heat = 30.0 * (1 - step / steps) + 0.1
        trial = [row[:] for row in slots]
        r1, r2 = chance.randrange(len(trial)), chance.randrange(len(trial))
        if not trial[r1]:
            continue
        k1 = chance.randrange(len(trial[r1]))
        if chance.random() < 0.5 and trial[r2]:
            k2 = chance.randrange(len(trial[r2]))
            trial[r1][k1], trial[r2][k2] = trial[r2][k2], trial[r1][k1]
        else:
            moved = trial[r1].pop(k1)
            trial[r2].insert(chance.randrange(len(trial[r2]) + 1), moved)
        value = cost(trial)
        if value < current or chance.random() < math.exp((current - value) / heat):
            slots, current = trial, value
    return [[groups[g] for g in row] for row in slots if row]


def chained(groups):
    """Order groups so that each follows the ones it shares most signals with."""
    if not groups:
        return []
    signals = [{net for unit in group for _, _, net, _ in unit.terminals} - set(SUPPLIES) for group in groups]
    order, left = [0], list(range(1, len(groups)))
    while left:
        recent = set().union(*(signals[k] for k in order[-3:]))
        best = max(left, key=lambda k: (len(signals[k] & recent), -k))
        order.append(best)
        left.remove(best)
    return [groups[k] for k in order]


def outside(members, devices):
    """The nets that members share with the rest of the stage."""
    inside = {d.name for d in members}
    return {net for d in devices.values() if d.name not in inside for net in d.nets} & {net for d in members for net in d.nets}


def logic_rows(devices, width=ROW_WIDTH, lead=(), first=(), pull=None):
    """Each gate's NMOS then its PMOS; the gates named in first lead in that order, the rest are
    chained by the signals they share."""
    # a gate is a subcircuit instance, or the devices of a block that share a name's stem (XSK_PA, XSK_NA)
    groups = defaultdict(list)
    for device in devices:
        path, own = device.name.rsplit(".", 1)
        key = device.name if own in first else path if "." in path else f"{path}.{own.split('_')[0]}"
        groups[key].append(device)
    ranked = sorted(groups, key=lambda key: first.index(key.rsplit(".", 1)[-1]) if key.rsplit(".", 1)[-1] in first else len(first))
    ordered = []
    for key in ranked:
        members = sorted(groups[key], key=lambda d: d.kind != "n")
        ordered.append([unit for d in members for unit in pieces(d)])
    head = sum(1 for key in ranked if key.rsplit(".", 1)[-1] in first)
    return fill_rows(ordered[:head] + chained(ordered[head:]), width, lead, pull)


# blocks

def taker(devices, placed, prefix):
    def take(name):
        if prefix + name in placed:
            sys.exit(f"residue_stage.py: {prefix}{name} is drawn twice")
        placed.add(prefix + name)
        return devices[prefix + name]
    return take


def leftovers(devices, placed, prefix, width=ROW_WIDTH, lead=(), first=(), pull=None):
    rest = [d for name, d in devices.items() if name.startswith(prefix) and name not in placed and d.kind in "np"]
    placed.update(d.name for d in rest)
    return logic_rows(rest, width, lead, first, pull)


def capacitor_array(devices, placed):
    """C1A, C2A, C1B, C2B as a 4 x 4 common centroid inside a ring of shorted dummies.

    Plates of one bank that sit side by side are bridged, and short met4 lines in the gaps join
    each pair to its spine or to its bank's pair in the next row, TA in the even gaps and TB in
    the odd. Bottom plates drop through via2 to met2 lines under their row. Spines on the left
    (TA, bot_a) and right (TB, bot_b, OUT) rise to the channel.
    """
    take = taker(devices, placed, "xsampling.")
    banks = {letter: [take(f"XC{bank}{k}") for k in range(1, 5)] for letter, bank in zip("abcd", ("1A", "2A", "1B", "2B"))}
    pattern = ["abcd", "cdab", "badc", "dcba"]
    size, strip, step_x, step_y, origin = 5.0, 0.7, 7.28, 6.5, 4.2
    grid = [[None] * 6 for _ in range(6)]
    for r in range(1, 5):
        for c in range(1, 5):
            grid[r][c] = banks[pattern[r - 1][c - 1]].pop()
    top_a, top_b = grid[1][1].nets[0], grid[1][3].nets[0]
    bottoms = sorted({grid[r][c].nets[1] for r in range(1, 5) for c in range(1, 5)})
    right = origin + 6 * step_x - 1.3
    bottom_a, bottom_b = grid[1][1].nets[1], grid[1][3].nets[1]
    shared = ({net for net in bottoms} - {bottom_a, bottom_b}).pop()
    # each bank's top plate rises beside its own C1 bottom plate, the other bank's on the far side
    spine_x = {top_a: 0.5, bottom_a: 1.6, top_b: right + 0.8, bottom_b: right + 1.9, shared: right + 2.7}
    height = 6 * step_y - 1.22

    def column_x(c):
        return origin + strip + c * step_x

    def other_c1(unit, top):
        return unit is not None and unit.nets[0] != top and unit.nets[1] != shared

    def own_side(g, c, top):
        """The side of gap g, up or down, where column c holds a unit on this top plate."""
        if grid[g + 1][c] is not None and grid[g + 1][c].nets[0] == top:
            return "up"
        if grid[g][c] is not None and grid[g][c].nets[0] == top:
            return "down"
        return None

    # height of a line above the lower row of its gap, onto a plate or 0.4 um clear of the plates
    bands = {("up", True): (6.24, 6.78), ("down", True): (5.0, 5.54), ("up", False): (5.84, 6.24), ("down", False): (5.54, 5.94)}
    riser = column_x(min(c for c in range(1, 5) if grid[4][c].nets[0] == top_a)) + 5.94

    # A C1 unit on the far half from its spine joins the next row of its bank across that bank's
    # own gap, through a met1 lane under the strips of column 3, so that no bottom-plate line
    # runs under the other bank's plates. bot_a's top unit joins through the dummy row.
    lane_x = {bottom_a: column_x(3) - 0.55, bottom_b: column_x(3) - 0.15}
    lanes, far = [], set()
    for net in (bottom_a, bottom_b):
        for r in range(1, 5):
            c = next(c for c in range(1, 5) if grid[r][c].nets[1] == net)
            if (c >= 3) == (spine_x[net] < origin):
                partner = r + 1 if (r % 2 == 0) == (net == bottom_a) else r - 1
                lanes.append((net, min(r, partner), max(r, partner)))
                far.add((net, r))

    def draw(canvas, x0, y0):
        for r in range(6):
            for c in range(6):
                ux, uy = x0 + column_x(c), y0 + r * step_y
                canvas.box("met3", ux - strip, uy, ux + size + 0.28, uy + size + 0.28)
                canvas.box("capm", ux + 0.14, uy + 0.14, ux + 0.14 + size, uy + 0.14 + size)
                canvas.box("met4", ux + 0.14, uy + 0.14, ux + 0.14 + size, uy + 0.14 + size)
                for i in range(11):
                    for j in range(11):
                        canvas.square("via3", ux + 0.64 + i * 0.4, uy + 0.64 + j * 0.4, 0.1)
                unit = grid[r][c]
                if unit is None:
                    # dummy: top plate shorted to its own bottom plate beside the capm
                    canvas.square("via3", ux - strip / 2, uy + 2.6, 0.1)
                    canvas.box("met4", ux - strip + 0.05, uy + 2.2, ux + 0.6, uy + 3.0)
                    continue
                level = uy + 1.0 + 1.4 * bottoms.index(unit.nets[1])
                canvas.square("via2", ux - strip / 2, level, 0.1)

        # The dummy ring is one net, tied to VSS, so no plate floats.
        for c in range(5):
            for r in (0, 5):
                ux, uy = x0 + column_x(c), y0 + r * step_y
                canvas.box("met3", ux + size, uy + 2.2, ux + step_x - strip + 0.1, uy + 3.0)
        for r in range(5):
            for c in (0, 5):
                ux, uy = x0 + column_x(c), y0 + r * step_y
                canvas.box("met3", ux + 1.6, uy + size, ux + 2.4, uy + step_y + 0.1)
        tie_x, tie_y = x0 + origin + strip / 2 + 2 * step_x, y0 + 5 * step_y + 4.6
        canvas.square("via2", tie_x, tie_y, 0.1)
        canvas.box("met2", tie_x - 0.3, tie_y - 0.3, tie_x + 0.9, tie_y + 0.3)
        canvas.square("via1", tie_x + 0.55, tie_y, 0.075)
        canvas.box("met1", tie_x + 0.4, tie_y - 0.3, tie_x + 0.7, y0 + height)

        # plates of one bank side by side in a row, bridged across the column gap
        for r in range(1, 5):
            for c in range(1, 4):
                if grid[r][c].nets[0] == grid[r][c + 1].nets[0]:
                    ux, uy = x0 + column_x(c), y0 + r * step_y
                    canvas.box("met4", ux + 5.0, uy + 2.2, ux + step_x + 0.28, uy + 3.0)

        # Lines in the gaps join each pair to its spine or, across the centre, to its bank's pair
        # in the next row, and pass the other bank's C1 plates only at their corners.
        for g in range(4):
            top = (top_a, top_b)[g % 2]
            base = y0 + g * step_y

            def line(x1, x2, band):
                canvas.box("met4", min(x1, x2), base + band[0], max(x1, x2), base + band[1])

            def joint(x, *spans):
                line(x - 0.2, x + 0.2, (min(low for low, _ in spans), max(high for _, high in spans)))

            # from the spine to the nearest pair
            near = next(c for c in (range(1, 5) if top == top_a else range(4, 0, -1)) if own_side(g, c, top))
            side = own_side(g, near, top)
            if top == top_a:
                spine, boundary, edge = x0 + 0.2, x0 + column_x(near) - 1.0, x0 + column_x(near) + 0.64
            else:
                spine, boundary, edge = x0 + right + 1.1, x0 + column_x(near) + 6.28, x0 + column_x(near) + 4.64
            line(spine, boundary, bands[side, False])
            line(boundary, edge, bands[side, True])
            joint(boundary, bands[side, False], bands[side, True])

            # Across the centre the line keeps to the side away from the other bank's C1 unit at
            # that corner, and changes sides over a plate of its own bank.
            for c in range(1, 4):
                first, second = own_side(g, c, top), own_side(g, c + 1, top)
                if not first or not second or first == second:
                    continue
                boundary = x0 + column_x(c) + 6.28
                if any(other_c1(grid[g][k], top) for k in (c, c + 1)):
                    cross = "up"
                elif any(other_c1(grid[g + 1][k], top) for k in (c, c + 1)):
                    cross = "down"
                else:
                    cross = None
                if cross is None:
                    line(boundary - 1.64, boundary, bands[first, True])
                    line(boundary, boundary + 1.64, bands[second, True])
                    joint(boundary, bands[first, True], bands[second, True])
                elif cross == first:
                    jog = x0 + column_x(c + 1) + 0.5
                    line(boundary - 1.64, boundary, bands[first, True])
                    line(boundary, jog + 0.4, bands[cross, False])
                    joint(jog + 0.2, bands[cross, False], bands[second, True])
                    joint(boundary, bands[first, True], bands[cross, False])
                else:
                    jog = x0 + column_x(c) + 4.24
                    joint(jog + 0.2, bands[cross, False], bands[first, True])
                    line(jog, boundary, bands[cross, False])
                    line(boundary, boundary + 1.64, bands[second, True])
                    joint(boundary, bands[cross, False], bands[second, True])
        canvas.box("met4", x0 + 0.2, y0 + bands["up", False][0], x0 + 0.8, y0 + height)
        canvas.box("met4", x0 + right + 0.5, y0 + step_y + bands["down", False][0], x0 + right + 1.1, y0 + height)
        # TA's top pair rises through the dummy row, so that no line passes C1B there
        canvas.box("met4", x0 + riser - 0.2, y0 + 4 * step_y + 2.2, x0 + riser + 0.2, y0 + height)

        # bottom-plate lines under each row, their lanes, and their spines
        for r in range(1, 6):
            for k, net in enumerate(bottoms):
                level = y0 + r * step_y + 1.0 + 1.4 * k
                points = [column_x(c) - strip / 2 for c in range(1, 5) if r < 5 and grid[r][c].nets[1] == net]
                points += [lane_x[net] for lane_net, low, high in lanes if lane_net == net and r in (low, high)]
                if not points:
                    continue
                if (net, r) in far:
                    canvas.box("met2", x0 + min(points) - 0.25, level - 0.15, x0 + max(points) + 0.25, level + 0.15)
                    continue
                if spine_x[net] < origin:
                    canvas.box("met2", x0 + 1.3, level - 0.15, x0 + max(points) + 0.25, level + 0.15)
                else:
                    canvas.box("met2", x0 + min(points) - 0.25, level - 0.15, x0 + spine_x[net] + 0.3, level + 0.15)
                canvas.square("via1", x0 + spine_x[net], level, 0.075)
        for net, low, high in lanes:
            levels = [y0 + r * step_y + 1.0 + 1.4 * bottoms.index(net) for r in (low, high)]
            canvas.box("met1", x0 + lane_x[net] - 0.13, levels[0] - 0.16, x0 + lane_x[net] + 0.13, levels[1] + 0.16)
            for level in levels:
                canvas.square("via1", x0 + lane_x[net], level, 0.075)
        for net in bottoms:
            canvas.box("met1", x0 + spine_x[net] - 0.13, y0 + step_y + 0.8, x0 + spine_x[net] + 0.13, y0 + height)

    terminals = [(x, height, net, "met4" if net in (top_a, top_b) else "met1") for net, x in spine_x.items()]
    terminals.append((riser, height, top_a, "met4"))
    terminals.append((origin + strip / 2 + 2 * step_x + 0.55, height, "VSS", "met1"))
    return [Row([Unit(right + 3.4, height, terminals, draw, "mim")], "mim")]


def sampling_block(devices, placed):
    """Two rows of switches, the rows of the path from CLK to PRESET, then the rest of the logic."""
    take = taker(devices, placed, "xsampling.")
    def group(name, order=()):
        members = sorted((d for key, d in devices.items() if key.startswith(f"xsampling.{name}.")), key=lambda d: d.kind != "n")
        if order:
            members = sorted(members, key=lambda d: order.index(d.name.split(".", 2)[2]))
        placed.update(d.name for d in members)
        return [unit for d in members for unit in pieces(d)]

    # The top-plate switches sit next to the array, bank A's above its spines on the left and bank
    # B's to the right, so that no plate of one bank is wired over the other bank's switches. The
    # bottom-plate switches lie above them, XSXT where VX rises to the comparator's pair, and the
    # gap puts bank B's over its top-plate switches.
    # In XSXT the devices on VTHR sit together, so that its track spans no other gate line than
    # theirs, and XPDB's VTHR drain faces the gate of XP, which gives vx_top_n as many VTHR
    # neighbours as vx_top.
    xsxt_order = ("XLATE.XN", "XNDA", "XN", "XNDB", "XPDB", "XP", "XPDA", "XLATE.XP")
    switches = [Row([unit for name in ("XSTA", "XSXA", "XSXB", "XSTB") for unit in group(name)]),
                Row([unit for name in ("XSOA", "XSPA", "XSMA", "XSNA") for unit in group(name)]
                    + group("XSXT", xsxt_order) + [spacer(10.0)]
                    + [unit for name in ("XSIN", "XSNB", "XSMB", "XSPB", "XSOB") for unit in group(name)])]

    # the path from CLK to PRESET gets rows of its own next to the charging sources
    chain = ("XICLK1", "XICLK2", "XD1", "XD2", "XD3", "XTEN", "XPRE1", "XPRE3", "XPRE2", "XPRE", "XTPN", "XD4")

    # the logic lies above the comparator, and everything it drives is below
    rest = [d for name, d in devices.items() if name.startswith("xsampling.") and name not in placed and d.kind in "np"]
    placed.update(d.name for d in rest)
    return switches, logic_rows(rest, first=chain, pull={net: -1 for net in outside(rest, devices)})


def passives(devices, placed, prefix):
    """Rows of the block's capacitors and resistors that no other row holds."""
    capacitors = [d for name, d in devices.items() if name.startswith(prefix) and name not in placed and d.kind == "mim"]
    resistors = [d for name, d in devices.items() if name.startswith(prefix) and name not in placed and d.kind == "res"]
    placed.update(d.name for d in capacitors + resistors)
    rows = [Row([mim(d.w, d.l, *d.nets[:2]) for d in capacitors], "mim")] if capacitors else []
    return rows + ([Row([resistor(d.l, d.nets[:2]) for d in resistors], "res")] if resistors else [])


def comparator_block(devices, placed):
    """The input pair next to the switches below, the loads with the zeroed threshold inverter
    and the buffer right above it, then CC and the tail."""
    take = taker(devices, placed, "xcomparator.")
    tail = "xcomparator.TAIL"
    m1, m2 = take("XM1"), take("XM2")
    a, b = pieces(m1, 2), pieces(m2, 2)
    clear = spacer(40.0)

    # input pair, common centroid with dummies
    rows = [Row([clear, dummy(m1, tail), a[0], b[0], dummy(m1, tail)]),
            Row([clear, dummy(m1, tail), b[1], a[1], dummy(m1, tail)])]

    # loads and clamps, the threshold inverter with its zeroing switches, then the buffer
    # The inverter's current source leaves the tail row to sit beside it, which keeps T short.
    # CC goes to the row above, because a capacitor in this row would push its channel up and
    # lengthen every stub of O, GT and T.
    loads = interleave(pieces(take("XN1"), 2), pieces(take("XN2"), 2)) + pieces(take("XC1")) + pieces(take("XC2"))
    storage = take("XCC")
    inverter = [unit for name in ("XSCD", "XSC", "XTN", "XTP", "XBN1", "XBN1Z", "XBP1", "XBP1Z", "XBN2", "XBP2")
                for unit in pieces(take(name))]
    rows.append(Row([clear] + loads + inverter))

    # CC, then the tail mirror with the bias diode of the charging sources
    diode = devices["xcharging.XPT"]
    placed.add(diode.name)
    rows.append(Row([clear, mim(storage.w, storage.l, *storage.nets[:2])] + interleave(pieces(take("XMT")), pieces(diode))))
    return rows + leftovers(devices, placed, "xcomparator.", lead=[clear]) + passives(devices, placed, "xcomparator.")


def charging_block(devices, placed):
    """Passives and bias mirrors at the bottom, the steering logic on top next to the comparator."""
    take = taker(devices, placed, "xcharging.")
    prefix = "xcharging."
    rows = passives(devices, placed, prefix)

    # PMOS mirror on VBC and its cascodes on VCP
    sources = interleave(pieces(take("XP1"), 10), pieces(take("XPB1"), 2), *(pieces(take(name)) for name in ("XPM2", "XPM3", "XPM4")))
    cascodes = interleave(pieces(take("XP2")), *(pieces(take(name)) for name in ("XPB2", "XPM2C", "XPM3C", "XPM4C")))
    rows += [Row(sources), Row(cascodes + pieces(take("XP3")))]

    # NMOS mirror on VBN, then the fine sink and its replica with the sink's cascode and switches
    bias = interleave(*(pieces(take(name)) for name in ("XNB", "XNT", "XNM1", "XNM2")))
    sink = interleave(pieces(take("XN1"), 2), pieces(take("XNS1"), 2))
    rows += [Row(bias + sink + pieces(take("XNL")))]
    rows += [Row([unit for name in ("XGN2_A", "XGN2_B", "XN2", "XN3", "XGN3_A", "XGN3_B") for unit in pieces(take(name))])]

    # steering logic, pulled towards the rows that it drives
    logic = [d for name, d in devices.items() if name.startswith(prefix) and name not in placed and d.kind in "np"]
    placed.update(d.name for d in logic)
    drawn = {net for name in placed if name.startswith(prefix) for net in devices[name].nets}
    return rows + logic_rows(logic, pull={net: -1 if net in drawn else 1 for net in outside(logic, devices)})


# channels and trunks

def assemble(canvas, rows, ports):
    terminals = []
    for r, row in enumerate(rows):
        x = 0.0
        for unit in row.units:
            unit.x = x
            terminals += [(r, x + tx, ty, net, layer, unit) for tx, ty, net, layer in unit.terminals]
            x += unit.width
        row.extent = x

    # trunks, one met3 column per net that reaches several channels
    reach = defaultdict(set)
    spread = defaultdict(list)
    for r, x, _, net, _, _ in terminals:
        reach[net].add(r)
        spread[net].append(x)
    blocked = [(r, u.x - 1.3, u.x + u.width + 1.3) for r, row in enumerate(rows) for u in row.units if u.kind == "mim"]
    zones = {}
    for net in SHIELDED:
        xs = [x for _, x, _, n, _, _ in terminals if n == net]
        zones[net] = (min(reach[net]), max(reach[net]), min(xs) - CLEAR, max(xs) + CLEAR)
    columns, trunks = defaultdict(list), {}
    for net in sorted((n for n in reach if len(reach[n]) > 1), key=lambda n: (n not in QUIET, -(max(reach[n]) - min(reach[n])))):
        low, high = min(reach[net]), max(reach[net])
        # A trunk may not cross a capacitor row, and must clear the met3 and met4 stubs in the
        # channel of the capacitor row where it starts.
        keep_out = [(x1, x2) for r, x1, x2 in blocked if low < r <= high]

        # clear of the shielded nets, and on the side of them where its terminals lie
        sides = []
        if net not in QUIET:
            keep_out += [(x1, x2) for start, stop, x1, x2 in zones.values() if low <= stop and high >= start]
            for shielded, (start, stop, _, _) in zones.items():
                xs = [x for r, x, _, n, _, _ in terminals if n == net and start <= r <= stop]
                if shielded in trunks and xs and (max(xs) < trunks[shielded] or min(xs) > trunks[shielded]):
                    sides.append((trunks[shielded], max(xs) < trunks[shielded]))

        stubs = [u.x + tx for u in rows[low].units for tx, _, _, layer in u.terminals if layer != "met1"]
        wanted = sum(spread[net]) / len(spread[net])
        candidates = sorted(range(2000), key=lambda c: abs(0.4 + c * TRUNK - wanted))
        column = next(c for c in candidates if all(not x1 - 0.2 < 0.4 + c * TRUNK < x2 + 0.2 for x1, x2 in keep_out)
                      and all(abs(0.4 + c * TRUNK - x) > 1.5 for x in stubs)
                      and all(high < start or low > stop for start, stop in columns[c])
                      and all((0.4 + c * TRUNK < x) == left_of for x, left_of in sides))
        columns[column].append((low, high))
        if net in QUIET:
            for k in range(1, 3 if net in FLOATING + SHIELDED else 2):
                columns[column - k].append((low, high))
                columns[column + k].append((low, high))
        trunks[net] = 0.4 + column * TRUNK

    # tracks, packed by the left-edge rule
    tracks = {}
    counts = []
    for r, row in enumerate(rows):
        spans = defaultdict(list)
        for rr, x, _, net, _, _ in terminals:
            if rr == r:
                spans[net].append(x)
        for net in spans:
            if net in trunks:
                spans[net].append(trunks[net])
        # Supplies, then the quiet nets, take the tracks nearest the devices, short nets before
        # long ones. A quiet net keeps the tracks on either side of it empty along its length, and
        # VX, the comparator's input, two on either side, since the gate lines of the switches on
        # it share its channels. A shielded net takes the track between the supplies where its
        # channel has both, and elsewhere keeps two tracks clear like VX.
        taken = defaultdict(list)
        order = sorted(spans.items(), key=lambda item: (item[0] not in SUPPLIES, item[0] not in QUIET,
                                                        max(item[1]) - min(item[1]), min(item[1])))
        between = all(net in spans for net in SUPPLIES)
        if between:
            inner = [item for item in order if item[0] in SHIELDED]
            order = order[:1] + inner + [item for item in order[1:] if item[0] not in SHIELDED]
        for net, xs in order:
            left, right = min(xs) - 0.3, max(xs) + 0.3
            slot = next(k for k in range(len(spans) * 3 + 3) if all(right + 0.4 < a or left > b + 0.4 for a, b in taken[k]))
            taken[slot].append((left, right))
            if net in QUIET and not (between and net in SHIELDED):
                for k in range(1, 3 if net in ("VX",) + SHIELDED else 2):
                    taken[slot - k].append((left, right))
                    taken[slot + k].append((left, right))
            tracks[(r, net)] = (slot, left, right)
        counts.append(max(slot for slot, _, _ in (tracks[(r, net)] for net in spans)) + 1)

    # rows and channels from the bottom up
    y = 0.0
    for r, row in enumerate(rows):
        row.y0 = y
        top = y + max(unit.height for unit in row.units)
        row.first = top + (1.6 if row.has_mim else 0.6)
        last = row.first + (counts[r] - 1) * PITCH
        above_mim = r + 1 < len(rows) and rows[r + 1].has_mim
        y = last + (1.7 if row.has_mim or above_mim else 1.0)

    def track_y(r, net):
        return rows[r].first + tracks[(r, net)][0] * PITCH

    # devices, wells and taps
    for row in rows:
        for unit in row.units:
            unit.draw(canvas, unit.x, row.y0)
        runs = []
        for unit in row.units:
            if unit.kind == "p":
                if runs and runs[-1][-1] is previous:
                    runs[-1].append(unit)
                else:
                    runs.append([unit])
            previous = unit
        for run in runs:
            height = max(unit.diff for unit in run)
            canvas.box("nwell", run[0].x + 0.2, row.y0 - 0.4, run[-1].x + run[-1].width - GAP + 0.3, row.y0 + height + 0.4)

    # wiring
    for (r, net), (slot, left, right) in tracks.items():
        ty = track_y(r, net)
        canvas.box("met2", left, ty - TRACK / 2, right, ty + TRACK / 2)
    for r, x, ty, net, layer, unit in terminals:
        y1, y2 = rows[r].y0 + ty, track_y(r, net)
        if layer == "met1":
            canvas.box("met1", x - STUB / 2, y1, x + STUB / 2, y2 + 0.16)
            canvas.square("via1", x, y2, 0.075)
        else:
            canvas.box(layer, x - 0.25, y1, x + 0.25, y2 + 0.25)
            if layer == "met4":
                canvas.square("via3", x, y2, 0.1)
                canvas.square("met3", x, y2, 0.25)
            canvas.square("via2", x, y2, 0.1)
    for net, x in trunks.items():
        levels = [track_y(r, net) for r in reach[net]]
        canvas.box("met3", x - 0.18, min(levels) - 0.25, x + 0.18, max(levels) + 0.25)
        for level in levels:
            canvas.square("via2", x, level, 0.1)

    # port labels
    for port in ports:
        r = min(reach[port])
        canvas.label(port, tracks[(r, port)][1] + 0.2, track_y(r, port))


def main():
    cells = read_circuits()
    ports = cells["residue_stage"][0]
    devices, placed = {}, set()
    flatten(cells, "residue_stage", ports, {}, "", devices)
    # The array and its switches sit on the charging sources, which keeps OUT short, and the
    # comparator's pair sits on the switches, which keeps VX short. PRESET's own path lies
    # between the charging sources and the array.
    comparator = comparator_block(devices, placed)
    charging = charging_block(devices, placed)
    array = capacitor_array(devices, placed)
    switches, logic = sampling_block(devices, placed)
    rows = charging + array + switches + comparator + logic + passives(devices, placed, "xsampling.")
    missing = sorted(set(devices) - placed)
    if missing:
        sys.exit(f"residue_stage.py: not placed: {', '.join(missing)}")
    canvas = Canvas()
    assemble(canvas, rows, ports)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    canvas.layout.write(OUTPUT, options)
    box = canvas.top.dbbox()
    print(f"residue_stage: {len(devices)} devices, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
