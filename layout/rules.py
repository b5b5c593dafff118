# SG13G2 layers and the rules the scripts draw to

GRID = 0.005

ACTIV = {"layer": 1, "datatype": 0}
POLY = {"layer": 5, "datatype": 0}
CONT_LAYER = {"layer": 6, "datatype": 0}
M1 = {"layer": 8, "datatype": 0}
M2 = {"layer": 10, "datatype": 0}
M3 = {"layer": 30, "datatype": 0}
M4 = {"layer": 50, "datatype": 0}
M5 = {"layer": 67, "datatype": 0}
TM1 = {"layer": 126, "datatype": 0}
VIA1 = {"layer": 19, "datatype": 0}
VIA2 = {"layer": 29, "datatype": 0}
VIA3 = {"layer": 49, "datatype": 0}
VIA4 = {"layer": 66, "datatype": 0}
TOPVIA1 = {"layer": 125, "datatype": 0}
PSD = {"layer": 14, "datatype": 0}
NWELL = {"layer": 31, "datatype": 0}
TEXT = {"M1": (8, 25), "M2": (10, 25), "M3": (30, 25), "M4": (50, 25), "M5": (67, 25), "TM1": (126, 25)}

# contacts
CONT = 0.16
CONT_SPACE = 0.18
CONT_IN_ACTIV = 0.07
CONT_IN_POLY = 0.07
CONT_TO_GATE = 0.11
LEG_CONT_START = 0.3
M1_END = 0.05
M1_TO_GATE = 0.06

# substrate ties
TIE_WIDTH = 0.36
TIE_GAP = 0.5
LEG_TO_TIE = 0.3
PSD_OVER = 0.03

# vias and upper metals
VIA = 0.19
VIA_SPACE = 0.22
VIA_END = 0.05
METAL_WIDTH = 0.3
METAL_SPACE = 0.25
