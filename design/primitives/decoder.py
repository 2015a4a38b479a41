import sys
from pathlib import Path

import klayout.db as db

from pelac.devices import VIA_UM, Canvas, Drawn, new_layout, nmos, pmos, ptap
from pelac.technology import DBU_UM, RuleError, layer, rules, snap_down, snap_up

NMOS_W_UM = 0.5
PMOS_W_UM = 1.3
L_UM = 0.13
RAIL_UM = 0.40
PIN_UM = 0.40

# metal2 columns and metal3 tracks, each one via wide, one spacing apart
WIRE_UM = rules["M2.a"]
PITCH_UM = round(max(rules["M2.a"] + rules["M2.b"], rules["M3.a"] + rules["M3.b"], VIA_UM + rules["V1.b"]), 6)
CAP_UM = VIA_UM / 2 + max(rules["M2.c1"], rules["M3.c1"], rules["V1.c1"])
GROUP_GAP_UM = snap_up(max(0.0, 2 * CAP_UM + rules["M2.b"] - PITCH_UM))
SUPPLIES = ("VDD", "VSS")
INPUTS = tuple(f"D{k}" for k in range(6))
OUTPUTS = ("Q0", "Q1", "Q2") + tuple(f"U{k}" for k in range(7))

# one nmos below and one pmos above on a common gate: gate, nmos left and right, pmos left and right
SLOTS = [
    # binary bits, input and output inverters
    ("D0", "VSS", "D0B", "VDD", "D0B"),
    ("D0B", "VSS", "Q0", "VDD", "Q0"),
    ("D1", "VSS", "D1B", "VDD", "D1B"),
    ("D1B", "VSS", "Q1", "VDD", "Q1"),
    ("D2", "VSS", "D2B", "VDD", "D2B"),
    ("D2B", "VSS", "Q2", "VDD", "Q2"),
    # three MSBs, input and restoring inverters
    ("D3", "VSS", "D3B", "VDD", "D3B"),
    ("D3B", "VSS", "D3T", "VDD", "D3T"),
    ("D4", "VSS", "D4B", "VDD", "D4B"),
    ("D4B", "VSS", "D4T", "VDD", "D4T"),
    ("D5", "VSS", "D5B", "VDD", "D5B"),
    ("D5B", "VSS", "D5T", "VDD", "D5T"),
    # U0, nor3
    ("D3T", "VSS", "U0B", "VDD", "P0A"),
    ("D4T", "VSS", "U0B", "P0A", "P0B"),
    ("D5T", "VSS", "U0B", "P0B", "U0B"),
    ("U0B", "VSS", "U0", "VDD", "U0"),
    # U1, nor2
    ("D4T", "VSS", "U1B", "VDD", "P1"),
    ("D5T", "VSS", "U1B", "P1", "U1B"),
    ("U1B", "VSS", "U1", "VDD", "U1"),
    # U2, aoi21
    ("D3T", "VSS", "N2", "VDD", "P2"),
    ("D4T", "N2", "U2B", "VDD", "P2"),
    ("D5T", "VSS", "U2B", "P2", "U2B"),
    ("U2B", "VSS", "U2", "VDD", "U2"),
    # U3, from the input inverter of D5
    ("D5B", "VSS", "U3", "VDD", "U3"),
    # U4, oai21
    ("D3T", "VSS", "N4", "VDD", "P4"),
    ("D4T", "VSS", "N4", "P4", "U4B"),
    ("D5T", "N4", "U4B", "VDD", "U4B"),
    ("U4B", "VSS", "U4", "VDD", "U4"),
    # U5, nand2
    ("D4T", "VSS", "N5", "VDD", "U5B"),
    ("D5T", "N5", "U5B", "VDD", "U5B"),
    ("U5B", "VSS", "U5", "VDD", "U5"),
    # U6, nand3
    ("D3T", "VSS", "N6A", "VDD", "U6B"),
    ("D4T", "N6A", "N6B", "VDD", "U6B"),
    ("D5T", "N6B", "U6B", "VDD", "U6B"),
    ("U6B", "VSS", "U6", "VDD", "U6"),
]


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*layer(name))))


# metal1 of a drawn device: diffusion strips from left to right, the gate bar and the NWell tie
def terminals(cell):
    metal = region(cell, "Metal1").merged()
    activ = region(cell, "Activ")
    implant = region(cell, "pSD")
    tie = metal.interacting(activ - implant) if not implant.is_empty() else db.Region()
    strips = metal.interacting(activ) - tie
    boxes = sorted((polygon.bbox().to_dtype(DBU_UM) for polygon in strips.each()), key=lambda box: box.left)
    bar = (metal - metal.interacting(activ)).bbox().to_dtype(DBU_UM)
    return boxes, bar, tie.bbox().to_dtype(DBU_UM) if not tie.is_empty() else None


