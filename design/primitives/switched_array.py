import sys
from pathlib import Path

import klayout.db as db

from pelac import sizing
from pelac.devices import (
    TAP_MIN_UM,
    VIA_UM,
    Canvas,
    cap_cmim,
    check_nmos,
    keep,
    new_layout,
    nm,
    nmos_row,
    ptap_ring,
    reuse,
    row_of_cuts,
    rppd,
    via_stack,
)
from pelac.primitives.capacitor_array import BUS_PITCH_UM, BUS_UM, capacitor_array
from pelac.technology import RuleError, layer_map, rules, snap_down, snap_up

NAME = "switched_array"
WEIGHTS = (1, 2, 4) + (sizing.UNARY_WEIGHT,) * 7
INPUTS = ("D0", "D1", "D2", "U0", "U1", "U2", "U3", "U4", "U5", "U6")

# SG13G2 Layout Rules, rules Act.b and pSD.j
ACTIV_SPACE_UM = rules["Act.b"]
PSD_GATE_SPACE_UM = 0.30

WIRE_UM = BUS_UM
WIRE_PITCH_UM = BUS_PITCH_UM
JOG_UM = rules["M2.a"]
SWITCH_GAP_UM = JOG_UM + 2 * (rules["M2.e"] + 0.01)
RAIL_GAP_UM = rules["M2.e"]
# neighbouring lines' turns, gate risers and ramp capacitor tracks are three spaces apart
TURN_PITCH_UM = WIRE_UM + 3 * rules["M2.b"]
RISER_PITCH_UM = WIRE_UM + 3 * rules["M4.b"]
CAP_TRACK_PITCH_UM = WIRE_UM + 3 * rules["M3.b"]
# rows of resistors abut their pSD and EXTBlock, which would otherwise need pSD.b and EXTB.b
RESISTOR_PITCH_UM = round(sizing.RAMP_W_UM + 2 * max(rules["Rppd.b"], rules["Rppd.d"]), 6)
HEAD_REACH_UM = 0.85
HEAD_INSIDE_UM = 0.15
HEAD_HALF_UM = 0.23
CAP_SPACE_UM = 2.0
PAD_UM = 1.0
PAD_HEIGHT_UM = 1.6
RAIL_UM = 2.0
TRUNK_UM = 1.0
TIE_UM = 0.4
TIE_LENGTH_UM = 4.0
PIN_UM = 1.0
CLEAR_UM = 0.5
DEVICE_GAP_UM = 1.0
BAND_UM = 1.2
BAND_GAP_UM = 0.8
TRACKING_CLEAR_UM = 1.0
VDD_BUS_UM = 0.5


def label_layers():
    return {pair for name, pair in layer_map().items() if name.endswith((".pin", ".text"))}


def bare_copy(layout, source, name):
    # Only drawn layers are copied. The children's pins would otherwise turn into labels
    # of the flattened cell, on nets the schematic does not name.
    labels = label_layers()
    cell = layout.create_cell(name)
    for index in source.layout().layer_indexes():
        info = source.layout().get_info(index)
        if (info.layer, info.datatype) not in labels and not source.shapes(index).is_empty():
            cell.shapes(layout.layer(info.layer, info.datatype)).insert(source.shapes(index))
    return cell


def swap(net):
    return "S" if net == "D" else "D"


