"""SKY130 layout rules used by the primitives"""

# Shared with the record's tap-reach check
from davga_sizer.taps import LICON, LICON_TAP_ENCLOSE_ONE, TAP_REACH, VIA2

# Every value is in nm. The names follow the kit's periphery rule table.

GRID = 5

# GDS layer and datatype of each drawn layer
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "lvtn": (125, 44),
}

LABELS = {
    "li1": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
}

PINS = {
    "li1": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
}

# difftap
DIFF_WIDTH = 150
DIFF_SPACE = 270
TAP_WIDTH = 150

# poly
POLY_WIDTH = 150
POLY_SPACE = 210
POLY_DIFF_SPACE = 75
POLY_ENDCAP = 130
DIFF_EXTENSION = 250

# implants
SDM_ENCLOSE_DIFF = 125
SDM_WIDTH = 380
SDM_SPACE = 380
NPC_ENCLOSE_LICON = 100
NPC_WIDTH = 270
NPC_SPACE = 270
NWELL_ENCLOSE_PDIFF = 180
NWELL_WIDTH = 840
NWELL_SPACE = 1270

# licon
LICON_SPACE = 170
LICON_DIFF_ENCLOSE = 40
LICON_DIFF_ENCLOSE_ONE = 60
LICON_GATE_SPACE = 55
LICON_POLY_ENCLOSE = 50
LICON_POLY_ENCLOSE_ONE = 80
POLY_LICON_DIFF_SPACE = 190

# li1
LI_WIDTH = 170
LI_SPACE = 170
LI_ENCLOSE_LICON_ONE = 80
LI_AREA = 56100  # nm2 / 1000

# mcon
MCON = 170
MCON_SPACE = 190
MET1_ENCLOSE_MCON = 30
MET1_ENCLOSE_MCON_ONE = 60

# met1
MET1_WIDTH = 140
MET1_SPACE = 140
MET1_AREA = 83000

# via
VIA = 150
VIA_SPACE = 170
MET1_ENCLOSE_VIA = 55
MET1_ENCLOSE_VIA_ONE = 85
MET2_ENCLOSE_VIA = 55
MET2_ENCLOSE_VIA_ONE = 85

# met2
MET2_WIDTH = 140
MET2_SPACE = 140
MET2_AREA = 67600

# via2
VIA2_SPACE = 200
MET2_ENCLOSE_VIA2 = 40
MET2_ENCLOSE_VIA2_ONE = 85
MET3_ENCLOSE_VIA2 = 65

# met3
MET3_WIDTH = 300
MET3_SPACE = 300
MET3_AREA = 240000

# lvtn
LVTN_ENCLOSE_GATE = 180
LVTN_WIDTH = 380
