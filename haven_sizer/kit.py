KIT = "ihp-sg13g2"

# Each parameter: (kind, lowest, highest); None means no bound on that side. The bounds are the
# kit's PCell techparams; MOS bounds follow "SG13G2 Open Source Layout Rules" (Activ, GatPoly).
DEVICE_PARAMETERS = {
    "npn13G2": {
        "nx": ("int", 1, 10),   # the model scales with Nx only, never le
    },
    "sg13_lv_nmos": {
        "w_um": ("float", 0.15, None),
        "l_um": ("float", 0.13, None),
        "ng": ("int", 1, None),
    },
    "rppd": {
        "w_um": ("float", 0.5, None),
        "l_um": ("float", 0.5, None),
    },
    "rsil": {
        "w_um": ("float", 0.5, None),
        "l_um": ("float", 0.5, None),
    },
    "rhigh": {
        "w_um": ("float", 0.5, None),
        "l_um": ("float", 0.96, None),
    },
    "cap_cmim": {
        "w_um": ("float", 1.14, None),
        "l_um": ("float", 1.14, None),
    },
    # the kit's RF MIM: its model holds w and l from 7 to 75 um, wfeed from 1 to 30 um
    "cap_rfcmim": {
        "w_um": ("float", 7.0, 75.0),
        "l_um": ("float", 7.0, 75.0),
        "wfeed_um": ("float", 1.0, 30.0),
    },
    "sg13_lv_pmos": {
        "w_um": ("float", 0.15, None),
        "l_um": ("float", 0.13, None),
        "ng": ("int", 1, None),
    },
}

# cap_rfcmim's feed is at most its w less this (capacitors_mod.lib)
RFCMIM_FEED_MARGIN_UM = 1.2

# The kit's PCells draw no contacts on a finger off the 10 nm grid (signoff help drawn).
MOS_FINGER_MIN_UM = 0.15
MOS_FINGER_GRID_UM = 0.01

# cap_cmim per unit area and edge (the kit's cornerCAP.lib cap_carea at typ, and cmim_core's CJSW)
CMIM_F_PER_UM2 = 1.5e-15
CMIM_F_PER_UM = 0.04e-15


def cmim_capacitance(w_um, l_um):
    """Capacitance of a cap_cmim of w_um by l_um at typ, from its area and edge."""
    return CMIM_F_PER_UM2 * w_um * l_um + CMIM_F_PER_UM * 2 * (w_um + l_um)


def cmim_side_um(c_f, grid_um=0.01):
    """Side of the square cap_cmim nearest to c_f, on the grid."""
    if not c_f > 0:
        raise ValueError(f"capacitance {c_f!r}: must be above 0")
    edge = 4 * CMIM_F_PER_UM
    side = (-edge + (edge ** 2 + 4 * CMIM_F_PER_UM2 * c_f) ** 0.5) / (2 * CMIM_F_PER_UM2)
    return round(side / grid_um) * grid_um
