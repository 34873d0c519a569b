import klayout.db as db

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"


class PCellError(RuntimeError):
    """The kit's PCell library or one of its cells could not be made."""


def new_layout():
    """An empty layout on the kit's technology (dbu 1 nm)."""
    ly = db.Layout()
    ly.technology_name = TECHNOLOGY
    ly.dbu = 0.001
    return ly


def _length(value_um):
    return f"{round(float(value_um), 4):g}u"


def _make(ly, name, params):
    cell = ly.create_cell(name, LIBRARY, params)
    if cell is None:
        raise PCellError(f"the kit's PCell {LIBRARY}.{name} could not be made; "
                         f"is KLAYOUT_PATH set to the kit's libs.tech/klayout?")
    return cell


def npn13g2(ly, nx):
    """npn13G2 with nx emitters of 0.07 x 0.90 um (the PCell's default emitter)."""
    return _make(ly, "npn13G2", {"Nx": int(nx)})


def nmos(ly, w_um, l_um, ng):
    """sg13_lv_nmos of total width w_um in ng fingers."""
    return _make(ly, "nmos", {"w": _length(w_um), "l": _length(l_um), "ng": int(ng)})


def pmos(ly, w_um, l_um, ng):
    """sg13_lv_pmos of total width w_um in ng fingers (the PCell draws its own NWell)."""
    return _make(ly, "pmos", {"w": _length(w_um), "l": _length(l_um), "ng": int(ng)})


def ntap1(ly, w_um, l_um):
    """NWell tie of w_um (x) by l_um (y)."""
    return _make(ly, "ntap1", {"w": _length(w_um), "l": _length(l_um)})


def resistor(ly, kind, w_um, l_um):
    """rppd, rhigh or rsil, straight (no bends), its body along y."""
    if kind not in ("rppd", "rhigh", "rsil"):
        raise PCellError(f"{kind} is not a resistor PCell of the kit")
    return _make(ly, kind, {"w": _length(w_um), "l": _length(l_um), "b": 0})


def cmim(ly, w_um, l_um):
    """cap_cmim of w_um by l_um (the MIM area)."""
    return _make(ly, "cmim", {"w": _length(w_um), "l": _length(l_um)})


def rfcmim(ly, w_um, l_um, wfeed_um):
    """cap_rfcmim of w_um (y) by l_um (x), the MIM area, in its ground frame; PLUS feeds in
    on TopMetal1 from the left, MINUS leaves on Metal5 to the right, each wfeed_um wide."""
    return _make(ly, "rfcmim", {"w": _length(w_um), "l": _length(l_um),
                                "wfeed": _length(wfeed_um)})


def ptap1(ly, w_um, l_um):
    """Substrate tie of w_um (x) by l_um (y)."""
    return _make(ly, "ptap1", {"w": _length(w_um), "l": _length(l_um)})


def place(top, child, x_um, y_um):
    """Place child in top with its origin at (x_um, y_um); return the instance."""
    return top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x_um, y_um)))


def shapes_on(cell, layer_name):
    """Merged shapes of a cell (and its children) on a named layer, as DBoxes sorted by x then y."""
    from .layers import layer
    ly = cell.layout()
    region = db.Region(cell.begin_shapes_rec(layer(ly, layer_name))).merged()
    boxes = [poly.bbox().to_dtype(ly.dbu) for poly in region.each()]
    return sorted(boxes, key=lambda b: (round(b.left, 4), round(b.bottom, 4)))
