import klayout.db as db

from . import pcells, route, rules

GATE_BAR_Y = (0.10, 0.70)   # poly gate bar above the Activ's top (the fingers end 0.18 above it)
GATE_REACH_UM = 1.8         # the gate bar runs this far left of the first finger
SOURCE_GAP_UM = 0.30        # drain fingers' ends to the source bus
DRAIN_BUS_GAP_UM = 0.40     # gate bar to the drain bus
NTAP_GAP_UM = 0.60          # ntap Activ to the PMOS Activ
NWELL_MARGIN_UM = 0.50      # NWell beyond everything of a PMOS
RES_TAB_UM = 1.2            # Metal1 tab beyond each resistor end, along the body
RES_TAB_WIDE_UM = 2.4       # and across it: room for both ends' routes side by side
MIN_BUS_UM = 2.4            # least length of a source or drain bus
NPN_TAB_REACH_UM = 0.9      # npn's Metal1 tabs beyond its base and collector strips
NPN_BASE_TAB_X = (0.2, 1.6)         # from the strips' centre: the base tab is narrow
NPN_COLLECTOR_TAB_X = (-2.4, 0.4)   # and the collector's wide, for parallel routes
NPN_EMITTER_REACH_UM = 2.5  # emitter's Metal2 beyond the device's right edge
MIM_PAD_GAP_UM = 0.60       # Metal5 plate to the TopVia1 pad's Metal5, over Mn.b (0.21)
MIM_PAD_ENC_UM = 0.50       # pad's Metal5 round the TopVia1, over TV1.c (0.10)


class Placed:
    def __init__(self, name, box, pins, parts=None):
        self.name = name
        self.box = box
        self.pins = pins          # terminal -> (metal, DBox) or None
        self.parts = parts or {}  # other named boxes a route may need


def _boxes(cell, layer_name, trans):
    return sorted((b.transformed(trans) for b in pcells.shapes_on(cell, layer_name)),
                  key=lambda b: (round(b.left, 4), round(b.bottom, 4)))


# Source fingers run down onto a Metal1 bus, drain fingers up on Metal2 to a bus, and the gate
# fingers are joined by a poly bar whose Metal1 runs left of the device to the gate pin, clear
# of the drain's Metal2. A terminal that reaches its net only through the substrate has pin None.
def mos(top, name, kind, w_um, l_um, ng, x, y, bus_um=0.6, drain_bus_um=None):
    """A strapped MOS; kind is 'nmos' or 'pmos'. (x, y) is the Activ's lower left corner.
    bus_um is the height of the source and drain buses; drain_bus_um, where given, the drain's."""
    drain_bus_um = bus_um if drain_bus_um is None else drain_bus_um
    ly = top.layout()
    maker = pcells.nmos if kind == "nmos" else pcells.pmos
    cell = maker(ly, w_um, l_um, ng)
    trans = db.DTrans(x, y)
    pcells.place(top, cell, x, y)
    stripes = _boxes(cell, "Metal1", trans)
    fingers = _boxes(cell, "GatPoly", trans)
    activ = _boxes(cell, "Activ", trans)
    if len(stripes) != ng + 1 or len(fingers) != ng or len(activ) != 1:
        raise route.RouteError(f"{name}: the {kind} PCell drew {len(stripes)} stripes and "
                               f"{len(fingers)} fingers for ng = {ng}")
    act = activ[0]
    sources, drains = stripes[0::2], stripes[1::2]
    x_left, x_right = stripes[0].left, stripes[-1].right
    bus_right = max(x_right, x_left + MIN_BUS_UM)  # a small device's buses still hold a route

    src_top = act.bottom - SOURCE_GAP_UM
    source = route.rect(top, "Metal1", x_left, src_top - bus_um, bus_right, src_top)
    for s in sources:
        route.rect(top, "Metal1", s.left, src_top - 0.05, s.right, s.bottom + 0.10)

    gate_y1, gate_y2 = act.top + GATE_BAR_Y[0], act.top + GATE_BAR_Y[1]
    route.rect(top, "GatPoly", fingers[0].left, gate_y1, fingers[-1].right, gate_y2)
    cont_y1 = gate_y1 + 0.20
    route.cut_array(top, "Cont", rules.CONT_SIZE, rules.CONT_SPACE,
                    fingers[0].left + rules.GATPOLY_ENC_CONT, cont_y1,
                    fingers[-1].right - rules.GATPOLY_ENC_CONT, cont_y1 + rules.CONT_SIZE)
    gate_bar = route.rect(top, "Metal1", fingers[0].left - GATE_REACH_UM, cont_y1 - 0.12,
                          fingers[-1].right, cont_y1 + rules.CONT_SIZE + 0.12)
    gate_pin = db.DBox(gate_bar.left, gate_bar.bottom, stripes[0].left - 0.30, gate_bar.top)

    bus_y1 = gate_bar.top + DRAIN_BUS_GAP_UM
    half = (rules.VIA1_SIZE + 2 * rules.M1_ENC_VIA1) / 2
    drain_m2 = []
    for d in drains:
        xc = d.center().x
        route.via1_array(top, xc - half, d.bottom + 0.10, xc + half, d.top - 0.10)
        drain_m2.append(route.rect(top, "Metal2", xc - half, d.bottom + 0.10, xc + half,
                                   bus_y1 + drain_bus_um))
    # the bus spans the whole device (not only the drain fingers) so that a one-finger device
    # still offers room for a route to land
    drain = route.rect(top, "Metal2", min(drain_m2[0].left, fingers[0].left), bus_y1,
                       max(drain_m2[-1].right, bus_right), bus_y1 + drain_bus_um)

    pins = {"D": ("Metal2", drain), "G": ("Metal1", gate_pin), "S": ("Metal1", source), "B": None}
    box = db.DBox(gate_bar.left, source.bottom, max(bus_right, drain.right), drain.top)
    if kind == "pmos":
        # an ntap strip under the source bus, as long as the device, keeps every part of the
        # PMOS's p+ Activ within the latch-up distance of a well tie
        tap_h = 1.0  # an ntap1 under 1 um wide breaks NBL.a (signoff help drawn)
        tap_y = source.bottom - NTAP_GAP_UM - tap_h
        tap = pcells.ntap1(ly, x_right - x_left, tap_h)
        pcells.place(top, tap, x_left, tap_y)
        tap_m1 = _boxes(tap, "Metal1", db.DTrans(x_left, tap_y))[0]
        pins["B"] = ("Metal1", tap_m1)
        box = db.DBox(box.left, tap_y, box.right, box.top)
        well = box.enlarged(NWELL_MARGIN_UM, NWELL_MARGIN_UM)
        route.rect(top, "NWell", well.left, well.bottom, well.right, well.top)
        box = well
    return Placed(name, box, pins)


