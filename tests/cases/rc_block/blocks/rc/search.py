import math

SHEET_OHM = 260.0           # rppd at typ, contacts left out
CMIM_F_PER_UM2 = 1.5e-15


def follow(base, data):
    data["devices"]["c1"]["l_um"] = data["devices"]["c1"]["w_um"]
    return data


def choose(context, choice):
    """C1's side for the corner frequency asked, from R1's squares by hand."""
    ohm = SHEET_OHM * choice["devices.r1.l_um"] / context.base["devices"]["r1"]["w_um"]
    farad = 1.0 / (2 * math.pi * ohm * choice["design.fc_mhz"] * 1e6)
    side = round(math.sqrt(farad / CMIM_F_PER_UM2), 2)
    if not 5.0 <= side <= 40.0:
        raise ValueError(f"C1 side {side:g} um is outside 5 to 40 um")
    return {"devices.r1.l_um": choice["devices.r1.l_um"], "devices.c1.w_um": side}
