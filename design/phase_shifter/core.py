import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "design" / "primitives"))

from pelac import sizing  # noqa: E402
from pelac.devices import TAP_MIN_UM, Canvas, cap_cmim, new_layout, row_of_cuts, rppd, via_stack  # noqa: E402
from pelac.primitives.guard_ring import guard_ring  # noqa: E402
from pelac.primitives.pair import pair  # noqa: E402
from pelac.primitives.spiral import spiral  # noqa: E402
from pelac.technology import layer, rules  # noqa: E402
from switched_array import INPUTS, label_layers  # noqa: E402
from switched_array import draw as draw_array  # noqa: E402

NAME = "core"

# devices, as in the schematic
PAIR = {"w": 80.0, "l": 0.13, "ng": 16, "dummies": 2}
TAIL_SIDE_UM = 35.4
COUPLING_SIDE_UM = 26.0
DECOUPLING_SIDE_UM = 40.0
FIXED_SIDE_UM = 3.0
RESISTOR_W_UM = 0.5
GATE_RESISTOR_L_UM = 20.0
DIVIDER_TOP_L_UM = 100.0
DIVIDER_BOTTOM_L_UM = 300.0

# floor plan: spiral centred on the origin, pair under its centre tap, array below turned by 270 degrees
PAIR_Y_UM = -205.0
RING_MARGIN_UM = 0.5
STRAP_UM = 1.0
ARRAY_TOP_UM = -252.0
JOG_UM = 10.0
END_OVERLAP_UM = 1.5
VDD_BAR = (-187.0, -181.0)
TRUNK_X = (-177.5, -171.5)
EDGE_UM = 177.5
CAP_TOP_UM = -190.0
CAP_GAP_UM = 6.0
LANDING_GAP_UM = 0.5
STACK_INSET_UM = 0.7
STACK_UM = 3.0
DRAIN_JOG_X = (12.0, 13.46)
OUTP_STACK_Y = (-218.0, -214.0)
OUTN_STACK_Y = (-196.0, -192.0)
GATE_EXIT_X = 6.0
GATE_TRACK_UM = 1.0
GA_TRACK_Y = -199.0
GB_TRACK_Y = -211.0
GATE_RESISTOR_X = (-4.0, 9.0)
GATE_RESISTOR_TOP_UM = -215.0
VSS_BAR = (-242.0, -238.0)
WIRE_UM = 1.0
TAB_UM = 4.0
PIN_UM = 1.0
DIVIDER_X = (-152.0, -148.0)
DIVIDER_TOP_UM = -238.0
VSS_RISER_X = -146.0


class Placed:
    def __init__(self, ports, trans):
        self.ports = {name: port.box.transformed(trans) for name, port in ports.items()}

    def __getitem__(self, name):
        return self.ports[name]


def flat(cell):
    copy = cell.layout().create_cell(cell.name + "_flat")
    copy.copy_tree(cell)
    copy.flatten(True)
    return copy


def copy_drawn(layout, source, name, keep_layers=()):
    # drawn layers only, so that the children's pins do not label the core's nets
    labels = label_layers() - {layer(kept) for kept in keep_layers}
    cell = layout.create_cell(name)
    for index in source.layout().layer_indexes():
        info = source.layout().get_info(index)
        if (info.layer, info.datatype) not in labels and not source.shapes(index).is_empty():
            cell.shapes(layout.layer(info.layer, info.datatype)).insert(source.shapes(index))
    return cell


def place(top, drawn, trans, name, keep_layers=()):
    cell = copy_drawn(top.layout(), flat(drawn.cell), name, keep_layers)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return Placed(drawn.ports, trans)


def box(x0, y0, x1, y1):
    return db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def rect(canvas, name, area):
    canvas.rect(name, area.left, area.bottom, area.right, area.top)


