"""GDS layer numbers of IHP SG13G2 used by the engine ("SG13G2 Layer Table", drawing/pin/text purposes)."""

import klayout.db as db

# name: (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "EmWind": (33, 0),
    "TEXT": (63, 0),
}

# Metals a port may be labelled on, and the purposes its label and pin go on.
PORT_METALS = ("Metal1", "Metal2")


def layer(ly, name):
    """Index of the named layer in layout ly, created if absent."""
    number, datatype = LAYERS[name]
    return ly.layer(db.LayerInfo(number, datatype))
