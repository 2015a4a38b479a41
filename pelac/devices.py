from dataclasses import dataclass, field
from typing import NamedTuple

import klayout.db as db

from pelac.technology import (
    CMIM_MAX_SIDE_UM,
    CMIM_MIN_SIDE_UM,
    CONTACT_ARRAY_ROWS,
    DBU_UM,
    GRID_UM,
    NMOS_MAX_FINGER_W_UM,
    NMOS_MAX_L_UM,
    NMOS_MAX_NG,
    NMOS_MIN_FINGER_W_UM,
    NMOS_MIN_L_UM,
    PMOS_MAX_FINGER_W_UM,
    PMOS_MAX_L_UM,
    PMOS_MAX_NG,
    PMOS_MIN_FINGER_W_UM,
    PMOS_MIN_L_UM,
    RPPD_MAX_L_UM,
    RPPD_MAX_W_UM,
    RPPD_MIN_L_UM,
    RPPD_MIN_W_UM,
    VIA_ARRAY_ROWS,
    RuleError,
    check_grid,
    check_maximum,
    check_minimum,
    layer,
    on_grid,
    rules,
    snap_down,
    snap_up,
)

# contact and via columns
CONTACT_UM = rules["Cnt.a"]
CONTACT_SPACE_UM = rules["Cnt.b"]
TAP_MIN_UM = rules["Cnt.a"] + 2 * rules["Cnt.c"]
STRIP_UM = rules["V1.a"] + 2 * rules["V1.c"]
VIA_UM = rules["V1.a"]


def nm(value):
    return int(round(value / DBU_UM))


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU_UM
    return layout


class Port(NamedTuple):
    layer: str
    box: db.DBox


class Drawn(NamedTuple):
    cell: db.Cell
    ports: dict


META = "pelac"


def reuse(layout, generator, sizes, name):
    # one cell for one set of sizes; sizes and ports live in the cell's meta info,
    # which is not written to GDS
    for cell in layout.each_cell():
        info = cell.meta_info_value(META)
        if info and info["generator"] == generator and info["sizes"] == sizes:
            if cell.name != name:
                raise RuleError(f"name = {name} asks for a second cell of the sizes of {cell.name}; one cell is kept for one set of sizes")
            return Drawn(cell, {text: Port(metal, db.DBox(*box)) for text, (metal, box) in info["ports"].items()})
    if layout.has_cell(name):
        raise RuleError(f"name = {name} is already a cell of other sizes in this layout")
    return None


def keep(cell, generator, sizes, ports):
    boxes = {text: [port.layer, [port.box.left, port.box.bottom, port.box.right, port.box.top]] for text, port in ports.items()}
    cell.add_meta_info(db.LayoutMetaInfo(META, {"generator": generator, "sizes": sizes, "ports": boxes}, None, False))
    return Drawn(cell, ports)


class Canvas:
    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout()
        if abs(self.layout.dbu - DBU_UM) > 1e-12:
            raise RuleError(f"layout database unit {self.layout.dbu} um is not {DBU_UM} um")

    def index(self, name):
        return self.layout.layer(*layer(name))

    def rect(self, name, x0, y0, x1, y1):
        box = db.Box(nm(x0), nm(y0), nm(x1), nm(y1))
        self.cell.shapes(self.index(name)).insert(box)
        return box

    def region(self, name, region):
        self.cell.shapes(self.index(name)).insert(region)

    def pin(self, metal, x0, y0, x1, y1, text):
        # the kit's KLayout LVS reads the text purpose, Magic takes the pin purpose as a port
        box = self.rect(f"{metal}.pin", x0, y0, x1, y1)
        where = db.Trans(box.center().x, box.center().y)
        for purpose in ("pin", "text"):
            self.cell.shapes(self.index(f"{metal}.{purpose}")).insert(db.Text(text, where))
        return Port(metal, box.to_dtype(DBU_UM))