def cuts(canvas, name, area, size, space, margin):
    for left, right in row_of_cuts(area.left, area.right, size, space, margin):
        for bottom, top in row_of_cuts(area.bottom, area.top, size, space, margin):
            canvas.rect(name, left, bottom, right, top)


def stack(canvas, area, bottom, top):
    # metals 1 to 5, then 6 for TopMetal1 and 7 for TopMetal2
    if bottom < 5:
        via_stack(canvas, area.left, area.bottom, area.right, area.top, bottom=bottom, top=min(top, 5))
    if bottom <= 5 and top >= 6:
        rect(canvas, "Metal5", area)
        rect(canvas, "TopMetal1", area)
        cuts(canvas, "TopVia1", area, rules["TV1.a"], rules["TV1.b"], rules["TV1.d"])
    if top >= 7:
        rect(canvas, "TopMetal2", area)
        cuts(canvas, "TopVia2", area, rules["TV2.a"], rules["TV2.b"], max(rules["TV2.c"], rules["TV2.d"]))


def pin(canvas, ports, metal, area, net):
    ports[net] = canvas.pin(metal, area.left, area.bottom, area.right, area.top, net)


def label(canvas, metal, area, net):
    # an inner net's name for probes of the extraction, on the text purpose and with no pin
    centre = area.center()
    canvas.cell.shapes(canvas.index(f"{metal}.text")).insert(db.Text(net, db.DTrans(centre.x, centre.y).to_itype(canvas.layout.dbu)))


def capacitor(top, scratch, side, x0, y1, name):
    # MIM from x0 rightwards and from y1 downwards
    drawn = cap_cmim(scratch, side, side)
    placed = place(top, drawn, db.DCplxTrans(1.0, 0.0, False, x0, y1 - side), name)
    placed.mim = box(x0, y1 - side, x0 + side, y1)
    placed.plate = placed.mim.enlarged(rules["MIM.c"], rules["MIM.c"])
    return placed


def resistor(top, scratch, length, x0, y1, name):
    # body from y1 downwards; MINUS head on top, PLUS head below
    drawn = rppd(scratch, RESISTOR_W_UM, length)
    return place(top, drawn, db.DCplxTrans(1.0, 0.0, False, x0, y1 - length), name)


def beside(cap, y):
    # a via landing for the top plate, on the plate's side towards the pair
    if cap.mim.center().x < 0:
        left = cap.plate.right + LANDING_GAP_UM
    else:
        left = cap.plate.left - LANDING_GAP_UM - STACK_UM
    return box(left, y - STACK_UM / 2, left + STACK_UM, y + STACK_UM / 2)


def head_pad(canvas, head):
    # a pad over a resistor head wide enough for a via stack
    area = box(head.left - 0.3, head.center().y - 0.5, head.right + 0.3, head.center().y + 0.5)
    rect(canvas, "Metal1", area)
    return area


