from pelac.devices import (
    TAP_MIN_UM,
    VIA_UM,
    Canvas,
    check_nmos,
    keep,
    nm,
    nmos_row,
    ptap_ring,
    reuse,
    row_of_cuts,
)
from pelac.technology import WIDE_METAL_UM, RuleError, check_minimum, rules, snap_down

PATTERN = "ABBA"
PINS = ("DA", "DB", "GA", "GB", "S", "VSS")

# three metal2 rails over the fingers, each one via high, between the vias' metal1 endcaps
RAIL_MIN_UM = max(rules["M2.a"], VIA_UM + 2 * rules["M2.c"])
PAIR_MIN_FINGER_W_UM = round(3 * RAIL_MIN_UM + 2 * rules["M2.b"] + 2 * (rules["V1.c1"] - rules["M2.c"]) + 2 * (rules["Cnt.c"] - rules["M1.c1"]), 6)


def check_pair(w, l, ng, dummies):
    if int(ng) == ng and ng % 4:
        raise RuleError(f"ng = {ng} is no multiple of 4; the {PATTERN} common-centroid pattern places two-finger units")
    finger = check_nmos(w, l, ng)
    check_minimum("w / ng", finger, PAIR_MIN_FINGER_W_UM, "M2.a, M2.b and V1.c1", "(three Metal2 rails over the fingers)")
    if int(dummies) != dummies or dummies < 1:
        raise RuleError(f"dummies = {dummies} is under 1 a side; each end of the row needs a dummy finger for matching")
    return finger


def roles(ng, dummies):
    units = [PATTERN[k % len(PATTERN)] for k in range(ng)]
    return ["dummy"] * dummies + [unit for unit in units for _ in range(2)] + ["dummy"] * dummies


def diffusion_nets(ng, dummies):
    nets = ["S"] * (2 * ng + 2 * dummies + 1)
    for unit in range(ng):
        nets[dummies + 2 * unit + 1] = "D" + PATTERN[unit % len(PATTERN)]
    return nets


def rails(bottom, top):
    span = top - bottom
    space = rules["M2.b"]
    height = snap_down((span - 2 * space) / 3)
    if height > WIDE_METAL_UM:
        space = rules["M2.e"]
        height = snap_down((span - 2 * space) / 3)
    middle = snap_down((bottom + top - height) / 2)
    return {"DB": (bottom, bottom + height), "S": (middle, middle + height), "DA": (top - height, top)}


# w and ng are each side's total width and finger count; a dummy is one finger
def pair(layout, w, l, ng, dummies=2, name=None):
    finger = check_pair(w, l, ng, dummies)
    name = name or f"pair_w{nm(w)}_l{nm(l)}_ng{ng}_d{dummies}"
    sizes = {"w": w, "l": l, "ng": ng, "dummies": dummies}
    drawn = reuse(layout, "pair", sizes, name)
    if drawn:
        return drawn
    cell = layout.create_cell(name)
    canvas = Canvas(cell)
    ports = {}

    # the row: dummies, ABBA units, dummies
    gate_roles = roles(ng, dummies)
    heads = ["both" if role == "dummy" else "top" if role == "A" else "bottom" for role in gate_roles]
    row = nmos_row(canvas, finger, l, heads)
    nets = diffusion_nets(ng, dummies)

    # drains and sources on metal2 rails, DA above and DB below the common source
    low = row.strip_bottom + rules["V1.c1"] - rules["M2.c"]
    high = row.strip_top - rules["V1.c1"] + rules["M2.c"]
    tracks = rails(low, high)
    left = row.strips[0][0] - (rules["M2.c1"] - rules["V1.c"])
    right = row.strips[-1][1] + (rules["M2.c1"] - rules["V1.c"])
    for net, (bottom, top) in tracks.items():
        canvas.rect("Metal2", left, bottom, right, top)
        ports[net] = canvas.pin("Metal2", left, bottom, right, top, net)
        cuts = row_of_cuts(bottom, top, VIA_UM, rules["V1.b"], rules["M2.c"])
        for strip, strip_net in zip(row.strips, nets):
            if strip_net == net:
                middle = (strip[0] + strip[1]) / 2
                for cut_low, cut_high in cuts:
                    canvas.rect("Via1", middle - VIA_UM / 2, cut_low, middle + VIA_UM / 2, cut_high)

    # gate rails over the heads, A on top and B below, both across every active finger
    first, last = dummies, len(gate_roles) - dummies - 1
    for role, side in (("A", "top"), ("B", "bottom")):
        pad = next(row.head_metal(number, side) for number, one in enumerate(gate_roles) if one == role)
        box = (row.head_metal(first, "top")[0], pad[1], row.head_metal(last, "top")[2], pad[3])
        canvas.rect("Metal1", *box)
        ports["G" + role] = canvas.pin("Metal1", *box, "G" + role)

    # body ties around the row
    top_pad = row.head_metal(0, "top")
    bottom_pad = row.head_metal(0, "bottom")
    ring_left = row.activ[0] - rules["pSD.d"] - rules["pSD.c1"]
    ring_right = row.activ[2] + rules["pSD.d"] + rules["pSD.c1"]
    ring_top = max(top_pad[3] + rules["M1.e"], top_pad[3] - rules["M1.c1"] + rules["Cnt.d"] + rules["Gat.d"])
    ring_bottom = min(bottom_pad[1] - rules["M1.e"], bottom_pad[1] + rules["M1.c1"] - rules["Cnt.d"] - rules["Gat.d"])
    width = TAP_MIN_UM
    ptap_ring(canvas, ring_left, ring_bottom, ring_right, ring_top, width)
    ports["VSS"] = canvas.pin("Metal1", ring_left - width, ring_top, ring_right + width, ring_top + width, "VSS")

    # dummy gates to the ties
    for group in (range(dummies), range(len(gate_roles) - dummies, len(gate_roles))):
        first, last = group[0], group[-1]
        upper = (row.head_metal(first, "top"), row.head_metal(last, "top"))
        lower = (row.head_metal(first, "bottom"), row.head_metal(last, "bottom"))
        canvas.rect("Metal1", upper[0][0], upper[0][1], upper[1][2], ring_top + width / 2)
        canvas.rect("Metal1", lower[0][0], ring_bottom - width / 2, lower[1][2], lower[0][3])
    return keep(cell, "pair", sizes, ports)