def row_of_cuts(start, stop, size, space, margin):
    length = stop - start - 2 * margin
    count = int((length + space) / (size + space) + 1e-6)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = start + margin + snap_down((length - used) / 2)
    return [(first + k * (size + space), first + k * (size + space) + size) for k in range(count)]


def contacts(canvas, x0, y0, x1, y1, margin_x, margin_y):
    columns = row_of_cuts(x0, x1, CONTACT_UM, CONTACT_SPACE_UM, margin_x)
    rows = row_of_cuts(y0, y1, CONTACT_UM, CONTACT_SPACE_UM, margin_y)
    if len(columns) > CONTACT_ARRAY_ROWS and len(rows) > CONTACT_ARRAY_ROWS:
        columns = row_of_cuts(x0, x1, CONTACT_UM, rules["Cnt.b1"], margin_x)
    for left, right in columns:
        for bottom, top in rows:
            canvas.rect("Cont", left, bottom, right, top)
    return columns, rows


@dataclass
class Row:
    finger_w: float
    l: float
    gates: list
    strips: list
    strip_bottom: float
    strip_top: float
    diffusion_bottom: float
    diffusion_top: float
    activ: tuple
    heads: dict = field(default_factory=dict)

    def head_metal(self, gate, side):
        return self.heads[(gate, side)]


class Kind(NamedTuple):
    model: str
    key: str
    min_finger_w: float
    max_finger_w: float
    min_l: float
    max_l: float
    max_ng: int
    l_rule: str


NMOS = Kind("sg13_lv_nmos", "nmos", NMOS_MIN_FINGER_W_UM, NMOS_MAX_FINGER_W_UM, NMOS_MIN_L_UM, NMOS_MAX_L_UM, NMOS_MAX_NG, "Gat.a1")
PMOS = Kind("sg13_lv_pmos", "pmos", PMOS_MIN_FINGER_W_UM, PMOS_MAX_FINGER_W_UM, PMOS_MIN_L_UM, PMOS_MAX_L_UM, PMOS_MAX_NG, "Gat.a2")


def check_ng(ng, kind=NMOS):
    if int(ng) != ng or ng < 1:
        raise RuleError(f"ng = {ng} must be a whole number of at least 1")
    if ng > kind.max_ng:
        raise RuleError(f"ng = {ng} is over {kind.max_ng}, the kit's largest {kind.model} finger count ({kind.key}_maxNG)")


def check_finger(finger_w, l, name="w", kind=NMOS):
    check_grid(name, finger_w)
    check_grid("l", l)
    check_minimum(name, finger_w, kind.min_finger_w, "Act.a", f"({kind.model} minimum finger width)")
    check_maximum(name, finger_w, kind.max_finger_w, f"the kit's largest {kind.model} finger width ({kind.key}_maxW)")
    check_minimum("l", l, kind.min_l, kind.l_rule, f"({kind.model} minimum L)")
    check_maximum("l", l, kind.max_l, f"the kit's largest {kind.model} L ({kind.key}_maxL)")


# w is the total width of ng fingers, as the kit's devices and symbols give it
def finger_width(w, ng, kind=NMOS):
    check_ng(ng, kind)
    check_grid("w", w)
    finger = w / ng
    if not on_grid(finger):
        raise RuleError(f"w = {w} um over ng = {ng} gives fingers of {finger:.6g} um, off the {GRID_UM} um grid (SG13G2 Layout Rules, rule Offgrid)")
    return round(finger, 6)


def check_mos(w, l, ng, kind):
    finger = finger_width(w, ng, kind)
    check_finger(finger, l, "w / ng" if ng > 1 else "w", kind)
    return finger


def check_nmos(w, l, ng):
    return check_mos(w, l, ng, NMOS)


def check_pmos(w, l, ng):
    return check_mos(w, l, ng, PMOS)