def centre(low, high):
    return snap_down((low + high) / 2)


class Router:
    def __init__(self, canvas):
        self.canvas = canvas
        self.pins = {}

    def pin(self, net, x, y, side):
        self.pins.setdefault(net, []).append((x, y, side))

    def lift(self, side, height):
        self.pins = {net: [(x, y + height if pin_side == side else y, pin_side) for x, y, pin_side in pins] for net, pins in self.pins.items()}

    # lower tracks carry nets of the nmos alone, upper ones nets of the pmos alone
    def group(self, net):
        sides = {side for _, _, side in self.pins[net]}
        return 0 if sides == {"n"} else 2 if sides == {"p"} else 1

    def tracks(self, bottom):
        trunks = {}
        for net, pins in self.pins.items():
            columns = sorted({x for x, _, _ in pins})
            if len(columns) > 1:
                left, right = columns[0] - CAP_UM, columns[-1] + CAP_UM
                short = snap_up(rules["M3.d"] / WIRE_UM) - (right - left)
                trunks[net] = (left, right + max(short, 0.0))
        rows, groups = [], []
        for group in range(3):
            used = []
            for net in sorted((net for net in trunks if self.group(net) == group), key=lambda net: trunks[net]):
                left, right = trunks[net]
                for number, end in enumerate(used):
                    if end + rules["M3.b"] <= left + 1e-9:
                        used[number] = right
                        rows[len(rows) - len(used) + number].append(net)
                        break
                else:
                    used.append(right)
                    rows.append([net])
                    groups.append(group)

        # two nets may meet end to end in one column only across groups, so groups stand further apart
        heights = {}
        for number, (nets, group) in enumerate(zip(rows, groups)):
            for net in nets:
                heights[net] = round(bottom + number * PITCH_UM + group * GROUP_GAP_UM, 6)
        return trunks, heights

    def draw(self, trunks, heights, reach):
        columns = {}
        for net, pins in self.pins.items():
            for x, y, _ in pins:
                self.canvas.rect("Via1", x - VIA_UM / 2, y - VIA_UM / 2, x + VIA_UM / 2, y + VIA_UM / 2)
            for x in {x for x, _, _ in pins}:
                ys = [y for column, y, _ in pins if column == x] + ([heights[net]] if net in heights else [])
                low, high = min(ys) - CAP_UM, max(ys) + CAP_UM
                if net in reach and reach[net][0] == x:
                    low, high = min(low, reach[net][1]), max(high, reach[net][1])
                columns.setdefault(x, []).append((low, high, net))
        for x, spans in columns.items():
            spans.sort()
            for (low, high, net), (next_low, _, other) in zip(spans, spans[1:]):
                if next_low - high < rules["M2.b"] - 1e-9:
                    raise RuleError(f"metal2 column at x = {x:.3f} um holds {net} and {other} closer than M2.b")
            for low, high, net in spans:
                if (high - low) * WIRE_UM < rules["M2.d"] - 1e-9:
                    raise RuleError(f"metal2 column of {net} at x = {x:.3f} um is under the area of M2.d")
                self.canvas.rect("Metal2", x - WIRE_UM / 2, low, x + WIRE_UM / 2, high)
        for net, (left, right) in trunks.items():
            y = heights[net]
            self.canvas.rect("Metal3", left, y - WIRE_UM / 2, right, y + WIRE_UM / 2)
            for x in {x for x, _, _ in self.pins[net]}:
                self.canvas.rect("Via2", x - VIA_UM / 2, y - VIA_UM / 2, x + VIA_UM / 2, y + VIA_UM / 2)


