import klayout.db as db

from pelac.devices import Canvas, check_cmim, keep, mim, nm, reuse, row_of_cuts, vmim_array
from pelac.technology import DBU_UM, RuleError, check_minimum, rules, snap_down

# plates of neighbouring units are wide metal5, so they keep M5.e apart
SPACE_UM = max(rules["MIM.b"], 2 * rules["MIM.c"] + rules["M5.e"])
TRACK_UM = rules["M4.a"]
TRACK_PITCH_UM = rules["M4.a"] + rules["M4.b"]
BUS_UM = 0.30
BUS_PITCH_UM = BUS_UM + rules["M3.b"]
SHEET_MARGIN_UM = 0.10
RING_MARGIN_UM = rules["MIM.e"] + rules["TV1.a"] + rules["TV1.d"]
PIN_UM = 1.0
ACROSS_GAP = 0.7
EQUAL_WEIGHTS = 0.3
SWAP_PASSES = 20
DUMMY = "D"

# a dummy's vias stay TV1.d inside the frame, which clears the top plate sheet by TM1.b
RING_UNIT_MIN_UM = rules["MIM.d"] + rules["TV1.a"] + rules["TV1.d"] + rules["TM1.b"] + SHEET_MARGIN_UM - SPACE_UM


def check_weights(weights):
    if not weights:
        raise RuleError("weights = [] holds no weight")
    for weight in weights:
        if isinstance(weight, bool) or int(weight) != weight or weight < 1:
            raise RuleError(f"weights = {list(weights)} holds {weight!r}, not a whole number of units of at least 1")
    odd = [number for number, weight in enumerate(weights) if weight % 2]
    if len(odd) > 1:
        raise RuleError(f"weights = {list(weights)} hold {len(odd)} odd weights; only the centre unit can centre an odd weight, so no placement centres them all (common centroid)")
    return odd


def grid(weights):
    total = sum(weights)
    odd = total % 2
    best = None
    for rows in range(1, total + 1):
        for columns in range(rows, total + 1):
            if rows * columns < total or (odd and not (rows % 2 and columns % 2)):
                continue
            key = (columns, rows * columns - total)
            if best is None or key < best[0]:
                best = (key, rows, columns)
            break
    return best[1], best[2]