# heads: "top", "bottom" or "both" for each gate, the channel from y 0 to finger_w
def mos_row(canvas, finger_w, l, heads, x0=0.0, kind=NMOS):
    check_finger(finger_w, l, "finger_w", kind)
    if set(heads) - {"top", "bottom", "both"}:
        raise RuleError(f"heads = {sorted(set(heads))} holds a side that is not top, bottom or both")
    w = finger_w
    narrow = w < TAP_MIN_UM - 1e-9

    # narrow fingers widen the diffusion around each contact, kept Gat.d off the gate
    gap = rules["Cnt.c"] + rules["Gat.d"] if narrow else rules["Cnt.f"]
    if narrow:
        bottom = snap_down((w - TAP_MIN_UM) / 2)
        diffusion = (bottom, bottom + TAP_MIN_UM)
    else:
        diffusion = (0.0, w)

    # fingers along x
    cuts = [x0 + rules["Cnt.c"]]
    gates = []
    for _ in heads:
        left = cuts[-1] + CONTACT_UM + gap
        gates.append((left, left + l))
        cuts.append(left + l + gap)
    right = cuts[-1] + CONTACT_UM + rules["Cnt.c"]

    # diffusion
    canvas.rect("Activ", x0, 0.0, right, w)
    if narrow:
        edges = [x0] + [edge for left, right_edge in gates for edge in (left - rules["Gat.d"], right_edge + rules["Gat.d"])] + [right]
        for k in range(0, len(edges), 2):
            canvas.rect("Activ", edges[k], diffusion[0], edges[k + 1], diffusion[1])

    # contacts and metal1 on every diffusion
    rows = row_of_cuts(diffusion[0], diffusion[1], CONTACT_UM, CONTACT_SPACE_UM, rules["Cnt.c"])
    strip_bottom = diffusion[0] + rules["Cnt.c"] - rules["M1.c1"]
    strip_top = diffusion[1] - rules["Cnt.c"] + rules["M1.c1"]
    shortfall = snap_up(rules["M1.d"] / STRIP_UM) - (strip_top - strip_bottom)
    if shortfall > 0:
        if all(side == "top" for side in heads):
            strip_bottom -= shortfall
        elif all(side == "bottom" for side in heads):
            strip_top += shortfall
        else:
            raise RuleError(f"finger_w = {w} um leaves diffusion metal under the area of SG13G2 Layout Rules, rule M1.d, with gate heads on both sides")
    strips = []
    for cut in cuts:
        for low, high in rows:
            canvas.rect("Cont", cut, low, cut + CONTACT_UM, high)
        margin = (STRIP_UM - CONTACT_UM) / 2
        strip = (cut - margin, cut + CONTACT_UM + margin)
        canvas.rect("Metal1", strip[0], strip_bottom, strip[1], strip_top)
        strips.append(strip)

    # gates and their contacted heads
    pad_width = max(l, CONTACT_UM + 2 * rules["Cnt.d"])
    head_low = max(strip_top + rules["M1.b"] + rules["M1.c1"], diffusion[1] + rules["Cnt.e"], diffusion[1] + rules["Gat.d"] + rules["Cnt.d"])
    head_high = min(strip_bottom - rules["M1.b"] - rules["M1.c1"], diffusion[0] - rules["Cnt.e"], diffusion[0] - rules["Gat.d"] - rules["Cnt.d"])
    row = Row(w, l, gates, strips, strip_bottom, strip_top, diffusion[0], diffusion[1], (x0, min(0.0, diffusion[0]), right, max(w, diffusion[1])))
    for number, ((left, right_edge), side) in enumerate(zip(gates, heads)):
        low, high = -rules["Gat.c"], w + rules["Gat.c"]
        pad_left = left - snap_down((pad_width - l) / 2)
        columns = row_of_cuts(pad_left, pad_left + pad_width, CONTACT_UM, CONTACT_SPACE_UM, rules["Cnt.d"])
        for place in ("top", "bottom"):
            if side not in (place, "both"):
                continue
            cut = (head_low, head_low + CONTACT_UM) if place == "top" else (head_high - CONTACT_UM, head_high)
            canvas.rect("GatPoly", pad_left, cut[0] - rules["Cnt.d"], pad_left + pad_width, cut[1] + rules["Cnt.d"])
            for column in columns:
                canvas.rect("Cont", column[0], cut[0], column[1], cut[1])
            metal = (columns[0][0] - rules["M1.c1"], cut[0] - rules["M1.c1"], columns[-1][1] + rules["M1.c1"], cut[1] + rules["M1.c1"])
            canvas.rect("Metal1", *metal)
            row.heads[(number, place)] = metal
            if place == "top":
                high = cut[1] + rules["Cnt.d"]
            else:
                low = cut[0] - rules["Cnt.d"]
        canvas.rect("GatPoly", left, low, right_edge, high)
    return row