def draw(layout):
    if layout.has_cell("decoder"):
        raise RuleError("the layout already holds a cell decoder")
    n_cell = nmos(layout, NMOS_W_UM, L_UM)
    p_cell = pmos(layout, PMOS_W_UM, L_UM)
    n_strips, n_bar, _ = terminals(n_cell)
    p_strips, p_bar, p_tie = terminals(p_cell)
    top = layout.create_cell("decoder")
    canvas = Canvas(top)
    router = Router(canvas)

    # columns of a slot: left strip, right strip, then the gate one pitch to the right
    left = centre(n_strips[0].left, n_strips[0].right)
    right = centre(n_strips[1].left, n_strips[1].right)
    if right - left < PITCH_UM - 1e-9:
        raise RuleError(f"device strips {right - left:.3f} um apart are closer than one metal2 pitch")
    gate = right + PITCH_UM
    slot = snap_up(gate + PITCH_UM - left)

    # from the bottom: the substrate tie, the nmos row, the tracks, the pmos row mirrored so its gates face down
    rail_top = snap_down(min(-rules["pSD.j"] - rules["pSD.c1"], n_strips[0].bottom - rules["M1.b"]))
    rail_bottom = rail_top - RAIL_UM

    # pins of the pmos are placed below a height of 0 and lifted once the tracks are known
    for number, (gate_net, *nets) in enumerate(SLOTS):
        x = number * slot
        for side, strips, bar, sign, strip_nets in (("n", n_strips, n_bar, 1, nets[:2]), ("p", p_strips, p_bar, -1, nets[2:])):
            for net, strip in zip(strip_nets, strips):
                if net not in SUPPLIES:
                    router.pin(net, x + centre(strip.left, strip.right), sign * centre(strip.bottom, strip.top), side)
            router.pin(gate_net, x + gate, sign * centre(bar.bottom, bar.top), side)
    # the tracks run between the two rows of gate bars
    trunks, heights = router.tracks(snap_up(n_bar.top + rules["M1.b"]) + WIRE_UM / 2)
    p_origin = snap_up(max(heights.values()) + WIRE_UM / 2 + rules["M1.b"] + p_bar.top)
    router.lift("p", p_origin)

    # devices, their gate bars out to the gate column, and supply strips onto the rails
    tie_bottom, tie_top = p_origin - p_tie.top, p_origin - p_tie.bottom
    for number, (_, *nets) in enumerate(SLOTS):
        x = number * slot
        top.insert(db.DCellInstArray(n_cell.cell_index(), db.DTrans(x, 0.0)))
        top.insert(db.DCellInstArray(p_cell.cell_index(), db.DTrans(db.DTrans.M0, x, p_origin)))
        canvas.rect("Metal1", x + n_bar.left, n_bar.bottom, x + gate + CAP_UM, n_bar.top)
        canvas.rect("Metal1", x + p_bar.left, p_origin - p_bar.top, x + gate + CAP_UM, p_origin - p_bar.bottom)
        for net, strip in zip(nets[:2], n_strips):
            if net == "VSS":
                canvas.rect("Metal1", x + strip.left, rail_top - RAIL_UM / 2, x + strip.right, strip.bottom + rules["M1.c1"])
            elif net == "VDD":
                raise RuleError(f"slot {number} puts VDD on an nmos strip")
        for net, strip in zip(nets[2:], p_strips):
            if net == "VDD":
                canvas.rect("Metal1", x + strip.left, p_origin - strip.bottom - rules["M1.c1"], x + strip.right, tie_bottom + RAIL_UM / 2)
            elif net == "VSS":
                raise RuleError(f"slot {number} puts VSS on a pmos strip")

    # rails and wells over the whole row
    width = snap_up((len(SLOTS) - 1) * slot + gate + CAP_UM)
    ptap(canvas, 0.0, rail_bottom, width, rail_top)
    canvas.rect("Metal1", 0.0, tie_bottom, width, tie_top)
    for name in ("NWell", "pSD"):
        box = region(top, name).interacting(region(top, "NWell")).bbox().to_dtype(DBU_UM)
        canvas.rect(name, box.left, box.bottom, box.right, box.top)

    # inputs leave at the bottom edge from their nmos gate, outputs at the top edge from a pmos drain
    ends = {}
    for net in INPUTS + OUTPUTS:
        side, edge = ("n", rail_bottom) if net in INPUTS else ("p", tie_top)
        ends[net] = (min(x for x, _, pin_side in router.pins[net] if pin_side == side), edge)
    router.draw(trunks, heights, ends)
    ports = {}
    for net, (x, edge) in ends.items():
        low, high = (edge, edge + PIN_UM) if net in INPUTS else (edge - PIN_UM, edge)
        ports[net] = canvas.pin("Metal2", x - WIRE_UM / 2, low, x + WIRE_UM / 2, high, net)
    ports["VSS"] = canvas.pin("Metal1", 0.0, rail_bottom, width, rail_top, "VSS")
    ports["VDD"] = canvas.pin("Metal1", 0.0, tie_bottom, width, tie_top, "VDD")
    return Drawn(top, ports)


def decoder(layout):
    return draw(layout).cell


def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: decoder.py OUTDIR")
    folder = Path(arguments[0])
    folder.mkdir(parents=True, exist_ok=True)
    layout = new_layout()
    cell = decoder(layout)
    cell.flatten(True)
    path = folder / "decoder.gds"
    layout.write(str(path))
    print(path)


if __name__ == "__main__":
    main(sys.argv[1:])
