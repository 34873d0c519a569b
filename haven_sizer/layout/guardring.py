import klayout.db as db

from . import pcells, route, rules


# Four ptap1 tiles abut at the corners (the bottom and top span the full width, the sides fit
# between), so no two tiles' contacts overlap. The PCell insets its Metal1 from the tile's
# ends, so a full-width Metal1 ring is drawn over the four to close it.
def ptap_ring(top, inner, width_um=0.5):
    """Draw a ring of width_um whose inner edge is the DBox inner; return the ring's outer DBox."""
    if width_um < 2 * rules.ACTIV_ENC_CONT + rules.CONT_SIZE:
        raise route.RouteError(f"ring width {width_um} um holds no contact row")
    ly = top.layout()
    x1 = rules.snap(inner.left - width_um)
    y1 = rules.snap(inner.bottom - width_um)
    x2 = rules.snap(inner.right + width_um)
    y2 = rules.snap(inner.top + width_um)
    full = rules.snap(x2 - x1)
    side = rules.snap(inner.top - inner.bottom)
    horizontal = pcells.ptap1(ly, full, width_um)
    vertical = pcells.ptap1(ly, width_um, side)
    pcells.place(top, horizontal, x1, y1)
    pcells.place(top, horizontal, x1, inner.top)
    pcells.place(top, vertical, x1, inner.bottom)
    pcells.place(top, vertical, inner.right, inner.bottom)
    # Metal1 kept within the tile's Activ, as the PCell draws it at the ends
    inset = rules.ACTIV_ENC_CONT
    route.rect(top, "Metal1", x1 + inset, y1 + inset, x2 - inset, inner.bottom)
    route.rect(top, "Metal1", x1 + inset, inner.top, x2 - inset, y2 - inset)
    route.rect(top, "Metal1", x1 + inset, inner.bottom, inner.left, inner.top)
    route.rect(top, "Metal1", inner.right, inner.bottom, x2 - inset, inner.top)
    return type(inner)(x1, y1, x2, y2)


# A ring round a spiral must not close: a closed ring is a shorted turn that takes most of the
# spiral's Q (design review, case 1). This one is drawn from plain shapes, with its bottom side
# cut by one gap through Activ, pSD, Cont and Metal1 alike. It carries no ptap1 marker, so the
# kit's LVS takes it as a plain tap and not as a ptap1 device.
def open_ptap_ring(top, inner, width_um, gap_x, gap_um):
    """Draw a ring of width_um round the DBox inner, cut on its bottom side by a gap of gap_um
    centred on x = gap_x; return the ring's outer DBox."""
    def nm(um):
        return round(um * 1000)

    if nm(width_um) < nm(2 * rules.ACTIV_ENC_CONT + rules.CONT_SIZE):
        raise route.RouteError(f"ring width {width_um} um holds no contact row")
    if nm(gap_um) < nm(rules.ACTIV_SPACE):
        raise route.RouteError(f"ring gap {gap_um} um is narrower than Act.b")
    x1 = rules.snap(inner.left - width_um)
    y1 = rules.snap(inner.bottom - width_um)
    x2 = rules.snap(inner.right + width_um)
    y2 = rules.snap(inner.top + width_um)
    gap_left = rules.snap(gap_x - gap_um / 2)
    gap_right = rules.snap(gap_x + gap_um / 2)
    reach = 2 * (rules.ACTIV_ENC_CONT + rules.CONT_SIZE + rules.CONT_SPACE)
    if nm(gap_left - x1) < nm(reach) or nm(x2 - gap_right) < nm(reach):
        raise route.RouteError(f"ring gap at x = {gap_x} um leaves no room for contacts")

    # sides: bottom left and right of the gap, top, then left and right between them
    sides = [db.DBox(x1, y1, gap_left, inner.bottom), db.DBox(gap_right, y1, x2, inner.bottom),
             db.DBox(x1, inner.top, x2, y2),
             db.DBox(x1, inner.bottom, inner.left, inner.top),
             db.DBox(inner.right, inner.bottom, x2, inner.top)]
    enc = rules.ACTIV_ENC_CONT
    for index, side in enumerate(sides):
        route.rect(top, "Activ", side.left, side.bottom, side.right, side.top)
        route.rect(top, "Metal1", side.left, side.bottom, side.right, side.top)
        route.rect(top, "pSD", side.left - rules.PSD_ENC_ACTIV, side.bottom - rules.PSD_ENC_ACTIV,
                   side.right + rules.PSD_ENC_ACTIV, side.top + rules.PSD_ENC_ACTIV)
        # the left and right sides' contacts keep a contact space from the corners' rows
        keep = rules.CONT_SPACE if index > 2 else 0.0
        for x in cut_row(side.left + enc, side.right - enc):
            for y in cut_row(side.bottom + enc + keep, side.top - enc - keep):
                route.rect(top, "Cont", x, y, x + rules.CONT_SIZE, y + rules.CONT_SIZE)
    return db.DBox(x1, y1, x2, y2)


# Positions are counted in whole grid steps: centred cuts placed in floating point can land a
# grid step closer than Cnt.b after snapping.
def cut_row(low, high):
    """Left (or bottom) edges of the contacts that fit in [low, high] at the least pitch."""
    step = round(rules.GRID * 1000)
    low_nm, high_nm = round(low * 1000), round(high * 1000)
    size, pitch = round(rules.CONT_SIZE * 1000), round((rules.CONT_SIZE + rules.CONT_SPACE) * 1000)
    if high_nm - low_nm < size:
        raise route.RouteError(f"no contact fits in {low} to {high} um")
    count = (high_nm - low_nm - size) // pitch + 1
    start = low_nm + (high_nm - low_nm - size - (count - 1) * pitch) // 2 // step * step
    return [(start + k * pitch) / 1000 for k in range(count)]
