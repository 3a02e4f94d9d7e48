# ==============================================================================
# layers.py  SG13G2 GDS layer numbers used by the generator
# ==============================================================================

# name           (layer, datatype)
ACTIV          = (1, 0)
GATPOLY        = (5, 0)
CONT           = (6, 0)
METAL1         = (8, 0)
METAL1_PIN     = (8, 2)
METAL1_TEXT    = (8, 25)
METAL2         = (10, 0)
METAL2_PIN     = (10, 2)
METAL2_TEXT    = (10, 25)
PSD            = (14, 0)
VIA1           = (19, 0)
NWELL          = (31, 0)
PR_BOUNDARY    = (189, 4)

PIN_OF  = {METAL1: METAL1_PIN,  METAL2: METAL2_PIN}
TEXT_OF = {METAL1: METAL1_TEXT, METAL2: METAL2_TEXT}
NAME_OF = {METAL1: "Metal1", METAL2: "Metal2"}
