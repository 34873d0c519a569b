"""Device parameter bounds of the one kit the engine serves, IHP SG13G2 (ihp-sg13g2).

Bounds are those of the kit's own PCells and models: npn13G2 takes 1 to 10 emitters (Nx),
rppd at least 0.5 um by 0.5 um, rhigh 0.5 um by 0.96 um (the PCells' techparams), cap_cmim at least 1.14 um a side,
sg13_lv_nmos and sg13_lv_pmos take L >= 0.13 um and a finger width of at least 0.15 um
("SG13G2 Open Source Layout Rules", Activ and GatPoly rules). Finger widths are held to
a 10 nm grid because the kit's PCells draw no contacts on fingers off that grid (signoff help drawn).
"""

KIT = "ihp-sg13g2"

# Each parameter: (kind, lowest, highest); None means no bound on that side.
DEVICE_PARAMETERS = {
    "npn13G2": {
        "nx": ("int", 1, 10),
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

# Lowest finger width and its grid, for MOS devices.
MOS_FINGER_MIN_UM = 0.15
MOS_FINGER_GRID_UM = 0.01