def resistor(top, name, kind, w_um, l_um, x, y, rotate=False):
    """An rppd, rhigh or rsil PCell with its lower left at (x, y); rotated 90 degrees if asked,
    so that a long body lies along x. Terminal '1' is the end at the PCell's lower y."""
    ly = top.layout()
    cell = pcells.resistor(ly, kind, w_um, l_um)
    local = cell.dbbox()
    if rotate:
        # R90 maps (u, v) to (-v, u); shift so the rotated box starts at (x, y)
        trans = db.DTrans(1, False, x + local.top, y - local.left)
    else:
        trans = db.DTrans(x - local.left, y - local.bottom)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    ends = sorted(pcells.shapes_on(cell, "Metal1.pin"), key=lambda b: b.bottom)
    if len(ends) != 2:
        raise route.RouteError(f"{name}: the {kind} PCell drew {len(ends)} Metal1 pins")
    body = local.transformed(trans)
    pins = {"BN": None}
    for terminal, end in zip(("1", "2"), ends):
        end = end.transformed(trans)
        # a Metal1 tab beyond each end, away from the body, for the route to land on
        c = end.center()
        if body.width() > body.height():
            x1 = end.left - RES_TAB_UM if c.x < body.center().x else end.right
            tab = route.rect(top, "Metal1", x1, c.y - RES_TAB_WIDE_UM / 2, x1 + RES_TAB_UM,
                             c.y + RES_TAB_WIDE_UM / 2)
        else:
            y1 = end.bottom - RES_TAB_UM if c.y < body.center().y else end.top
            tab = route.rect(top, "Metal1", c.x - RES_TAB_WIDE_UM / 2, y1, c.x + RES_TAB_WIDE_UM / 2,
                             y1 + RES_TAB_UM)
        pins[terminal] = ("Metal1", tab)
        body = body + tab
    return Placed(name, body, pins)


def npn(top, name, nx, x, y):
    """npn13G2 with Metal1 tabs above its collector strip and below its base strip, where C and
    B land clear of the emitter's Metal2."""
    ly = top.layout()
    cell = pcells.npn13g2(ly, nx)
    local = cell.dbbox()
    trans = db.DTrans(x - local.left, y - local.bottom)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    m1 = sorted((b.transformed(trans) for b in pcells.shapes_on(cell, "Metal1.pin")),
                key=lambda b: b.bottom)
    base, coll = m1[0], m1[-1]
    emit = pcells.shapes_on(cell, "Metal2.pin")[0].transformed(trans)
    xc = base.center().x
    # the collector's tab is wide (parallel routes for the device's current), the base's narrow,
    # and they sit at different x so their routes pass each other
    b_tab = route.rect(top, "Metal1", xc + NPN_BASE_TAB_X[0], base.bottom - NPN_TAB_REACH_UM,
                       xc + NPN_BASE_TAB_X[1], base.top)
    c_tab = route.rect(top, "Metal1", xc + NPN_COLLECTOR_TAB_X[0], coll.bottom,
                       xc + NPN_COLLECTOR_TAB_X[1], coll.top + NPN_TAB_REACH_UM)
    # the emitter's Metal2 runs on past the device's right edge, room for parallel stubs
    e_tab = route.rect(top, "Metal2", emit.left, emit.bottom,
                       local.transformed(trans).right + NPN_EMITTER_REACH_UM, emit.top)
    pins = {"C": ("Metal1", db.DBox(c_tab.left, coll.top, c_tab.right, c_tab.top)),
            "B": ("Metal1", db.DBox(b_tab.left, b_tab.bottom, b_tab.right, base.bottom)),
            "E": ("Metal2", db.DBox(emit.right, emit.bottom, e_tab.right, emit.top)), "BN": None}
    return Placed(name, local.transformed(trans) + e_tab, pins)