def halves(ng):
    return [ng] if ng == 1 else [ng // 2, ng - ng // 2]


def via(canvas, name, x, y):
    size = rules[f"{name.replace('Via', 'V')}.a"]
    canvas.rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def switch(layout, weight):
    w = round(sizing.switch_width(weight), 6)
    finger = check_nmos(w, sizing.SWITCH_L_UM, weight)
    cell = layout.create_cell(f"{NAME}_switch_w{nm(w)}")
    canvas = Canvas(cell)

    # Two halves, the second with drain and source exchanged, so the drain and the source have
    # the same diffusions and P and N the same load.
    rows, nets, x0 = [], [], 0.0
    for number, fingers in enumerate(halves(weight)):
        rows.append(nmos_row(canvas, finger, sizing.SWITCH_L_UM, ["both"] * fingers, x0))
        pattern = ["D" if k % 2 == 0 else "S" for k in range(fingers + 1)]
        nets += pattern if number == 0 else [swap(net) for net in pattern]
        x0 = rows[-1].activ[2] + ACTIV_SPACE_UM
    strips = [strip for row in rows for strip in row.strips]
    first, last = rows[0], rows[-1]

    # drain rail over the lower half of the fingers, source rail over the upper half
    middle = finger / 2
    left, right = strips[0][0], strips[-1][1]
    bands = {"D": (first.strip_bottom, middle - RAIL_GAP_UM / 2), "S": (middle + RAIL_GAP_UM / 2, first.strip_top)}
    ports = {}
    for net, (bottom, top) in bands.items():
        canvas.rect("Metal2", left, bottom, right, top)
        ports[net] = db.DBox(left, bottom, right, top)
        for low, high in row_of_cuts(bottom, top, VIA_UM, rules["V1.b"], rules["V1.c1"]):
            for (strip_left, strip_right), strip_net in zip(strips, nets):
                if strip_net == net:
                    centre = (strip_left + strip_right) / 2
                    canvas.rect("Via1", centre - VIA_UM / 2, low, centre + VIA_UM / 2, high)

    # gate bars over the heads on both sides
    for side in ("top", "bottom"):
        start = first.head_metal(0, side)
        end = last.head_metal(len(last.gates) - 1, side)
        short = snap_up(max(rules["M1.d"] / (start[3] - start[1]) - (end[2] - start[0]), 0.0) / 2)
        box = db.DBox(start[0] - short, start[1], end[2] + short, end[3])
        canvas.rect("Metal1", box.left, box.bottom, box.right, box.top)
        ports[side] = box
    ports["activ"] = db.DBox(0.0, min(row.activ[1] for row in rows), last.activ[2], max(row.activ[3] for row in rows))
    return cell, ports


def strip_nets(diode_fingers, sink_fingers):
    # the diode's strips end on VSS, which the sink's first finger shares
    diode = ["VSS" if (diode_fingers - k) % 2 == 0 else "BIAS" for k in range(diode_fingers + 1)]
    return diode + ["VB" if k % 2 else "VSS" for k in range(1, sink_fingers + 1)]


def tracking(layout):
    follower_w = check_nmos(sizing.TRACKING_FOLLOWER_W_UM, sizing.TRACKING_FOLLOWER_L_UM, sizing.TRACKING_FOLLOWER_FINGERS)
    diode_w = check_nmos(sizing.TRACKING_DIODE_W_UM, sizing.TRACKING_DIODE_L_UM, sizing.TRACKING_DIODE_FINGERS)
    sink_w = check_nmos(sizing.TRACKING_SINK_W_UM, sizing.TRACKING_SINK_L_UM, sizing.TRACKING_SINK_FINGERS)
    if (sink_w, sizing.TRACKING_SINK_L_UM) != (diode_w, sizing.TRACKING_DIODE_L_UM):
        raise RuleError(f"the sink's fingers ({sink_w} / {sizing.TRACKING_SINK_L_UM} um) are not its diode's ({diode_w} / {sizing.TRACKING_DIODE_L_UM} um)")
    cell = layout.create_cell(f"{NAME}_tracking")
    canvas = Canvas(cell)
    ports = {}

    # follower, then the diode and the sink in one row
    fingers = sizing.TRACKING_FOLLOWER_FINGERS
    follower = nmos_row(canvas, follower_w, sizing.TRACKING_FOLLOWER_L_UM, ["top"] * fingers)
    mirror_fingers = sizing.TRACKING_DIODE_FINGERS + sizing.TRACKING_SINK_FINGERS
    mirror = nmos_row(canvas, diode_w, sizing.TRACKING_DIODE_L_UM, ["top"] * mirror_fingers, round(follower.activ[2] + DEVICE_GAP_UM, 6))
    nets = list(zip(follower.strips, ["VDD" if k % 2 == 0 else "VB" for k in range(fingers + 1)]))
    mirror_nets = list(zip(mirror.strips, strip_nets(sizing.TRACKING_DIODE_FINGERS, sizing.TRACKING_SINK_FINGERS)))
    nets += mirror_nets

    # follower gate pad for the tap
    heads = [follower.head_metal(gate, "top") for gate in range(fingers)]
    width = heads[-1][2] - heads[0][0]
    height = snap_up(max(rules["V1.a"] + 2 * rules["V1.c1"], rules["M1.d"] / width))
    tap = db.DBox(heads[0][0], heads[0][1], heads[-1][2], heads[0][1] + height)
    canvas.rect("Metal1", tap.left, tap.bottom, tap.right, tap.top)
    ports["TAP"] = tap

    # mirror gate bar on the diode's drain
    first, last = mirror.head_metal(0, "top"), mirror.head_metal(mirror_fingers - 1, "top")
    left = min([first[0]] + [strip[0] for strip, net in mirror_nets if net == "BIAS"])
    bar = db.DBox(left, first[1], last[2], first[3])
    canvas.rect("Metal1", bar.left, bar.bottom, bar.right, bar.top)
    for (strip_left, strip_right), net in mirror_nets:
        if net == "BIAS":
            canvas.rect("Metal1", strip_left, mirror.strip_top, strip_right, bar.bottom)
    ports["BIAS"] = bar

    # substrate ring and the mirror's sources
    top = max(tap.top, bar.top) + rules["M1.e"]
    margin = max(rules["Gat.c"] + rules["Gat.d"], PSD_GATE_SPACE_UM) + rules["pSD.c1"]
    x0 = snap_down(follower.activ[0] - rules["pSD.d"] - rules["pSD.c1"])
    x1 = snap_up(mirror.activ[2] + rules["pSD.d"] + rules["pSD.c1"])
    y0, y1 = snap_down(-margin), snap_up(top)
    ptap_ring(canvas, x0, y0, x1, y1, TAP_MIN_UM)
    for (strip_left, strip_right), net in mirror_nets:
        if net == "VSS":
            canvas.rect("Metal1", strip_left, y0, strip_right, mirror.strip_bottom)

    # VB band out on the right, VDD band out on the left
    low = follower.strip_bottom + BAND_GAP_UM
    bands = {"VB": (low, low + BAND_UM), "VDD": (low + BAND_UM + BAND_GAP_UM, low + 2 * BAND_UM + BAND_GAP_UM)}
    outside = {"VB": x1 + TAP_MIN_UM + CLEAR_UM, "VDD": x0 - TAP_MIN_UM - CLEAR_UM}
    for net, (bottom, top_edge) in bands.items():
        strips = [strip for strip, strip_net in nets if strip_net == net]
        if net == "VB":
            box = db.DBox(strips[0][0], bottom, outside[net], top_edge)
        else:
            box = db.DBox(outside[net] - WIRE_UM, bottom, strips[-1][1], top_edge)
        canvas.rect("Metal2", box.left, box.bottom, box.right, box.top)
        for cut_bottom, cut_top in row_of_cuts(bottom, top_edge, VIA_UM, rules["V1.b"], rules["V1.c1"]):
            for strip_left, strip_right in strips:
                centre = (strip_left + strip_right) / 2
                canvas.rect("Via1", centre - VIA_UM / 2, cut_bottom, centre + VIA_UM / 2, cut_top)
        ports[net] = box

    # VDD down to a stub under the ring
    column = ports["VDD"]
    stub_top = round(y0 - TAP_MIN_UM - rules["M1.e"], 6)
    stub = db.DBox(column.left, stub_top - VDD_BUS_UM, column.right, stub_top)
    canvas.rect("Metal2", column.left, stub.bottom, column.left + WIRE_UM, column.top)
    canvas.rect("Metal1", stub.left, stub.bottom, stub.right, stub.top)
    via(canvas, "Via1", column.left + WIRE_UM / 2, stub.center().y)
    ports["VDD"] = stub

    # VSS stack for a metal5 tab
    stack = db.DBox(round(x1 - 2 * PAD_UM, 6), y0 - TAP_MIN_UM, round(x1 - PAD_UM, 6), y0)
    via_stack(canvas, stack.left, stack.bottom, stack.right, stack.top, 1, 5)
    ports["VSS"] = stack
    ports["ring"] = db.DBox(x0 - TAP_MIN_UM, y0 - TAP_MIN_UM, x1 + TAP_MIN_UM, y1 + TAP_MIN_UM)
    return cell, ports


def top_plate_tap(canvas, centre, bottom, pad_bottom, cap_bottom):
    via4_y = pad_bottom + 2 * rules["M5.c1"] + rules["V4.a"] / 2
    canvas.rect("Metal4", centre - WIRE_UM / 2, bottom, centre + WIRE_UM / 2, via4_y + rules["V4.a"] / 2 + rules["M4.c1"])
    canvas.rect("Metal5", centre - PAD_UM / 2, pad_bottom, centre + PAD_UM / 2, pad_bottom + PAD_HEIGHT_UM)
    via(canvas, "Via4", centre, via4_y)
    cut = rules["TV1.a"]
    cut_top = pad_bottom + PAD_HEIGHT_UM - rules["TV1.c"]
    canvas.rect("TopVia1", centre - cut / 2, cut_top - cut, centre + cut / 2, cut_top)
    tongue = rules["TM1.a"] / 2
    canvas.rect("TopMetal1", centre - tongue, cut_top - cut - rules["TV1.d"], centre + tongue, cap_bottom + 2 * rules["TV1.d"])


def draw(layout):
    side = sizing.switched_unit_side(sizing.size_tank(array_off=sizing.SWITCHED_OFF_F))
    if len(INPUTS) != len(WEIGHTS):
        raise RuleError(f"{len(WEIGHTS)} weights and {len(INPUTS)} inputs")
    ramp_sides = {weight: sizing.ramp_mim_side(weight) for weight in WEIGHTS}
    bias_lengths = {weight: sizing.bias_length(weight) for weight in WEIGHTS}
    sizes = {"weights": list(WEIGHTS), "unit": side, "switch_w": [sizing.switch_width(weight) for weight in WEIGHTS],
             "switch_l": sizing.SWITCH_L_UM, "rppd_w": sizing.RAMP_W_UM, "ramp_l": sizing.RAMP_L_UM,
             "bias_l": [bias_lengths[weight] for weight in WEIGHTS], "ramp_sides": [ramp_sides[weight] for weight in WEIGHTS],
             "tracking": [sizing.TRACKING_FOLLOWER_W_UM, sizing.TRACKING_FOLLOWER_L_UM, sizing.TRACKING_FOLLOWER_FINGERS,
                          sizing.TRACKING_SINK_W_UM, sizing.TRACKING_SINK_L_UM, sizing.TRACKING_SINK_FINGERS,
                          sizing.TRACKING_DIODE_W_UM, sizing.TRACKING_DIODE_L_UM, sizing.TRACKING_DIODE_FINGERS,
                          sizing.TRACKING_DIVIDER_L_UM, sizing.TRACKING_MIRROR_L_UM, sizing.TRACKING_DECOUPLING_UM]}
    drawn = reuse(layout, NAME, sizes, NAME)
    if drawn:
        return drawn
    lines = range(len(WEIGHTS))

    # children without their labels
    scratch = new_layout()
    array = capacitor_array(scratch, WEIGHTS, side)
    array_cell = bare_copy(layout, array.cell, f"{NAME}_side")
    resistor_cells = {}
    for length in sorted(set(bias_lengths.values()) | {sizing.RAMP_L_UM, sizing.TRACKING_DIVIDER_L_UM, sizing.TRACKING_MIRROR_L_UM}):
        resistor = rppd(scratch, sizing.RAMP_W_UM, length)
        resistor_cells[length] = bare_copy(layout, resistor.cell, f"{NAME}_rppd_l{nm(length)}")
    ramp_cells = {}
    for weight in sorted(set(WEIGHTS)):
        ramp = ramp_sides[weight]
        ramp_cells[weight] = bare_copy(layout, cap_cmim(scratch, ramp, ramp).cell, f"{NAME}_ramp_w{nm(ramp)}")
    decoupling = sizing.TRACKING_DECOUPLING_UM
    decoupling_cell = bare_copy(layout, cap_cmim(scratch, decoupling, decoupling).cell, f"{NAME}_decoupling")
    switch_cells = {weight: switch(layout, weight) for weight in sorted(set(WEIGHTS))}
    tracking_cell, tracking_local = tracking(layout)

    top = layout.create_cell(NAME)
    canvas = Canvas(top)
    ports = {}

    # switch row centred under the arrays, a jog gap between neighbours
    width = sum(switch_cells[weight][1]["D"].width() for weight in WEIGHTS) + SWITCH_GAP_UM * (len(WEIGHTS) - 1)
    x = snap_down(array.ports["B"].box.center().x - width / 2)
    finger_w = sizing.SWITCH_W_PER_LSB_UM
    switches = []
    for weight in WEIGHTS:
        cell, local = switch_cells[weight]
        trans = db.DCplxTrans(1.0, 0.0, False, round(x - local["D"].left, 6), -finger_w / 2)
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        switches.append({name: box.transformed(trans) for name, box in local.items()})
        x = round(x + local["D"].width() + SWITCH_GAP_UM, 6)

    # substrate ring around the switches
    ring_inner = snap_up(max(switches[0]["top"].top + rules["M1.e"], switches[0]["top"].top - rules["M1.c1"] + rules["Cnt.d"] + rules["Gat.d"]))
    ring_left = snap_down(switches[0]["activ"].left - rules["pSD.d"] - rules["pSD.c1"])
    ring_right = snap_up(switches[-1]["activ"].right + rules["pSD.d"] + rules["pSD.c1"])
    ptap_ring(canvas, ring_left, -ring_inner, ring_right, ring_inner, TAP_MIN_UM)
    ring_outer = ring_inner + TAP_MIN_UM

    # Gate tracks beyond the ring, even lines below and odd lines above, so that the drain and
    # the source of a switch cross the same number of them, give or take one.
    tracks = {}
    for line in lines:
        slot = line // 2
        centre = round(ring_outer + 0.1 + WIRE_UM / 2 + slot * WIRE_PITCH_UM, 6)
        tracks[line] = -centre if line % 2 == 0 else centre
    channel = snap_up(max(abs(y) for y in tracks.values()) + WIRE_UM / 2 + rules["M3.b"])

    # arrays: N as drawn, P mirrored, both with their buses towards the switches
    lift = round(channel - array.ports[f"T{len(WEIGHTS) - 1}"].box.bottom, 6)
    sides = {"N": db.DCplxTrans(1.0, 0.0, False, 0.0, lift), "P": db.DCplxTrans(1.0, 0.0, True, 0.0, -lift)}
    buses = {}
    for name, trans in sides.items():
        top.insert(db.DCellInstArray(array_cell.cell_index(), trans))
        buses[name] = {line: array.ports[f"T{line}"].box.transformed(trans) for line in lines}
        strap = array.ports["B"].box.transformed(trans)
        ports[name] = canvas.pin("TopMetal2", strap.left, strap.bottom, strap.right, strap.top, name)
    extent = array.cell.dbbox()

    # drains down to P, sources up to N
    for line, placed in enumerate(switches):
        for net, name in (("D", "P"), ("S", "N")):
            rail, bus = placed[net], buses[name][line]
            far = bus.bottom if name == "P" else bus.top
            near = rail.bottom if name == "P" else rail.top
            canvas.rect("Metal2", rail.left, min(far, near), rail.right, max(far, near))
            for left, right in row_of_cuts(rail.left, rail.right, rules["V2.a"], rules["V2.b"], rules["V2.c1"]):
                via(canvas, "Via2", (left + right) / 2, bus.center().y)

    # Resistor strip: bias of N above the middle from bus 9 outwards, of P mirrored below, the
    # ramps above both. Rows of unequal length are a row apart, because a shorter row's head
    # would sit Sal.d short of its neighbour's salicide block.
    def row_y(number):
        return round((number + 0.5) * RESISTOR_PITCH_UM, 6)

    outward = sorted(lines, key=lambda line: -line)
    slot, slots = 0, {}
    for previous, line in zip([None] + outward, outward):
        if previous is not None:
            slot += 1 if bias_lengths[WEIGHTS[line]] == bias_lengths[WEIGHTS[previous]] else 2
        slots[line] = slot
    bias_rows = {("N", line): row_y(slots[line]) for line in lines}
    bias_rows |= {("P", line): -row_y(slots[line]) for line in lines}

    # divider and mirror rows below the P bias, the divider's keyed by the net at their right heads
    divider, mirror = sizing.TRACKING_DIVIDER_L_UM, sizing.TRACKING_MIRROR_L_UM
    below = slots[outward[-1]] + (1 if bias_lengths[WEIGHTS[outward[-1]]] == divider else 2)
    divider_rows = {"VSS": -row_y(below), "VDD": -row_y(below + 1)}
    mirror_y = -row_y(below + 1 + (1 if mirror == divider else 2))
    exit_top = max(bus.top for bus in buses["N"].values())
    first_ramp = slot + (1 if bias_lengths[WEIGHTS[outward[-1]]] == sizing.RAMP_L_UM else 2)
    while row_y(first_ramp) - HEAD_HALF_UM < exit_top + rules["M3.b"]:
        first_ramp += 1
    ramp_rows = {line: row_y(first_ramp + line) for line in lines}

    # Bias lines leave the buses just past the switch ring and turn in metal2, which the gate
    # tracks cross, so the buses do not run side by side out to the gate risers. Lines that move
    # away from the switches turn first, the outermost first, then the others, the innermost
    # first, so no two cross.
    moves = {line: abs(bias_rows[("N", line)]) - abs(buses["N"][line].center().y) for line in lines}
    away = sorted((line for line in lines if moves[line] > 0), key=lambda line: line)
    towards = sorted((line for line in lines if moves[line] <= 0), key=lambda line: -line)
    for inner in away:
        for outer in towards:
            if outer < inner:
                raise RuleError(f"bias line {inner} moves away from the switches past line {outer}, which moves towards them")
    turn_start = snap_up(max(switches[-1]["D"].right, ring_right + TAP_MIN_UM) + CLEAR_UM)
    turns = {line: round(turn_start + order * TURN_PITCH_UM, 6) for order, line in enumerate(away + towards)}
    risers = {line: round(snap_up(max(turns.values()) + WIRE_UM + CLEAR_UM) + line * RISER_PITCH_UM, 6) for line in lines}
    strip_left = snap_up(max(risers.values()) + WIRE_UM + rules["M3.b"] + HEAD_REACH_UM)
    for (name, line), y in bias_rows.items():
        bus = buses[name][line]
        turn = turns[line]
        canvas.rect("Metal3", bus.left, bus.bottom, turn + WIRE_UM, bus.top)
        via(canvas, "Via2", turn + WIRE_UM / 2, bus.center().y)
        canvas.rect("Metal2", turn, min(bus.bottom, y - WIRE_UM / 2), turn + WIRE_UM, max(bus.top, y + WIRE_UM / 2))
        canvas.rect("Metal2", turn, y - WIRE_UM / 2, strip_left - HEAD_INSIDE_UM, y + WIRE_UM / 2)

    # gate jogs in the gaps: even lines from the bottom bar on the right, odd from the top bar on the left
    for line, placed in enumerate(switches):
        below = line % 2 == 0
        bar = placed["bottom" if below else "top"]
        jog = round(placed["D"].right + SWITCH_GAP_UM / 2 if below else placed["D"].left - SWITCH_GAP_UM / 2, 6)
        pad = rules["V1.a"] / 2 + rules["V1.c1"]
        if below:
            canvas.rect("Metal1", bar.right, bar.bottom, jog + pad, bar.top)
        else:
            canvas.rect("Metal1", jog - pad, bar.bottom, bar.left, bar.top)
        via(canvas, "Via1", jog, bar.center().y)
        track = tracks[line]
        reach = rules["V1.a"] / 2 + rules["M2.c1"]
        canvas.rect("Metal2", jog - JOG_UM / 2, min(bar.center().y, track) - reach, jog + JOG_UM / 2, max(bar.center().y, track) + reach)
        via(canvas, "Via2", jog, track)
        canvas.rect("Metal3", jog - WIRE_UM / 2, track - WIRE_UM / 2, risers[line] + WIRE_UM, track + WIRE_UM / 2)

    # resistors, PLUS head on the left
    rows = [(y, bias_lengths[WEIGHTS[line]], True) for (_, line), y in bias_rows.items()]
    rows += [(y, sizing.RAMP_L_UM, False) for y in ramp_rows.values()]
    resistor_rows = [(y, length) for y, length, _ in rows] + [(y, divider) for y in divider_rows.values()] + [(mirror_y, mirror)]
    for y, length in resistor_rows:
        trans = db.DCplxTrans(1.0, 270.0, False, strip_left, round(y + sizing.RAMP_W_UM / 2, 6))
        top.insert(db.DCellInstArray(resistor_cells[length].cell_index(), trans))
    for y, _, _ in rows:
        via_stack(canvas, strip_left - HEAD_REACH_UM, y - HEAD_HALF_UM, strip_left - HEAD_INSIDE_UM, y + HEAD_HALF_UM, 1, 3)
    strip_top = max(ramp_rows.values()) + HEAD_HALF_UM

    # VB bars over the bias resistors' right heads, one a length, joined above the strip in metal4
    stack = HEAD_REACH_UM - HEAD_INSIDE_UM
    drop = snap_up(strip_top + CLEAR_UM)
    bars = {}
    for y, length, bias in rows:
        if bias:
            left = round(strip_left + length + HEAD_INSIDE_UM, 6)
            via_stack(canvas, left, y - HEAD_HALF_UM, left + stack, y + HEAD_HALF_UM, 1, 2)
            bars.setdefault(left, []).append(y)
    for left, heads in bars.items():
        canvas.rect("Metal2", left, min(heads) - HEAD_HALF_UM, left + stack, drop + stack)
        via_stack(canvas, left, drop, left + stack, drop + stack, 2, 4)
    bar_left, bar_right = max(bars), max(bars) + stack
    canvas.rect("Metal4", min(bars), drop, bar_right, drop + stack)

    # The VB label is for probes on Magic's netlist. It sits on the drawing purpose, because the
    # kit's KLayout LVS makes a top-level pin of any text purpose label, and VB is no port.
    label = db.Text("VB", db.Trans(nm((min(bars) + bar_right) / 2), nm(drop + stack / 2)))
    top.shapes(canvas.index("Metal4")).insert(label)

    # inputs on the ramp resistors' right heads
    head = round(strip_left + sizing.RAMP_L_UM + HEAD_INSIDE_UM, 6)
    end = max(head + stack, bar_right) + rules["M1.b"] + PIN_UM
    for line, y in ramp_rows.items():
        canvas.rect("Metal1", head, y - HEAD_HALF_UM, end, y + HEAD_HALF_UM)
        ports[INPUTS[line]] = canvas.pin("Metal1", end - PIN_UM, y - HEAD_HALF_UM, end, y + HEAD_HALF_UM, INPUTS[line])

    # gate risers in metal4, to the ramp resistor and on to the ramp capacitor's track
    cap_tracks = {line: round(snap_up(drop + stack + CLEAR_UM) + WIRE_UM / 2 + line * CAP_TRACK_PITCH_UM, 6) for line in lines}
    for line in lines:
        riser = risers[line]
        middle = riser + WIRE_UM / 2
        canvas.rect("Metal4", riser, tracks[line] - WIRE_UM / 2, riser + WIRE_UM, cap_tracks[line] + WIRE_UM / 2)
        for y in (tracks[line], ramp_rows[line], cap_tracks[line]):
            via(canvas, "Via3", middle, y)
        canvas.rect("Metal3", riser, ramp_rows[line] - WIRE_UM / 2, strip_left - HEAD_INSIDE_UM, ramp_rows[line] + WIRE_UM / 2)

    # ramp capacitors in a row above the strip, gate pads below them and VSS rail above
    plate = rules["MIM.c"]
    pad_bottom = snap_up(max(cap_tracks.values()) + WIRE_UM / 2 + CLEAR_UM)
    cap_bottom = snap_up(pad_bottom + PAD_HEIGHT_UM + rules["M5.e"] + plate)
    pitch = snap_up(max(ramp_sides.values()) + CAP_SPACE_UM)
    cap_left = snap_up(strip_left + plate)
    plate_tops = []
    for line, weight in enumerate(WEIGHTS):
        ramp = ramp_sides[weight]
        x0 = round(cap_left + line * pitch, 6)
        top.insert(db.DCellInstArray(ramp_cells[weight].cell_index(), db.DTrans(x0, cap_bottom)))
        plate_tops.append((x0 - plate, x0 + ramp + plate, cap_bottom + ramp + plate))

        # gate: metal4 up from the track, a metal5 pad, topvia1 to a topmetal1 tongue of the top plate
        centre = snap_down(x0 + ramp / 2)
        canvas.rect("Metal3", risers[line], cap_tracks[line] - WIRE_UM / 2, centre + WIRE_UM / 2, cap_tracks[line] + WIRE_UM / 2)
        via(canvas, "Via3", centre, cap_tracks[line])
        top_plate_tap(canvas, centre, cap_tracks[line] - WIRE_UM / 2, pad_bottom, cap_bottom)

    # VB decoupling after the ramps
    x0 = round(cap_left + len(WEIGHTS) * pitch, 6)
    top.insert(db.DCellInstArray(decoupling_cell.cell_index(), db.DTrans(x0, cap_bottom)))
    plate_tops.append((x0 - plate, x0 + decoupling + plate, cap_bottom + decoupling + plate))
    centre = snap_down(x0 + decoupling / 2)
    if not min(bars) < centre - WIRE_UM / 2 < centre + WIRE_UM / 2 < bar_right:
        raise RuleError(f"the decoupling capacitor's tap at x = {centre} um misses the VB bars' metal4")
    top_plate_tap(canvas, centre, drop, pad_bottom, cap_bottom)

    # VSS: bottom plates joined by a metal5 rail, which reaches the N array's ring
    rail_bottom = max(top_edge for _, _, top_edge in plate_tops)
    for left, right_edge, top_edge in plate_tops:
        if top_edge < rail_bottom:
            canvas.rect("Metal5", left, top_edge, right_edge, rail_bottom)
    canvas.rect("Metal5", cap_left - plate, rail_bottom, bar_right, rail_bottom + RAIL_UM)
    ring_box = extent.transformed(sides["N"])
    tab = snap_up(cap_bottom + RAIL_UM)
    canvas.rect("Metal5", ring_box.right - CLEAR_UM, tab, cap_left - plate + CLEAR_UM, tab + RAIL_UM)

    # The divider's VSS end is fed by a metal5 strap from the rail, which runs over the longest
    # VB bar. No via4 may go under the strap, because it would short VB to VSS.
    divider_head = round(strip_left + divider + HEAD_INSIDE_UM, 6)
    if divider_head != bar_left:
        raise RuleError(f"the divider's right head at x = {divider_head} um is not under the longest VB bar at {bar_left} um")
    vss_row, vdd_row = divider_rows["VSS"], divider_rows["VDD"]
    via_stack(canvas, divider_head, vss_row - HEAD_HALF_UM, divider_head + stack, vss_row + HEAD_HALF_UM, 1, 5)
    canvas.rect("Metal5", divider_head, vss_row - HEAD_HALF_UM, divider_head + stack, rail_bottom)

    # tracking devices under the strip's left end
    local = tracking_local
    p_ring = extent.transformed(sides["P"])
    head_middle = strip_left - (HEAD_REACH_UM + HEAD_INSIDE_UM) / 2
    lowest = mirror_y - RESISTOR_PITCH_UM / 2
    dx = snap_down(head_middle - local["BIAS"].center().x)
    dy = snap_down(lowest - TRACKING_CLEAR_UM - local["ring"].top)
    shift = db.DCplxTrans(1.0, 0.0, False, dx, dy)
    top.insert(db.DCellInstArray(tracking_cell.cell_index(), shift))
    placed = {name: box.transformed(shift) for name, box in local.items()}
    if placed["ring"].left < p_ring.right + CLEAR_UM:
        raise RuleError(f"the tracking devices at x = {placed['ring'].left} um run into the P array")

    # tap and mirror bias from the left heads
    reach_left, reach_right = strip_left - HEAD_REACH_UM, strip_left - HEAD_INSIDE_UM
    tap = placed["TAP"].center().x
    canvas.rect("Metal1", reach_left, vdd_row - HEAD_HALF_UM, reach_right, vss_row + HEAD_HALF_UM)
    canvas.rect("Metal1", tap - WIRE_UM / 2, vdd_row - HEAD_HALF_UM, reach_left, vdd_row + HEAD_HALF_UM)
    via(canvas, "Via1", tap, vdd_row)
    canvas.rect("Metal2", tap - WIRE_UM / 2, placed["TAP"].center().y - WIRE_UM / 2, tap + WIRE_UM / 2, vdd_row + WIRE_UM / 2)
    via(canvas, "Via1", tap, placed["TAP"].center().y)
    via_stack(canvas, reach_left, mirror_y - HEAD_HALF_UM, reach_right, mirror_y + HEAD_HALF_UM, 1, 2)
    canvas.rect("Metal2", head_middle - WIRE_UM / 2, placed["BIAS"].center().y - WIRE_UM / 2, head_middle + WIRE_UM / 2, mirror_y)
    via(canvas, "Via1", head_middle, placed["BIAS"].center().y)

    # VB band over to the shortest bar
    band = placed["VB"]
    short_bar = min(bars)
    canvas.rect("Metal2", band.right, band.bottom, short_bar + stack, band.top)
    canvas.rect("Metal2", short_bar, band.bottom, short_bar + stack, min(bars[short_bar]))

    # VSS tab from the P array's ring
    stack_box = placed["VSS"]
    canvas.rect("Metal5", p_ring.right - CLEAR_UM, stack_box.bottom, stack_box.right, stack_box.top)

    # VDD bus to the right heads and the pin
    bus = placed["VDD"]
    canvas.rect("Metal1", bus.left, bus.bottom, end, bus.top)
    for y, length in ((vdd_row, divider), (mirror_y, mirror)):
        right_head = round(strip_left + length + HEAD_INSIDE_UM, 6)
        canvas.rect("Metal1", right_head, bus.bottom, right_head + stack, y + HEAD_HALF_UM)
    ports["VDD"] = canvas.pin("Metal1", end - PIN_UM, bus.bottom, end, bus.top, "VDD")

    # VSS trunk on the left: the switches' ring and both dummy rings
    outer_left = array.ports["D"].box.left
    trunk_right = snap_down(min(extent.left, ring_left - TAP_MIN_UM) - CLEAR_UM)
    trunk_left = round(trunk_right - TRUNK_UM, 6)
    stack_right = round(outer_left + TIE_UM, 6)
    ties = []
    for name, trans in sides.items():
        box = db.DBox(outer_left, 0.0, stack_right, TIE_LENGTH_UM).transformed(trans)
        via_stack(canvas, box.left, box.bottom, box.right, box.top, 1, 5)
        canvas.rect("Metal1", trunk_left, box.bottom, box.right, box.top)
        ties.append(box)
    canvas.rect("Metal1", trunk_left, min(box.bottom for box in ties), trunk_right, max(box.top for box in ties))
    canvas.rect("Metal1", trunk_right, -CLEAR_UM, ring_left, CLEAR_UM)
    ports["VSS"] = canvas.pin("Metal1", trunk_left, -CLEAR_UM, trunk_right, CLEAR_UM, "VSS")
    return keep(top, NAME, sizes, ports)


def switched_array(layout):
    return draw(layout).cell


def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: switched_array.py OUTDIR")
    folder = Path(arguments[0])
    folder.mkdir(parents=True, exist_ok=True)
    layout = new_layout()
    cell = switched_array(layout)
    cell.flatten(True)
    path = folder / f"{NAME}.gds"
    layout.write(str(path))
    print(path)


if __name__ == "__main__":
    main(sys.argv[1:])
