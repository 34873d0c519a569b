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