def nmos_row(canvas, finger_w, l, heads, x0=0.0):
    return mos_row(canvas, finger_w, l, heads, x0, NMOS)


def gate_bar(canvas, row, ng):
    """One Metal1 bar over the top gate heads of a row, at least M1.d in area."""
    first, last = row.head_metal(0, "top"), row.head_metal(ng - 1, "top")
    width = last[2] - first[0]
    height = max(first[3] - first[1], snap_up(rules["M1.d"] / width))
    canvas.rect("Metal1", first[0], first[1], last[2], first[1] + height)


def nmos(layout, w, l, ng=1, name=None):
    finger = check_nmos(w, l, ng)
    name = name or f"nmos_w{nm(w)}_l{nm(l)}_ng{ng}"
    sizes = {"w": w, "l": l, "ng": ng}
    drawn = reuse(layout, "nmos", sizes, name)
    if drawn:
        return drawn.cell
    cell = layout.create_cell(name)
    canvas = Canvas(cell)
    row = nmos_row(canvas, finger, l, ["top"] * ng)
    gate_bar(canvas, row, ng)
    return keep(cell, "nmos", sizes, {}).cell


# the implant covers the gate heads too, so no pSD edge crosses a poly contact
def pmos_row(canvas, finger_w, l, heads, x0=0.0):
    row = mos_row(canvas, finger_w, l, heads, x0, PMOS)
    left, bottom, right, top = row.activ
    implant = rules["pSD.c"]
    poly = rules["Cnt.d"] - rules["M1.c1"]
    lowest = min([bottom - implant, -rules["pSD.i"]] + [metal[1] - poly for metal in row.heads.values()])
    highest = max([top + implant, finger_w + rules["pSD.i"]] + [metal[3] + poly for metal in row.heads.values()])
    canvas.rect("pSD", left - implant, lowest, right + implant, highest)
    well = rules["NW.c"]
    canvas.rect("NWell", left - well, bottom - well, right + well, top + well)
    return row


def pmos(layout, w, l, ng=1, name=None):
    finger = check_pmos(w, l, ng)
    name = name or f"pmos_w{nm(w)}_l{nm(l)}_ng{ng}"
    sizes = {"w": w, "l": l, "ng": ng}
    drawn = reuse(layout, "pmos", sizes, name)
    if drawn:
        return drawn.cell
    cell = layout.create_cell(name)
    canvas = Canvas(cell)
    row = pmos_row(canvas, finger, l, ["top"] * ng)
    gate_bar(canvas, row, ng)

    # NWell tie below the row, clear of the implant, the diffusion, the gate ends and the strips
    left, bottom, right, _ = row.activ
    implant = min(bottom - rules["pSD.c"], -rules["pSD.i"])
    top = snap_down(min(implant - rules["pSD.d1"], implant - rules["Cnt.g1"] + rules["Cnt.c"], bottom - rules["Act.b"],
                        -rules["Gat.c"] - rules["Gat.d"], row.strip_bottom - rules["M1.b"]))
    ntap(canvas, left, top - TAP_MIN_UM, right, top)
    well = rules["NW.c"]
    canvas.rect("NWell", left - well, top - TAP_MIN_UM - rules["NW.e"], right + well, row.activ[3] + well)
    return keep(cell, "pmos", sizes, {}).cell


def check_tap(name, width):
    check_grid(name, width)
    check_minimum(name, width, TAP_MIN_UM, "Cnt.a and Cnt.c", "(one contact with its diffusion enclosure)")