def place(weights):
    check_weights(weights)
    rows, columns = grid(weights)
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    spots = [(row, column) for row in range(rows) for column in range(columns)]
    spots.sort(key=lambda spot: ((spot[0] - centre[0]) ** 2 + (spot[1] - centre[1]) ** 2, spot))
    owner = {}
    needs = {number: weight for number, weight in enumerate(weights)}
    leftover = rows * columns - sum(weights)
    if rows % 2 and columns % 2:
        middle = (rows // 2, columns // 2)
        odd = [number for number, weight in enumerate(weights) if weight % 2]
        taker = odd[0] if odd else DUMMY
        owner[middle] = taker
        if odd:
            needs[taker] -= 1
        else:
            leftover -= 1
    if leftover:
        needs[DUMMY] = leftover

    # pairs about the centre, each to the weight furthest behind its share
    pairs = [spot for spot in spots if spot not in owner and spot <= (rows - 1 - spot[0], columns - 1 - spot[1])]
    given = {number: 0 for number in needs}
    for spot in pairs:
        open_needs = [number for number in needs if needs[number] - given[number] > 0]
        number = min(open_needs, key=lambda item: (given[item] / needs[item], item == DUMMY, -needs[item], str(item)))
        owner[spot] = number
        owner[(rows - 1 - spot[0], columns - 1 - spot[1])] = number
        given[number] += 2
    return rows, columns, owner


def order_tracks(weights, rows, columns, owner):
    # Neighbouring tracks couple over the length they share, which is that of the shorter one,
    # so short tracks go between long ones. Neighbours across a column gap count for less, and
    # so do equal weights, taken as thermometer units that mostly switch together.
    value = dict(enumerate(weights)) | {DUMMY: 0}
    height = {}
    for (row, column), number in owner.items():
        height[(column, number)] = max(height.get((column, number), 0), row + 1)
    order = [sorted({owner[(row, column)] for row in range(rows)}, key=str) for column in range(columns)]

    def coupling(left, a, right, b):
        shared = min(height[(left, a)], height[(right, b)])
        return shared * (EQUAL_WEIGHTS if value[a] == value[b] else 1.0) * (ACROSS_GAP if left != right else 1.0)

    def cost(column):
        line = order[column]
        total = sum(coupling(column, a, column, b) for a, b in zip(line, line[1:]))
        for left in (column - 1, column):
            if 0 <= left < columns - 1:
                total += coupling(left, order[left][-1], left + 1, order[left + 1][0])
        return total

    for _ in range(SWAP_PASSES):
        moved = False
        for column in range(columns):
            line = order[column]
            for first in range(len(line)):
                for second in range(first + 1, len(line)):
                    before = cost(column)
                    line[first], line[second] = line[second], line[first]
                    if cost(column) < before - 1e-9:
                        moved = True
                    else:
                        line[first], line[second] = line[second], line[first]
        if not moved:
            break
    return order


def capacitor_array(layout, weights, w, l=None, name=None):
    l = w if l is None else l
    weights = list(weights)
    check_weights(weights)
    check_cmim(w, l)
    for label, side in (("w", w), ("l", l)):
        check_minimum(label, side, RING_UNIT_MIN_UM, "TV1.a, TV1.d, MIM.d and TM1.b", "(a dummy's Vmim under the dummy frame)")
    name = name or "cap_array_" + "_".join(str(weight) for weight in weights) + f"_w{nm(w)}_l{nm(l)}"
    sizes = {"weights": weights, "w": w, "l": l}
    drawn = reuse(layout, "capacitor_array", sizes, name)
    if drawn:
        return drawn

    rows, columns, owner = place(weights)
    pitch_x, pitch_y = w + SPACE_UM, l + SPACE_UM
    tracks = {}
    for column, present in enumerate(order_tracks(weights, rows, columns, owner)):
        room = int((w + 2 * rules["MIM.c"] + rules["M4.b"]) / TRACK_PITCH_UM + 1e-6)
        if len(present) > room:
            raise RuleError(f"w = {w} um leaves room for {room} metal4 tracks under a column, and column {column} needs {len(present)} (SG13G2 Layout Rules, rules M4.a and M4.b)")

        # Tracks are spread evenly under the plates rather than packed, because neighbouring
        # weights' tracks run side by side for most of the column.
        span = w + 2 * rules["MIM.c"]
        step = max(snap_down(span / len(present)), TRACK_PITCH_UM)
        first = column * pitch_x - rules["MIM.c"] + snap_down((span - (len(present) - 1) * step - TRACK_UM) / 2)
        for slot, number in enumerate(present):
            tracks[(column, number)] = round(first + slot * step, 6)

    cell = layout.create_cell(name)
    canvas = Canvas(cell)
    plate = rules["MIM.c"]
    active = db.DBox(0, 0, (columns - 1) * pitch_x + w, (rows - 1) * pitch_y + l)
    ring = db.DBox(-pitch_x, -pitch_y, active.right + pitch_x, active.top + pitch_y)

    # units, their plates and their taps down to metal4
    reach = {}
    for (row, column), number in owner.items():
        x, y = column * pitch_x, row * pitch_y
        mim(canvas, x, y, w, l)
        canvas.rect("Metal5", x - plate, y - plate, x + w + plate, y + l + plate)
        track = tracks[(column, number)]
        via = rules["V4.a"]
        middle = snap_down(y + l / 2 - via - rules["V4.b"] / 2)
        for bottom in (middle, middle + via + rules["V4.b"]):
            canvas.rect("Via4", track + rules["V4.c"], bottom, track + rules["V4.c"] + via, bottom + via)
        top = middle + 2 * via + rules["V4.b"] + rules["V4.c1"]
        reach[(column, number)] = max(reach.get((column, number), top), top)

    # dummy ring: units, one metal5 ring, one topmetal1 frame tied to it
    frame_inner = active.enlarged(SHEET_MARGIN_UM + rules["TM1.b"], SHEET_MARGIN_UM + rules["TM1.b"])
    for row in range(-1, rows + 1):
        for column in range(-1, columns + 1):
            if 0 <= row < rows and 0 <= column < columns:
                continue
            x, y = column * pitch_x, row * pitch_y
            canvas.rect("MIM", x, y, x + w, y + l)

            # vias only under the frame, TV1.d inside its opening
            margin = rules["MIM.d"]
            left, bottom, right, top = x + margin, y + margin, x + w - margin, y + l - margin
            if column == -1:
                right = min(right, frame_inner.left - rules["TV1.d"])
            if column == columns:
                left = max(left, frame_inner.right + rules["TV1.d"])
            if row == -1:
                top = min(top, frame_inner.bottom - rules["TV1.d"])
            if row == rows:
                bottom = max(bottom, frame_inner.top + rules["TV1.d"])
            vmim_array(canvas, left, bottom, right, top)
    outer = ring.enlarged(RING_MARGIN_UM, RING_MARGIN_UM)
    plates = active.enlarged(plate + rules["M5.e"], plate + rules["M5.e"])
    canvas.region("Metal5", db.Region(outer.to_itype(DBU_UM)) - db.Region(plates.to_itype(DBU_UM)))
    canvas.region("TopMetal1", db.Region(outer.to_itype(DBU_UM)) - db.Region(frame_inner.to_itype(DBU_UM)))

    # frame to ring: a TopVia1 row outside the dummies, MIM.e off them
    cut = rules["TV1.a"]
    for x in (ring.left - rules["MIM.e"] - cut, ring.right + rules["MIM.e"]):
        for low, high in row_of_cuts(outer.bottom, outer.top, cut, rules["TV1.b"], rules["TV1.d"]):
            canvas.rect("TopVia1", x, low, x + cut, high)
    for y in (ring.bottom - rules["MIM.e"] - cut, ring.top + rules["MIM.e"]):
        for low, high in row_of_cuts(ring.left, ring.right, cut, rules["TV1.b"], 0.0):
            canvas.rect("TopVia1", low, y, high, y + cut)

    # top plates: one topmetal1 sheet, up to topmetal2 over the top row
    sheet = active.enlarged(SHEET_MARGIN_UM, SHEET_MARGIN_UM)
    canvas.rect("TopMetal1", sheet.left, sheet.bottom, sheet.right, sheet.top)
    via2 = rules["TV2.a"]
    strap_bottom = sheet.top - rules["TV2.c"] - via2 - rules["TV2.d"]
    for column in range(columns):
        x = column * pitch_x + snap_down((w - via2) / 2)
        canvas.rect("TopVia2", x, sheet.top - rules["TV2.c"] - via2, x + via2, sheet.top - rules["TV2.c"])
    strap_top = outer.top + PIN_UM + rules["TM2.b"]
    canvas.rect("TopMetal2", sheet.left, strap_bottom, sheet.right, strap_top)
    ports = {"B": canvas.pin("TopMetal2", sheet.left, strap_top - PIN_UM, sheet.right, strap_top, "B")}

    # metal4 tracks down to one metal3 bus a weight, pins on the left
    numbers = range(len(weights))
    bus_top = outer.bottom - rules["M4.b"] - rules["V3.c1"]
    bus, y = {}, bus_top
    for number in numbers:
        # unequal weights switch apart, so their buses are a spare pitch apart
        if number and weights[number] != weights[number - 1]:
            y -= BUS_PITCH_UM
        bus[number] = round(y, 6)
        y -= BUS_PITCH_UM
    pin_left = outer.left - PIN_UM
    for (column, number), x in tracks.items():
        top = reach[(column, number)]
        if number == DUMMY:
            bottom = snap_down(-pitch_y + l / 2 - rules["V4.a"] / 2) - rules["V4.c1"]
            canvas.rect("Metal4", x, bottom, x + TRACK_UM, top)
            canvas.rect("Via4", x + rules["V4.c"], bottom + rules["V4.c1"], x + rules["V4.c"] + rules["V4.a"], bottom + rules["V4.c1"] + rules["V4.a"])
            continue
        low = bus[number] - BUS_UM + (BUS_UM - rules["V3.a"]) / 2
        canvas.rect("Metal4", x, low - rules["V3.c1"], x + TRACK_UM, top)
        canvas.rect("Via3", x + rules["V3.c"], low, x + rules["V3.c"] + rules["V3.a"], low + rules["V3.a"])
    for number in numbers:
        y = bus[number]
        right = max(x for (column, owner_number), x in tracks.items() if owner_number == number) + TRACK_UM + rules["V3.c1"]
        canvas.rect("Metal3", pin_left, y - BUS_UM, right, y)
        ports[f"T{number}"] = canvas.pin("Metal3", pin_left, y - BUS_UM, pin_left + PIN_UM, y, f"T{number}")
    ports[DUMMY] = canvas.pin("TopMetal1", outer.left, outer.bottom, ring.left - rules["MIM.e"], outer.top, DUMMY)
    return keep(cell, "capacitor_array", sizes, ports)
