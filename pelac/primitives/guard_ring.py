import klayout.db as db

from pelac.devices import TAP_MIN_UM, Canvas, check_ring_box, check_tap, ptap_ring


def ring_box(box):
    if isinstance(box, db.DBox):
        return box.left, box.bottom, box.right, box.top
    x0, y0, x1, y1 = box
    return x0, y0, x1, y1


def guard_ring(layout, box, width=TAP_MIN_UM, name="guard_ring", net="VSS"):
    x0, y0, x1, y1 = ring_box(box)
    check_tap("width", width)
    check_ring_box(x0, y0, x1, y1)
    cell = layout.create_cell(name)
    canvas = Canvas(cell)
    ptap_ring(canvas, x0, y0, x1, y1, width)
    canvas.pin("Metal1", x0 - width, y1, x1 + width, y1 + width, net)
    return cell
