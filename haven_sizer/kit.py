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
    "sg13_lv_pmos": {
        "w_um": ("float", 0.15, None),
        "l_um": ("float", 0.13, None),
        "ng": ("int", 1, None),
    },
}

# The kit's PCells draw no contacts on a finger off the 10 nm grid (signoff help drawn).
MOS_FINGER_MIN_UM = 0.15
MOS_FINGER_GRID_UM = 0.01