def ptap(canvas, x0, y0, x1, y1):
    for value, label in ((x0, "x0"), (y0, "y0"), (x1, "x1"), (y1, "y1")):
        check_grid(label, value)
    check_tap("tap width", x1 - x0)
    check_tap("tap height", y1 - y0)
    enclosure = rules["pSD.c1"]
    area = (x1 - x0 + 2 * enclosure) * (y1 - y0 + 2 * enclosure)
    if area < rules["pSD.k"] - 1e-9:
        raise RuleError(f"tap pSD area {area:.4f} um2 is under {rules['pSD.k']} um2 (SG13G2 Layout Rules, rule pSD.k)")
    canvas.rect("Activ", x0, y0, x1, y1)
    canvas.rect("pSD", x0 - enclosure, y0 - enclosure, x1 + enclosure, y1 + enclosure)
    contacts(canvas, x0, y0, x1, y1, rules["Cnt.c"], rules["Cnt.c"])
    canvas.rect("Metal1", x0, y0, x1, y1)


# N+ diffusion in its own NWell; no nSD is drawn, because N+ is the diffusion that pSD leaves open
def ntap(canvas, x0, y0, x1, y1):
    for value, label in ((x0, "x0"), (y0, "y0"), (x1, "x1"), (y1, "y1")):
        check_grid(label, value)
    check_tap("tap width", x1 - x0)
    check_tap("tap height", y1 - y0)
    area = (x1 - x0) * (y1 - y0)
    if area < rules["Act.d"] - 1e-9:
        raise RuleError(f"tap area {area:.4f} um2 is under {rules['Act.d']} um2 (SG13G2 Layout Rules, rule Act.d)")
    canvas.rect("Activ", x0, y0, x1, y1)
    well = rules["NW.e"]
    canvas.rect("NWell", x0 - well, y0 - well, x1 + well, y1 + well)
    contacts(canvas, x0, y0, x1, y1, rules["Cnt.c"], rules["Cnt.c"])
    canvas.rect("Metal1", x0, y0, x1, y1)


def check_ring_box(x0, y0, x1, y1, names=("box width", "box height")):
    for label, size in zip(names, (x1 - x0, y1 - y0)):
        check_grid(label, size)
    for value, label in ((x0, "box x0"), (y0, "box y0"), (x1, "box x1"), (y1, "box y1")):
        check_grid(label, value)
    hole = 2 * rules["pSD.c1"]
    for label, size in zip(names, (x1 - x0, y1 - y0)):
        check_minimum(label, size, rules["pSD.b"] + hole, "pSD.b", "(the pSD notch inside the ring)")
    area = (x1 - x0 - hole) * (y1 - y0 - hole)
    if area < rules["pSD.l"] - 1e-9:
        raise RuleError(f"{names[0]} and {names[1]} leave a pSD hole of {area:.4f} um2 inside the ring, under {rules['pSD.l']} um2 (SG13G2 Layout Rules, rule pSD.l)")


def ptap_ring(canvas, x0, y0, x1, y1, width):
    check_tap("width", width)
    check_ring_box(x0, y0, x1, y1)
    outer = db.Box(nm(x0 - width), nm(y0 - width), nm(x1 + width), nm(y1 + width))
    inner = db.Box(nm(x0), nm(y0), nm(x1), nm(y1))
    frame = db.Region(outer) - db.Region(inner)
    enclosure = nm(rules["pSD.c1"])
    canvas.region("Activ", frame)
    canvas.region("pSD", db.Region(outer.enlarged(enclosure, enclosure)) - db.Region(inner.enlarged(-enclosure, -enclosure)))
    canvas.region("Metal1", frame)

    # contacts on the centre line, the bars across the corners
    margin = snap_down((width - CONTACT_UM) / 2)
    for low in (y0 - width, y1):
        for left, right in row_of_cuts(x0 - width, x1 + width, CONTACT_UM, CONTACT_SPACE_UM, rules["Cnt.c"]):
            canvas.rect("Cont", left, low + margin, right, low + margin + CONTACT_UM)
    clearance = CONTACT_SPACE_UM - margin
    for left in (x0 - width, x1):
        for low, high in row_of_cuts(y0, y1, CONTACT_UM, CONTACT_SPACE_UM, clearance):
            canvas.rect("Cont", left + margin, low, left + margin + CONTACT_UM, high)
    return frame


