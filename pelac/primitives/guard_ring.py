from pelac.devices import TAP_MIN_UM, Canvas, check_ring_box, check_tap, keep, nm, ptap_ring, reuse


# the ring's opening is inner_x by inner_y with its lower left corner at the origin
def guard_ring(layout, inner_x, inner_y, width=TAP_MIN_UM, net="VSS", name=None):
    check_tap("width", width)
    check_ring_box(0.0, 0.0, inner_x, inner_y, ("inner_x", "inner_y"))
    name = name or f"guard_ring_{nm(inner_x)}x{nm(inner_y)}_w{nm(width)}_{net}"
    sizes = {"inner_x": inner_x, "inner_y": inner_y, "width": width, "net": net}
    drawn = reuse(layout, "guard_ring", sizes, name)
    if drawn:
        return drawn
    cell = layout.create_cell(name)
    canvas = Canvas(cell)
    ptap_ring(canvas, 0.0, 0.0, inner_x, inner_y, width)
    port = canvas.pin("Metal1", -width, inner_y, inner_x + width, inner_y + width, net)
    return keep(cell, "guard_ring", sizes, {net: port})