def mim(top, name, w_um, l_um, x, y, pad_um=None):
    """cap_cmim with its lower left (of the Metal5 bottom plate) at (x, y). PLUS is the top plate,
    brought out on TopMetal1 to TopVia1 and a Metal5 pad right of the bottom plate; MINUS is
    the bottom plate. The pad holds one TopVia1, or where pad_um is given, is pad_um long along
    the plate's edge and holds a column of them under a TopMetal1 strap as long."""
    ly = top.layout()
    cell = pcells.cmim(ly, w_um, l_um)
    local = cell.dbbox()
    trans = db.DTrans(x - local.left, y - local.bottom)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    plate = pcells.shapes_on(cell, "Metal5")[0].transformed(trans)
    top_plate = pcells.shapes_on(cell, "TopMetal1")[0].transformed(trans)
    yc = plate.center().y
    via_x1 = plate.right + MIM_PAD_GAP_UM + MIM_PAD_ENC_UM
    half_tm1 = rules.TM1_WIDTH / 2
    if pad_um is None:
        via = route.rect(top, "TopVia1", via_x1, yc - rules.TOPVIA1_SIZE / 2,
                         via_x1 + rules.TOPVIA1_SIZE, yc + rules.TOPVIA1_SIZE / 2)
        pad = route.rect(top, "Metal5", via.left - MIM_PAD_ENC_UM, via.bottom - MIM_PAD_ENC_UM,
                         via.right + MIM_PAD_ENC_UM, via.top + MIM_PAD_ENC_UM)
        strap = (yc - half_tm1, yc + half_tm1)
    else:
        if pad_um > plate.height():
            raise route.RouteError(f"{name}: pad of {pad_um} um is longer than the plate's edge")
        low, high = yc - pad_um / 2, yc + pad_um / 2
        route.cut_array(top, "TopVia1", rules.TOPVIA1_SIZE, rules.TOPVIA1_SPACE, via_x1,
                        low + MIM_PAD_ENC_UM, via_x1 + rules.TOPVIA1_SIZE, high - MIM_PAD_ENC_UM)
        via = db.DBox(via_x1, low + MIM_PAD_ENC_UM, via_x1 + rules.TOPVIA1_SIZE,
                      high - MIM_PAD_ENC_UM)
        pad = route.rect(top, "Metal5", via.left - MIM_PAD_ENC_UM, low,
                         via.right + MIM_PAD_ENC_UM, high)
        strap = (min(low, yc - half_tm1), max(high, yc + half_tm1))
    route.rect(top, "TopMetal1", top_plate.right - 2.0, strap[0],
               via.right + rules.TM1_ENC_TOPVIA1, strap[1])
    pins = {"PLUS": ("Metal5", pad), "MINUS": ("Metal5", plate)}
    box = db.DBox(plate.left, plate.bottom, via.right + rules.TM1_ENC_TOPVIA1, plate.top)
    return Placed(name, box, pins)


def rfmim(top, name, w_um, l_um, wfeed_um, x, y):
    """The kit's cap_rfcmim PCell with the lower left of its MIM at (x, y), unturned: PLUS on
    TopMetal1 at the left end of its frame, MINUS on Metal5 at the right end, where the frame's
    ptap ring is cut for it. The ring's Metal1 is pin TIE. parts holds the MIM, the frame's
    Activ box and PLUS's feed from its pin to the MIM."""
    ly = top.layout()
    cell = pcells.rfcmim(ly, w_um, l_um, wfeed_um)
    mims = pcells.shapes_on(cell, "MIM")
    if len(mims) != 1:
        raise route.RouteError(f"{name}: the rfcmim PCell drew {len(mims)} MIM shapes")
    trans = db.DTrans(x - mims[0].left, y - mims[0].bottom)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    pins = {}
    for terminal, metal in (("PLUS", "TopMetal1"), ("MINUS", "Metal5"), ("TIE", "Metal1")):
        found = pcells.shapes_on(cell, f"{metal}.pin")
        if len(found) != 1:
            raise route.RouteError(f"{name}: the rfcmim PCell drew {len(found)} {metal} pins")
        pins[terminal] = (metal, found[0].transformed(trans))
    mim = mims[0].transformed(trans)
    plus = pins["PLUS"][1]
    if not plus.right < mim.left < pins["MINUS"][1].left:
        raise route.RouteError(f"{name}: the rfcmim PCell's feeds are not either side of its MIM")
    frame = cell.dbbox().transformed(trans)
    parts = {"MIM": mim, "Activ": pcells.shapes_on(cell, "Activ")[0].transformed(trans),
             "feed": db.DBox(plus.left, plus.bottom, mim.left, plus.top)}
    return Placed(name, frame, pins, parts)