def via_stack(canvas, x0, y0, x1, y1, bottom=1, top=5):
    if not 1 <= bottom < top <= 5:
        raise RuleError(f"via stack from Metal{bottom} to Metal{top} is not within Metal1 to Metal5")
    for value, label in ((x0, "x0"), (y0, "y0"), (x1, "x1"), (y1, "y1")):
        check_grid(label, value)
    cut = f"V{bottom}"
    for label, size in (("box width", x1 - x0), ("box height", y1 - y0)):
        check_minimum(label, size, rules[f"{cut}.a"] + 2 * rules[f"{cut}.c1"], f"{cut}.a and {cut}.c1", "(one via with its endcap enclosure)")
    area = (x1 - x0) * (y1 - y0)
    rule = max((f"M{metal}.d" for metal in range(bottom, top + 1)), key=lambda name: rules[name])
    if area < rules[rule] - 1e-9:
        raise RuleError(f"box area {area:.4f} um2 is under {rules[rule]} um2 (SG13G2 Layout Rules, rule {rule})")

    for metal in range(bottom, top + 1):
        canvas.rect(f"Metal{metal}", x0, y0, x1, y1)
    for via in range(bottom, top):
        name = f"V{via}"
        margin = max(rules[f"{name}.c1"], rules[f"M{via + 1}.c1"])
        columns = row_of_cuts(x0, x1, rules[f"{name}.a"], rules[f"{name}.b"], margin)
        rows = row_of_cuts(y0, y1, rules[f"{name}.a"], rules[f"{name}.b"], margin)
        if len(columns) > VIA_ARRAY_ROWS and len(rows) > VIA_ARRAY_ROWS:
            columns = row_of_cuts(x0, x1, rules[f"{name}.a"], rules[f"{name}.b1"], margin)
        for left, right in columns:
            for low, high in rows:
                canvas.rect(f"Via{via}", left, low, right, high)


# cap_cmim

VMIM_UM = rules["TV1.a"]


def check_cmim(w, l):
    for name, value in (("w", w), ("l", l)):
        check_grid(name, value)
        check_minimum(name, value, CMIM_MIN_SIDE_UM, "MIM.a", "(cap_cmim minimum side)")
        check_maximum(name, value, CMIM_MAX_SIDE_UM, "the kit's largest cap_cmim side (cmim_maxLW)")
    area = w * l
    if area < rules["MIM.f"] - 1e-9:
        raise RuleError(f"w x l = {area:.4f} um2 is under {rules['MIM.f']} um2 (SG13G2 Layout Rules, rule MIM.f)")
    if area > rules["MIM.g"] + 1e-9:
        raise RuleError(f"w x l = {area:.1f} um2 is over {rules['MIM.g']} um2 (SG13G2 Layout Rules, rule MIM.g)")


def vmim_array(canvas, x0, y0, x1, y1):
    columns = row_of_cuts(x0, x1, VMIM_UM, rules["TV1.b"], 0.0)
    rows = row_of_cuts(y0, y1, VMIM_UM, rules["TV1.b"], 0.0)
    if not columns or not rows:
        raise RuleError(f"no Vmim fits in {x1 - x0:.3f} x {y1 - y0:.3f} um (SG13G2 Layout Rules, rules TV1.a and MIM.d)")
    for left, right in columns:
        for bottom, top in rows:
            canvas.rect("Vmim", left, bottom, right, top)
    return columns[0][0], rows[0][0], columns[-1][1], rows[-1][1]


# the MIM and its top vias, lower-left corner at x0, y0
def mim(canvas, x0, y0, w, l, margin=None):
    margin = rules["MIM.d"] if margin is None else margin
    canvas.rect("MIM", x0, y0, x0 + w, y0 + l)
    return vmim_array(canvas, x0 + margin, y0 + margin, x0 + w - margin, y0 + l - margin)


