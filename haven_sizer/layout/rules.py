# Rule values from the rule comments of the kit's KLayout DRC deck (Cont, Activ, GatPoly, pSD,
# Metal1, Via1 and Metaln tables). They only size what the primitives draw; signoff runs the deck.
GRID = 0.005             # every coordinate is snapped onto this grid

CONT_SIZE = 0.16         # Cnt.a
CONT_SPACE = 0.18        # Cnt.b
ACTIV_ENC_CONT = 0.07    # Cnt.c
GATPOLY_ENC_CONT = 0.07  # Cnt.d
CONT_GAT_TO_ACTIV = 0.14 # Cnt.e
PSD_OVER_CONT = 0.09     # Cnt.g2: pSD overlap of a Cont on p+ Activ
PSD_ENC_ACTIV = 0.03     # pSD.c1
ACTIV_SPACE = 0.21       # Act.b
GATPOLY_SPACE = 0.18     # Gat.b
GATPOLY_TO_ACTIV = 0.07  # Gat.d

M1_WIDTH = 0.16          # M1.a
M1_SPACE = 0.18          # M1.b
M1_SPACE_WIDE = 0.22     # M1.e: beside a line wider than 0.3 um over a run of more than 1 um
VIA1_SIZE = 0.19         # V1.a
VIA1_SPACE = 0.22        # V1.b
M2_WIDTH = 0.20          # Mn.a
M2_SPACE = 0.21          # Mn.b
M2_SPACE_WIDE = 0.24     # Mn.e

VIAN_SIZE = 0.19        # Vn.a (Via2 to Via4)
VIAN_SPACE = 0.22       # Vn.b
TOPVIA1_SIZE = 0.42     # TV1.a
TOPVIA1_SPACE = 0.42    # TV1.b
M5_ENC_TOPVIA1 = 0.10   # TV1.c
TM1_ENC_TOPVIA1 = 0.42  # TV1.d
TM1_WIDTH = 1.64        # TM1.a
TOPVIA2_SIZE = 0.90     # TV2.a
TOPVIA2_SPACE = 1.06    # TV2.b
TM_ENC_TOPVIA2 = 0.50   # TV2.c and TV2.d
TM2_WIDTH = 2.00        # TM2.a
M5_ENC_MIM = 0.60       # MIM.c
NWELL_SPACE = 0.62      # NW.b

# Enclosures the primitives draw. The deck's least values are smaller on some sides (V1.c is
# 0.01 um); one larger value on every side keeps each via or contact legal in any direction.
M1_ENC_CONT = 0.05
M1_ENC_VIA1 = 0.05
M2_ENC_VIA1 = 0.05

# Current a strap is drawn for: 1 mA per um of Metal1 or Metal2 width. A round design figure of
# this project; the kit's own current-density tables were not read for it.
MA_PER_UM = 1.0


def snap(value):
    """Round a coordinate in um onto the grid."""
    return round(round(value / GRID) * GRID, 6)