def draw(layout):
    top = layout.create_cell(NAME)
    canvas = Canvas(top)
    scratch = new_layout()
    ports = {}

    # spiral on the origin; the kit's LVS reads its IND labels
    coil = place(top, spiral(scratch, **sizing.SPIRAL), db.DCplxTrans(), f"{NAME}_spiral", ("IND.pin", "IND.text"))

    # switched array below, turned so that its tank end faces the spiral
    drawn = draw_array(scratch)
    turned = drawn.cell.dbbox().transformed(db.DCplxTrans(1.0, 270.0, False, 0.0, 0.0))
    array_trans = db.DCplxTrans(1.0, 270.0, False, 0.0, round(ARRAY_TOP_UM - turned.top, 3))
    array = place(top, drawn, array_trans, f"{NAME}_array")
    array_box = drawn.cell.dbbox().transformed(array_trans)
    array_metal = db.Region(drawn.cell.begin_shapes_rec(scratch.layer(*layer("TopMetal2")))).merged()
    array_metal.transform(array_trans.to_itrans(scratch.dbu))

    # pair centred under the centre tap, rails across, DA (OUTN) on top
    pair_drawn = pair(scratch, **PAIR)
    source = pair_drawn.ports["S"].box
    pair_trans = db.DCplxTrans(1.0, 0.0, False, round(-source.center().x, 3), round(PAIR_Y_UM - source.center().y, 3))
    mos = place(top, pair_drawn, pair_trans, f"{NAME}_pair")
    inner = pair_drawn.cell.dbbox().transformed(pair_trans).enlarged(RING_MARGIN_UM, RING_MARGIN_UM)
    ring_drawn = guard_ring(scratch, round(inner.width(), 3), round(inner.height(), 3), net="VSS")
    place(top, ring_drawn, db.DCplxTrans(1.0, 0.0, False, inner.left, inner.bottom), f"{NAME}_pair_ring")
    canvas.rect("Metal1", -STRAP_UM / 2, mos["VSS"].bottom, STRAP_UM / 2, inner.top + TAP_MIN_UM / 2)

    # tank straps from the spiral's leads to the array's TopMetal2 ends
    jog = (ARRAY_TOP_UM, ARRAY_TOP_UM + JOG_UM)
    for lead, end, net in (("LA", "P", "OUTP"), ("LB", "N", "OUTN")):
        lead_box = coil[lead]
        end_box = array_metal.interacting(db.Region(array[end].to_itype(layout.dbu))).bbox().to_dtype(layout.dbu)
        rect(canvas, "TopMetal1", box(lead_box.left, lead_box.top, lead_box.right, jog[0]))
        stack(canvas, box(lead_box.left, jog[0], lead_box.right, jog[1]), 6, 7)
        rect(canvas, "TopMetal2", box(min(lead_box.left, end_box.left), jog[0], max(lead_box.right, end_box.right), jog[1]))
        rect(canvas, "TopMetal2", box(end_box.left, end_box.top - END_OVERLAP_UM, end_box.right, jog[1]))
        pin(canvas, ports, "TopMetal2", box(end_box.left, jog[1] - PIN_UM, end_box.right, jog[1]), net)

    # drains onto the straps: DB (OUTP) down and left, DA (OUTN) up and right
    db_rail, da_rail, s_rail = mos["DB"], mos["DA"], mos["S"]
    outp = box(coil["LA"].left + STACK_INSET_UM, OUTP_STACK_Y[0], coil["LA"].right - STACK_INSET_UM, OUTP_STACK_Y[1])
    rect(canvas, "Metal2", box(-DRAIN_JOG_X[1], db_rail.bottom, db_rail.left, db_rail.top))
    rect(canvas, "Metal2", box(-DRAIN_JOG_X[1], db_rail.top, -DRAIN_JOG_X[0], outp.bottom))
    rect(canvas, "Metal2", box(outp.left, outp.bottom, -DRAIN_JOG_X[0], outp.top))
    stack(canvas, outp, 2, 6)
    outn = box(coil["LB"].left + STACK_INSET_UM, OUTN_STACK_Y[0], coil["LB"].right - STACK_INSET_UM, OUTN_STACK_Y[1])
    rect(canvas, "Metal2", box(da_rail.right, da_rail.bottom, DRAIN_JOG_X[1], da_rail.top))
    rect(canvas, "Metal2", box(DRAIN_JOG_X[0], da_rail.bottom, DRAIN_JOG_X[1], outn.top))
    rect(canvas, "Metal2", box(DRAIN_JOG_X[0], outn.bottom, outn.right, outn.top))
    stack(canvas, outn, 2, 6)

    # capacitor rows either side: tail, decoupling and input coupling, outwards
    x = coil["LA"].left - rules["TM1.b"] - STACK_UM - LANDING_GAP_UM - rules["MIM.c"] - TAIL_SIDE_UM
    tail_left = capacitor(top, scratch, TAIL_SIDE_UM, x, CAP_TOP_UM, f"{NAME}_tail_left")
    x = tail_left.plate.left - CAP_GAP_UM - rules["MIM.c"] - DECOUPLING_SIDE_UM
    decoupling_left = capacitor(top, scratch, DECOUPLING_SIDE_UM, x, CAP_TOP_UM, f"{NAME}_decoupling_left")
    x = decoupling_left.plate.left - CAP_GAP_UM - rules["MIM.c"] - COUPLING_SIDE_UM
    coupling_left = capacitor(top, scratch, COUPLING_SIDE_UM, x, CAP_TOP_UM, f"{NAME}_coupling_left")
    x = -(tail_left.mim.right)
    tail_right = capacitor(top, scratch, TAIL_SIDE_UM, x, CAP_TOP_UM, f"{NAME}_tail_right")
    decoupling_right = capacitor(top, scratch, DECOUPLING_SIDE_UM, -decoupling_left.mim.right, CAP_TOP_UM, f"{NAME}_decoupling_right")
    coupling_right = capacitor(top, scratch, COUPLING_SIDE_UM, -coupling_left.mim.right, CAP_TOP_UM, f"{NAME}_coupling_right")

    # fixed capacitor between the straps, OUTP on top, OUTN below
    fixed = capacitor(top, scratch, FIXED_SIDE_UM, -FIXED_SIDE_UM / 2, CAP_TOP_UM, f"{NAME}_fixed")
    plus = fixed["PLUS"]
    rect(canvas, "TopMetal1", box(coil["LA"].right, plus.bottom, plus.left, plus.top))
    rect(canvas, "Metal5", box(fixed.plate.right, outn.bottom + 0.5, outn.left, outn.top - 0.5))

    # tail: S out to both tail capacitors and on to the right edge
    for cap, sign in ((tail_left, -1), (tail_right, 1)):
        landing = beside(cap, s_rail.center().y)
        stack(canvas, landing, 2, 6)
        reach = cap["PLUS"].center().x
        rect(canvas, "TopMetal1", box(min(landing.left, reach), landing.bottom, max(landing.right, reach), landing.top))
        end = s_rail.left if sign < 0 else s_rail.right
        rect(canvas, "Metal2", box(end, s_rail.bottom, landing.center().x, s_rail.top))
    rect(canvas, "Metal2", box(s_rail.right, s_rail.bottom, EDGE_UM, s_rail.top))
    pin(canvas, ports, "Metal2", box(EDGE_UM - PIN_UM, s_rail.bottom, EDGE_UM, s_rail.top), "TAIL")

    # gates: GA up and right, GB down and left, each to its coupling capacitor and bias resistor
    gate_resistors = {}
    for net, rail, exit_x, track_y, cap, resistor_x in (
            ("GA", mos["GA"], -GATE_EXIT_X, GA_TRACK_Y, coupling_right, GATE_RESISTOR_X[1]),
            ("GB", mos["GB"], GATE_EXIT_X, GB_TRACK_Y, coupling_left, GATE_RESISTOR_X[0])):
        via = box(exit_x - 0.25, rail.bottom, exit_x + 0.25, rail.top)
        rect(canvas, "Metal1", via)
        canvas.rect("Via1", exit_x - 0.095, rail.center().y - 0.095, exit_x + 0.095, rail.center().y + 0.095)
        inward = 0.1 if track_y > rail.center().y else -0.1
        riser = box(exit_x - 0.25, rail.center().y - inward, exit_x + 0.25, track_y)
        rect(canvas, "Metal2", riser)
        landing = box(exit_x - 0.5, track_y - GATE_TRACK_UM / 2, exit_x + 0.5, track_y + GATE_TRACK_UM / 2)
        via_stack(canvas, landing.left, landing.bottom, landing.right, landing.top, bottom=2, top=3)
        cap_stack = beside(cap, track_y)
        rect(canvas, "Metal3", box(exit_x, track_y - GATE_TRACK_UM / 2, cap_stack.center().x, track_y + GATE_TRACK_UM / 2))
        stack(canvas, cap_stack, 3, 6)
        rect(canvas, "TopMetal1", box(cap_stack.left, cap_stack.bottom, cap["PLUS"].center().x, cap_stack.top))
        body = resistor(top, scratch, GATE_RESISTOR_L_UM, resistor_x, GATE_RESISTOR_TOP_UM, f"{NAME}_gate_{net}")
        gate_resistors[net] = body
        head = head_pad(canvas, body["MINUS"])
        down = box(resistor_x + RESISTOR_W_UM / 2 - 0.5, head.bottom, resistor_x + RESISTOR_W_UM / 2 + 0.5, track_y + GATE_TRACK_UM / 2)
        via_stack(canvas, head.left, head.bottom, head.right, head.top, bottom=1, top=3)
        rect(canvas, "Metal3", down)

    label(canvas, "Metal1", mos["GA"], "GA")
    label(canvas, "Metal1", mos["GB"], "GB")

    # bias: the PLUS heads of the gate resistors to the divider
    ga_plus, gb_plus = gate_resistors["GA"]["PLUS"], gate_resistors["GB"]["PLUS"]
    vg_y = ga_plus.center().y
    vg_wire = box(DIVIDER_X[0] - 0.2, vg_y - WIRE_UM / 2, ga_plus.right, vg_y + WIRE_UM / 2)
    rect(canvas, "Metal1", vg_wire)
    label(canvas, "Metal1", vg_wire, "VG")
    upper = resistor(top, scratch, DIVIDER_TOP_L_UM, DIVIDER_X[0], DIVIDER_TOP_UM, f"{NAME}_divider_top")
    lower = resistor(top, scratch, DIVIDER_BOTTOM_L_UM, DIVIDER_X[1], DIVIDER_TOP_UM, f"{NAME}_divider_bottom")
    rect(canvas, "Metal1", box(upper["MINUS"].left, upper["MINUS"].bottom, lower["MINUS"].right, vg_y + WIRE_UM / 2))

    # VDD: centre tap down to a bar over the straps, decoupling under it, a trunk down the left edge
    rect(canvas, "TopMetal2", box(coil["LC"].left, coil["LC"].top, coil["LC"].right, VDD_BAR[0]))
    rect(canvas, "TopMetal2", box(TRUNK_X[0], VDD_BAR[0], -TRUNK_X[0], VDD_BAR[1]))
    pin(canvas, ports, "TopMetal2", box(TRUNK_X[0], VDD_BAR[0], TRUNK_X[0] + PIN_UM, VDD_BAR[1]), "VDD")
    for cap in (decoupling_left, decoupling_right):
        plus = cap["PLUS"]
        rect(canvas, "TopMetal1", box(plus.left, plus.top, plus.right, VDD_BAR[1]))
        stack(canvas, box(plus.left, VDD_BAR[0], plus.right, VDD_BAR[1]), 6, 7)
    trunk_bottom = array_box.bottom - 8.0
    rect(canvas, "TopMetal2", box(TRUNK_X[0], trunk_bottom, TRUNK_X[1], VDD_BAR[1]))
    feed = box(TRUNK_X[0], trunk_bottom, TRUNK_X[1], trunk_bottom + 6.0)
    stack(canvas, feed, 1, 7)
    supply = array["VDD"]
    rect(canvas, "Metal1", box(supply.left, supply.top, supply.right, feed.center().y - WIRE_UM / 2))
    rect(canvas, "Metal1", box(feed.right, feed.center().y - WIRE_UM / 2, supply.right, feed.center().y + WIRE_UM / 2))
    plus = upper["PLUS"]
    tap = box(TRUNK_X[0], plus.center().y - STACK_UM / 2, TRUNK_X[1], plus.center().y + STACK_UM / 2)
    stack(canvas, tap, 1, 7)
    rect(canvas, "Metal1", box(tap.right, plus.bottom, plus.right, plus.top))

    # VSS: a Metal5 bar under the capacitor rows, the plates down to it, the pair's ring and the array
    rect(canvas, "Metal5", box(VSS_RISER_X - STACK_UM / 2, VSS_BAR[0], -(VSS_RISER_X - STACK_UM / 2), VSS_BAR[1]))
    for cap in (tail_left, tail_right, decoupling_left, decoupling_right):
        middle = cap.mim.center().x
        rect(canvas, "Metal5", box(middle - TAB_UM, VSS_BAR[0], middle + TAB_UM, cap.plate.bottom))
    centre = box(-STACK_UM / 2, VSS_BAR[0], STACK_UM / 2, VSS_BAR[1])
    stack(canvas, centre, 1, 5)
    ring_bottom = inner.bottom - TAP_MIN_UM
    rect(canvas, "Metal2", box(-STRAP_UM / 2, centre.top, STRAP_UM / 2, inner.bottom))
    canvas.rect("Via1", -0.095, ring_bottom + TAP_MIN_UM / 2 - 0.095, 0.095, ring_bottom + TAP_MIN_UM / 2 + 0.095)
    ground = array["VSS"]
    rect(canvas, "Metal1", box(ground.left, ground.bottom, ground.right, centre.bottom))
    foot = head_pad(canvas, lower["PLUS"])
    rect(canvas, "Metal2", box(VSS_RISER_X - WIRE_UM / 2, foot.bottom, VSS_RISER_X + WIRE_UM / 2, VSS_BAR[1]))
    rect(canvas, "Metal1", box(foot.left, foot.bottom, VSS_RISER_X + WIRE_UM / 2, foot.top))
    canvas.rect("Via1", VSS_RISER_X - 0.095, foot.center().y - 0.095, VSS_RISER_X + 0.095, foot.center().y + 0.095)
    stack(canvas, box(VSS_RISER_X - STACK_UM / 2, VSS_BAR[0], VSS_RISER_X + STACK_UM / 2, VSS_BAR[1]), 2, 5)
    pin(canvas, ports, "Metal5", box(-STACK_UM / 2, VSS_BAR[0], STACK_UM / 2, VSS_BAR[1]), "VSS")

    # inputs on Metal5 from the coupling capacitors' plates to the edges
    for cap, net, sign in ((coupling_left, "INN", -1), (coupling_right, "INP", 1)):
        middle = cap.mim.center().y
        near = cap.plate.left if sign < 0 else cap.plate.right
        rect(canvas, "Metal5", box(near, middle - TAB_UM / 2, sign * EDGE_UM, middle + TAB_UM / 2))
        pin(canvas, ports, "Metal5", box(sign * EDGE_UM, middle - TAB_UM / 2, sign * (EDGE_UM - PIN_UM), middle + TAB_UM / 2), net)

    # code lines where the array takes them
    for net in INPUTS:
        pin(canvas, ports, "Metal1", array[net], net)
    return top, ports


def flatten_but_spiral(cell):
    # The kit's LVS names the spiral's lead nets LA, LB and LC after the IND labels. Kept in a
    # cell of its own, those names stay inside it and the core's nets keep the port names.
    spiral_name = f"{NAME}_spiral"
    for instance in list(cell.each_inst()):
        if instance.cell.name != spiral_name:
            instance.flatten()
    layout = cell.layout()
    for index in list(layout.each_top_cell()):
        if index != cell.cell_index():
            layout.delete_cell_rec(index)


def core(layout):
    return draw(layout)[0]


def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: core.py OUTDIR")
    folder = Path(arguments[0])
    folder.mkdir(parents=True, exist_ok=True)
    layout = new_layout()
    cell = core(layout)
    flatten_but_spiral(cell)
    path = folder / f"{NAME}.gds"
    layout.write(str(path))
    print(path)


if __name__ == "__main__":
    main(sys.argv[1:])