def cap_cmim(layout, w, l, name=None):
    check_cmim(w, l)
    name = name or f"cap_cmim_w{nm(w)}_l{nm(l)}"
    sizes = {"w": w, "l": l}
    drawn = reuse(layout, "cap_cmim", sizes, name)
    if drawn:
        return drawn
    cell = layout.create_cell(name)
    canvas = Canvas(cell)
    vias = mim(canvas, 0.0, 0.0, w, l)

    # top plate patch over the vias, at least TM1.a
    enclosure = rules["TV1.d"]
    patch = [vias[0] - enclosure, vias[1] - enclosure, vias[2] + enclosure, vias[3] + enclosure]
    for low, high in ((0, 2), (1, 3)):
        short = rules["TM1.a"] - (patch[high] - patch[low])
        if short > 0:
            patch[low] -= snap_up(short / 2)
            patch[high] += snap_up(short / 2)
    canvas.rect("TopMetal1", *patch)
    plate = rules["MIM.c"]
    canvas.rect("Metal5", -plate, -plate, w + plate, l + plate)
    ports = {
        "PLUS": canvas.pin("TopMetal1", *patch, "PLUS"),
        "MINUS": canvas.pin("Metal5", -plate, -plate, w + plate, -plate + 0.3, "MINUS"),
    }
    return keep(cell, "cap_cmim", sizes, ports)


# rppd

def check_rppd(w, l):
    check_grid("w", w)
    check_grid("l", l)
    check_minimum("w", w, RPPD_MIN_W_UM, "Rppd.a", "(rppd minimum width)")
    check_maximum("w", w, RPPD_MAX_W_UM, "the kit's largest rppd width (rppd_maxW)")
    check_minimum("l", l, RPPD_MIN_L_UM, "Rppd.e", "(rppd minimum length)")
    check_maximum("l", l, RPPD_MAX_L_UM, "the kit's largest rppd length (rppd_maxL)")


# one straight body from y 0 to l, PLUS head below it and MINUS head above
def rppd(layout, w, l, name=None):
    check_rppd(w, l)
    name = name or f"rppd_w{nm(w)}_l{nm(l)}"
    sizes = {"w": w, "l": l}
    drawn = reuse(layout, "rppd", sizes, name)
    if drawn:
        return drawn
    cell = layout.create_cell(name)
    canvas = Canvas(cell)

    # body and heads
    head = rules["Rppd.c"] + CONTACT_UM + rules["Cnt.d"]
    canvas.rect("GatPoly", 0.0, -head, w, l + head)
    canvas.rect("PolyRes", 0.0, 0.0, w, l)
    canvas.rect("SalBlock", -rules["Sal.c"], 0.0, w + rules["Sal.c"], l)
    implant = rules["Rppd.b"]
    canvas.rect("pSD", -implant, -head - implant, w + implant, l + head + implant)
    block = rules["Rppd.d"]
    canvas.rect("EXTBlock", -block, -head - block, w + block, l + head + block)

    # The kit's DRC holds the contact row at exactly Rppd.c from the salicide block,
    # so the row is not centred in its head.
    columns = row_of_cuts(0.0, w, CONTACT_UM, CONTACT_SPACE_UM, rules["Cnt.d"])
    ports = {}
    for text, low in (("PLUS", -rules["Rppd.c"] - CONTACT_UM), ("MINUS", l + rules["Rppd.c"])):
        for left, right in columns:
            canvas.rect("Cont", left, low, right, low + CONTACT_UM)
        metal = (rules["Cnt.d"] - rules["M1.c1"], low - rules["M1.c1"], w - rules["Cnt.d"] + rules["M1.c1"], low + CONTACT_UM + rules["M1.c1"])
        canvas.rect("Metal1", *metal)
        ports[text] = canvas.pin("Metal1", *metal, text)
    return keep(cell, "rppd", sizes, ports)
