import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(globals().get("root", "."))
OUT = Path(globals().get("out", ROOT / "build" / "gds"))
NETLISTS = Path(globals().get("netlists", ROOT / "build" / "netlists"))
sys.path.insert(0, str(ROOT))

from haven_sizer import sizing  # noqa: E402
from haven_sizer.layout import channel, devices, guardring, pcells, route, rules  # noqa: E402
from haven_sizer.layout import spiral  # noqa: E402
from haven_sizer.layout.spice_reader import read_subckt  # noqa: E402

RING_MARGIN_UM = 0.8      # clearance from the devices to the guard ring's inner edge
PORT_REACH_UM = 0.6       # how far a port strap runs past the ring's outer edge
NMOS_ABOVE_NPN_UM = 0.5   # gap from Q1's pSD edge to M2's Activ
RGM_TO_GATE_POLY_UM = 0.30  # XRGM's implants to M2's gate poly, over pSD.j (0.30)
RGM_PLATE_TAB_UM = 0.40   # Metal1 beyond XRGM's plate end, under GDEC's pad column
RGM_GATE_TAB_UM = 0.60    # Metal1 beyond XRGM's gate end, toward M2
RG_GAP_UM = 0.40          # XRGM's gate tab to RG's implants
RG_PIN_TAB_UM = 0.20      # Metal1 above RG's far pin, room for a row of Via1
VCAS_STRAP_UM = 0.60
GROUND_STACK_PITCH_UM = 1.0
PAD_STACK_PITCH_UM = 1.0
# how far GDEC's pad column reaches right of the ring's inner edge, where CG's Metal5 ends
CG_PAD_REACH_UM = devices.MIM_PAD_GAP_UM + 2 * devices.MIM_PAD_ENC_UM + rules.TOPVIA1_SIZE
CG_PAD_TM1_UM = 2.0       # TopMetal1 of GDEC's pad column: a TopVia2 with its enclosure
CG_FRAME_GAP_UM = 0.40    # CG's frame to the core's ring, Activ to Activ; pSD.b (0.31) between
FRAME_BRIDGE_REACH_UM = 1.0   # Metal1 from the core's ring into the frame's ring side
FRAME_BRIDGE_MIN_UM = 2.0     # the least length of that Metal1 along the rings


def column(low, high, pitch, anchor):
    """Positions at pitch from low to high that include anchor."""
    if not low <= anchor <= high:
        raise route.RouteError(f"column from {low} to {high} um does not hold {anchor} um")
    first = anchor - int((anchor - low) // pitch) * pitch
    return [rules.snap(first + k * pitch) for k in range(int((high - first) // pitch) + 1)]


# M2 sits above Q1 so its source fingers land on Q1's collector strip through one Metal1
# strap; the ports leave the ring on Metal2, which crosses the ring's Metal1. M2's gate loop
# runs left to right: CG, the kit's rfcmim in its own frame, lies left of the ring with its
# MINUS feed toward it and landed on the ring's left side, a TopMetal2 strap over CG brings
# PLUS from the frame's far end to a pad column on XRGM's GDEC end, and XRGM's GATE end lies
# under the left end of M2's gate bar. RG stands high above the drain bus and reaches GDEC on
# Metal2.
def draw_core(ly, sized):
    q1 = sized["devices"]["q1"]
    m2 = sized["devices"]["m2"]
    rg = sized["devices"]["rg"]
    rgm = sized["devices"]["rgm"]
    cg = sized["devices"]["cg"]
    ic_ma = sized["design"]["ic_q1_ma"]
    strap_um = route.width_for(ic_ma)
    top = ly.create_cell("lna_core")

    npn = pcells.npn13g2(ly, q1["nx"])
    pcells.place(top, npn, 0.0, 0.0)
    npn_box = npn.dbbox()
    npn_m1_pins = sorted(pcells.shapes_on(npn, "Metal1.pin"), key=lambda b: b.bottom)
    base_strip, coll_strip = npn_m1_pins[0], npn_m1_pins[-1]
    emit_strip = pcells.shapes_on(npn, "Metal2.pin")[0]

    # M2 is the engine's strapped MOS, centred over Q1, its Activ above Q1's pSD; its drain
    # bus carries Q1's current, its source bus joins a strap down to Q1's collector strip
    probe = pcells.nmos(ly, m2["w_um"], m2["l_um"], m2["ng"]).dbbox()
    xm = rules.snap(npn_box.center().x - probe.center().x)
    ym = rules.snap(npn_box.top + NMOS_ABOVE_NPN_UM)
    cascode = devices.mos(top, "XM2", "nmos", m2["w_um"], m2["l_um"], m2["ng"], xm, ym,
                          drain_bus_um=strap_um)
    source = cascode.pins["S"][1]
    bus = cascode.pins["D"][1]
    gate_pin = cascode.pins["G"][1]
    gate_y = rules.snap(gate_pin.center().y)

    # the collector current runs down this strap, so its width is its x extent
    coll = route.rect(top, "Metal1", min(source.left, coll_strip.left), coll_strip.bottom,
                      max(source.right, coll_strip.right), source.top)
    if coll.width() < strap_um:
        raise RuntimeError("collector strap narrower than the current needs")

    # ---- XRGM ----
    # Turned a quarter so its current runs along x, centred on the gate bar. Its GATE end's
    # left edge is the gate bar's left end, so the bar lands on that end and stops short of
    # the body.
    damping = pcells.resistor(ly, "rppd", rgm["w_um"], rgm["l_um"])
    local = damping.dbbox()
    near, far = sorted(pcells.shapes_on(damping, "Metal1.pin"), key=lambda b: b.bottom)
    rgm_trans = db.DTrans(1, False, rules.snap(gate_pin.left + near.top),
                          rules.snap(gate_y - local.center().x))
    top.insert(db.DCellInstArray(damping.cell_index(), rgm_trans))
    rgm_box = local.transformed(rgm_trans)
    gate_end, plate_end = near.transformed(rgm_trans), far.transformed(rgm_trans)
    gate_poly_left = gate_pin.left + devices.GATE_REACH_UM
    if rgm_box.right + RGM_TO_GATE_POLY_UM > gate_poly_left + 1e-6:
        raise route.RouteError("XRGM reaches M2's gate poly")
    if plate_end.right + rules.M1_SPACE_WIDE > gate_pin.left + 1e-6:
        raise route.RouteError("M2's gate bar reaches XRGM's GDEC end")
    plate_tab = route.rect(top, "Metal1", plate_end.left - RGM_PLATE_TAB_UM, plate_end.bottom,
                           plate_end.right, plate_end.top)
    gate_tab = route.rect(top, "Metal1", gate_end.left, gate_end.bottom,
                          gate_end.right + RGM_GATE_TAB_UM, gate_end.top)
    gdec_x = rules.snap(plate_tab.center().x)

    # ---- RG ----
    # Right of XRGM's top end, as far above the drain bus as XRGM lets it be, because its
    # link to GDEC on Metal2 couples to whatever drain metal lies near it.
    feed = pcells.resistor(ly, "rppd", rg["w_um"], rg["l_um"])
    rg_box = feed.dbbox()
    rg_far_local = max(pcells.shapes_on(feed, "Metal1.pin"), key=lambda b: b.bottom)
    rg_trans = db.DTrans(rules.snap(gate_tab.right + RG_GAP_UM - rg_box.left),
                         rules.snap(rgm_box.top - rg_far_local.top - RG_PIN_TAB_UM))
    top.insert(db.DCellInstArray(feed.cell_index(), rg_trans))
    if rg_box.transformed(rg_trans).bottom < bus.top + RG_GAP_UM:
        raise route.RouteError("RG does not fit between the drain bus and XRGM's top end")
    rg_near, rg_far = sorted((b.transformed(rg_trans) for b in
                              pcells.shapes_on(feed, "Metal1.pin")), key=lambda b: b.bottom)
    route.via1_array(top, rg_near.left, rg_near.bottom, rg_near.right, rg_near.top)
    link_y = rules.snap(rg_near.center().y)
    route.rect(top, "Metal2", gdec_x - channel.PAD_UM / 2, link_y - channel.PAD_UM / 2,
               rg_near.right, link_y + channel.PAD_UM / 2)

    # VCAS: RG's far end up to Metal2
    vcas_via = db.DBox(rg_far.left, rg_far.bottom, rg_far.right, rg_far.top + RG_PIN_TAB_UM)
    route.via1_array(top, vcas_via.left, vcas_via.bottom, vcas_via.right, vcas_via.top)

    # base: a Metal1 pad at the left end of Q1's base strip, up to Metal2
    base_pad = route.rect(top, "Metal1", base_strip.left - 0.50, base_strip.bottom - 0.25,
                          base_strip.left + 0.40, base_strip.top)
    route.via1_array(top, base_pad.left, base_pad.bottom, base_pad.right, base_pad.top - 0.08)

    # the guard ring round all of it. Its left side is set by GDEC's pad column, whose right
    # edge must be flush with the right edge of the stacks down to XRGM's GDEC end.
    inner = top.dbbox().enlarged(RING_MARGIN_UM, RING_MARGIN_UM)
    inner_left = rules.snap(gdec_x + channel.PAD_UM / 2 - CG_PAD_REACH_UM)
    if inner_left > inner.left + 1e-6:
        raise route.RouteError("GDEC's pad column leaves the ring less than its margin to XRGM")
    inner = db.DBox(inner_left, rules.snap(inner.bottom), rules.snap(inner.right),
                    rules.snap(inner.top))
    ring = guardring.ptap_ring(top, inner)

    # ---- CG ----
    # The frame's bottom is level with the ports' ends below the ring, so CG adds to the core's
    # height only above it. MINUS's Metal5 runs on from its pin to the ring's inner edge, over
    # the ring's left side, with stacks down to the ring where both are.
    if cg["model"] != "cap_rfcmim":
        raise route.RouteError(f"CG is a {cg['model']}; lna_core draws it as the kit's rfcmim")
    frame = pcells.rfcmim(ly, cg["w_um"], cg["l_um"], cg["wfeed_um"])
    mim_local = pcells.shapes_on(frame, "MIM")[0]
    activ_local = pcells.shapes_on(frame, "Activ")[0]
    mim_x = rules.snap(ring.left - CG_FRAME_GAP_UM - (activ_local.right - mim_local.left))
    mim_y = rules.snap(ring.bottom - PORT_REACH_UM - (frame.dbbox().bottom - mim_local.bottom))
    decoupling = devices.rfmim(top, "XCG", cg["w_um"], cg["l_um"], cg["wfeed_um"], mim_x, mim_y)
    minus = decoupling.pins["MINUS"][1]
    half = channel.PAD_UM / 2
    ground_y = (ring.bottom + rules.ACTIV_ENC_CONT + half, ring.top - rules.ACTIV_ENC_CONT - half)
    landing = route.rect(top, "Metal5", minus.left, min(minus.bottom, ground_y[0] - half),
                         inner.left, minus.top)
    ground_x = rules.snap((ring.left + rules.ACTIV_ENC_CONT + inner.left) / 2)
    low_y, high_y = max(ground_y[0], landing.bottom + half), min(ground_y[1], landing.top - half)
    if high_y < low_y:
        raise route.RouteError("CG's MINUS does not reach over the guard ring")
    count = int((high_y - low_y) // GROUND_STACK_PITCH_UM) + 1
    first_y = (low_y + high_y) / 2 - (count - 1) * GROUND_STACK_PITCH_UM / 2
    for k in range(count):
        channel.via_stack(top, ground_x, rules.snap(first_y + k * GROUND_STACK_PITCH_UM),
                          "Metal1", "Metal5")

    # The frame's ring joins the core's on Metal1 beside MINUS's feed, on the side where they
    # share more length. One side only, so the frame stays open where the kit cut it.
    frame_ring = decoupling.parts["Activ"]
    inset = rules.ACTIV_ENC_CONT
    sides = [(max(frame_ring.bottom, ring.bottom) + inset, minus.bottom),
             (minus.top, min(frame_ring.top, ring.top) - inset)]
    bridge_low, bridge_high = max(sides, key=lambda side: side[1] - side[0])
    if bridge_high - bridge_low < FRAME_BRIDGE_MIN_UM:
        raise route.RouteError("CG's frame and the core's ring share no side beside MINUS")
    route.rect(top, "Metal1", frame_ring.right - FRAME_BRIDGE_REACH_UM, bridge_low,
               ring.left + 2 * inset, bridge_high)

    # GDEC: a pad column on XRGM's GDEC end, Metal5 up to TopMetal1, and stacks down to the end,
    # one of them under RG's link
    low, high = gate_y - plate_end.height() / 2, gate_y + plate_end.height() / 2
    via_x1 = inner.left + devices.MIM_PAD_GAP_UM + devices.MIM_PAD_ENC_UM
    pad = route.rect(top, "Metal5", via_x1 - devices.MIM_PAD_ENC_UM, low,
                     via_x1 + rules.TOPVIA1_SIZE + devices.MIM_PAD_ENC_UM, high)
    if abs(pad.right - half - gdec_x) > 1e-6:
        raise route.RouteError("GDEC's pad column is not over XRGM's GDEC end")
    route.cut_array(top, "TopVia1", rules.TOPVIA1_SIZE, rules.TOPVIA1_SPACE, via_x1,
                    low + devices.MIM_PAD_ENC_UM, via_x1 + rules.TOPVIA1_SIZE,
                    high - devices.MIM_PAD_ENC_UM)
    pad_x = via_x1 + rules.TOPVIA1_SIZE / 2
    pad_tm1 = route.rect(top, "TopMetal1", pad_x - CG_PAD_TM1_UM / 2, low,
                         pad_x + CG_PAD_TM1_UM / 2, high)
    for y in column(max(plate_tab.bottom, pad.bottom) + half, min(plate_tab.top, pad.top) - half,
                    PAD_STACK_PITCH_UM, link_y):
        channel.via_stack(top, gdec_x, y, "Metal1", "Metal5")

    # PLUS: TopVia2 on its feed and on GDEC's pad, and TopMetal2 between them over CG
    enclosure = rules.TM_ENC_TOPVIA2
    feed = decoupling.parts["feed"]
    route.cut_array(top, "TopVia2", rules.TOPVIA2_SIZE, rules.TOPVIA2_SPACE,
                    feed.left + enclosure, feed.bottom + enclosure, feed.right - enclosure,
                    feed.top - enclosure)
    route.cut_array(top, "TopVia2", rules.TOPVIA2_SIZE, rules.TOPVIA2_SPACE,
                    pad_tm1.left + enclosure, low + enclosure, pad_tm1.right - enclosure,
                    high - enclosure)
    route.rect(top, "TopMetal2", feed.left, min(feed.bottom, low), pad_tm1.right,
               max(feed.top, high))

    # ports out over the ring on Metal2
    low = ring.bottom - PORT_REACH_UM
    high = ring.top + PORT_REACH_UM
    emit_x1 = base_pad.right + 0.60
    emit = route.rect(top, "Metal2", emit_x1, low, emit_x1 + max(strap_um, 3.0), emit_strip.top)
    base = route.rect(top, "Metal2", base_pad.left, low, base_pad.left + 0.60, base_pad.top - 0.08)
    drain_w = max(strap_um, 3.0)
    drain = route.rect(top, "Metal2", bus.center().x - drain_w / 2, bus.bottom,
                       bus.center().x + drain_w / 2, high)
    vcas_x = vcas_via.center().x
    vcas = route.rect(top, "Metal2", vcas_x - VCAS_STRAP_UM / 2, vcas_via.bottom,
                      vcas_x + VCAS_STRAP_UM / 2, high)

    route.label(top, "Metal2", "BASE", base.center().x, low + 0.30)
    route.label(top, "Metal2", "EMIT", emit.center().x, low + 0.30)
    route.label(top, "Metal2", "DRAIN", drain.center().x, high - 0.30)
    route.label(top, "Metal2", "VCAS", vcas.center().x, high - 0.30)
    route.label(top, "Metal1", "VSS", ring.left + 0.25, ring.center().y)
    return top


# lna_bias: one row of devices, left to right, under one routing channel.
BIAS_ROW = ["XMN1", "XMN2", "XMN2C", "XMNC", "XMN5", "XMN6", "XMS1", "XMS3",
            "XRREF", "XRQBF", "XRQBB", "XRF", "XRB", "XRVC", "XQR", "XCX", "XCF", "XCVC",
            "XMP1", "XMP3", "XMP2", "XMP4", "XMP5", "XMPB", "XMS2", "XMPO"]
BIAS_GAP_UM = 2.5          # between neighbours in the row
BIAS_WELL_GAP_UM = 3.0     # more before the first PMOS, whose NWell must clear the NMOS row
BIAS_CHANNEL_GAP_UM = 1.5  # devices' tops to the first track
SUBSTRATE_NET = "VSS"


def bias_currents(sized):
    """DC currents (mA) of lna_bias's nets that carry more than the reference's branches:
    the output into QR (1/N of Q1's current) on X, VDD and VSS."""
    n = sized["devices"]["q1"]["nx"] / sized["devices"]["qr"]["nx"]
    i_out = sized["design"]["ic_q1_ma"] / n
    nets = {"X": i_out, "VDD": 1.5 * i_out, "VSS": 1.5 * i_out}
    # pins that pass the output current: MPO's source and drain, QR's collector and emitter
    pins = {("XMPO", "S"): i_out, ("XMPO", "D"): i_out, ("XQR", "C"): i_out, ("XQR", "E"): i_out}
    return nets, pins, {"XMPO": max(0.6, i_out)}


def place_device(ly, inst, bus_um):
    """Draw one instance in a cell of its own; return the cell and its Placed (in its own frame)."""
    cell = ly.create_cell(f"lna_bias_{inst.name}")
    if inst.model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        kind = "nmos" if inst.model == "sg13_lv_nmos" else "pmos"
        placed = devices.mos(cell, inst.name, kind, inst.param_um("w"), inst.param_um("l"),
                             inst.param_int("ng"), 0.0, 0.0, bus_um.get(inst.name, 0.6))
    elif inst.model in ("rppd", "rhigh", "rsil"):
        length = inst.param_um("l")
        placed = devices.resistor(cell, inst.name, inst.model, inst.param_um("w"), length,
                                  0.0, 0.0, rotate=length > 20)
    elif inst.model == "npn13G2":
        placed = devices.npn(cell, inst.name, inst.param_int("Nx"), 0.0, 0.0)
    elif inst.model == "cap_cmim":
        placed = devices.mim(cell, inst.name, inst.param_um("w"), inst.param_um("l"), 0.0, 0.0)
    else:
        raise route.RouteError(f"{inst.name}: no drawing for {inst.model}")
    return cell, placed


def draw_bias(ly, sized, netlist):
    ports, instances = read_subckt(netlist, "lna_bias")
    by_name = {inst.name: inst for inst in instances}
    if sorted(by_name) != sorted(BIAS_ROW):
        raise route.RouteError(f"lna_bias: the row {sorted(BIAS_ROW)} does not hold the "
                               f"schematic's instances {sorted(by_name)}")
    net_currents, pin_currents, bus_um = bias_currents(sized)
    top = ly.create_cell("lna_bias")
    x_cursor = 0.0
    placed_all = []
    for name in BIAS_ROW:
        inst = by_name[name]
        cell, placed = place_device(ly, inst, bus_um)
        if inst.model == "sg13_lv_pmos" and placed_all and placed_all[-1][0].model != "sg13_lv_pmos":
            x_cursor += BIAS_WELL_GAP_UM - BIAS_GAP_UM
        dx = rules.snap(x_cursor - placed.box.left)
        dy = rules.snap(-placed.box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(dx, dy)))
        shift = db.DTrans(dx, dy)
        placed_all.append((inst, placed, shift))
        x_cursor = rules.snap(placed.box.right + dx + BIAS_GAP_UM)

    devices_box = top.dbbox()
    router = channel.Channel(top, devices_box.top + BIAS_CHANNEL_GAP_UM)
    for net, current in net_currents.items():
        router.carry(net, current)
    for inst, placed, shift in placed_all:
        for terminal, net in inst.nets.items():
            pin = placed.pins.get(terminal)
            if pin is None:
                if net != SUBSTRATE_NET:
                    raise route.RouteError(f"{inst.name}.{terminal} reaches only the substrate "
                                           f"but is on net {net}")
                continue
            metal, box = pin
            router.add(net, metal, box.transformed(shift), pin_currents.get((inst.name, terminal)))
    # the guard ring's Metal1 is on VSS too: reserve the net now, add its pin after the ring
    channel_top = router.y_bottom + router.height([SUBSTRATE_NET])
    inner = db.DBox(devices_box.left - RING_MARGIN_UM, devices_box.bottom - RING_MARGIN_UM,
                    devices_box.right + RING_MARGIN_UM, channel_top + RING_MARGIN_UM)
    inner = db.DBox(rules.snap(inner.left), rules.snap(inner.bottom),
                    rules.snap(inner.right), rules.snap(inner.top))
    ring = guardring.ptap_ring(top, inner)
    router.add(SUBSTRATE_NET, "Metal1", db.DBox(ring.left + 2.0, inner.top, ring.right - 2.0,
                                                 ring.top - 0.07))
    router.draw()
    for port in ports:
        track = router.tracks[port]
        route.label(top, "Metal4", port, track.center().x, track.center().y)
    return top


# Each spiral of the sizing is a cell of its own, lna_ plus its key (lna_lg from lg).
def draw_spirals(sized):
    for key, inductor in sized["inductors"].items():
        name = f"lna_{key}"
        ly = pcells.new_layout()
        cell, _ = spiral.draw_cell(ly, name, inductor["w_um"], inductor["s_um"], inductor["d_um"],
                                   inductor["nr_r"])
        write(cell, name)


def write(cell, name):
    # a temporary name first, so a failed run leaves no GDS that looks whole
    path = OUT / f"{name}.gds"
    partial = OUT / f"{name}.gds.partial"
    cell.write(str(partial))
    partial.replace(path)
    print(f"wrote {path}")


def main():
    sized = sizing.load(ROOT / "blocks" / "lna" / "sizing.yaml")
    bias_netlist = NETLISTS / "lna_bias.spice"
    if not bias_netlist.is_file():
        raise FileNotFoundError(f"{bias_netlist}: render the netlists before the layout")
    OUT.mkdir(parents=True, exist_ok=True)
    ly = pcells.new_layout()
    write(draw_core(ly, sized), "lna_core")
    ly_bias = pcells.new_layout()
    write(draw_bias(ly_bias, sized, bias_netlist), "lna_bias")
    draw_spirals(sized)


main()
