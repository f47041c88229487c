# ------------------------------------------------------------------
# kit.py   SKY130 layers and drawing rules for the layout scripts
# ------------------------------------------------------------------
"""GDS layers and the minimum rules of the sky130A kit, in um.

Values are taken from the kit's KLayout deck (sky130A_mr.drc) and
Magic's rule set; both decks judge every drawn block.
"""

# ------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------
NWELL      = (64, 20)
DIFF       = (65, 20)
TAP        = (65, 44)
POLY       = (66, 20)
POLY_RES   = (66, 13)
LICON      = (66, 44)
LI         = (67, 20)
LI_LABEL   = (67, 5)
LI_PIN     = (67, 16)
MCON       = (67, 44)
MET1       = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN   = (68, 16)
VIA1       = (68, 44)
MET2       = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN   = (69, 16)
VIA2       = (69, 44)
MET3       = (70, 20)
MET3_LABEL = (70, 5)
MET3_PIN   = (70, 16)
VIA3       = (70, 44)
MET4       = (71, 20)
MET4_LABEL = (71, 5)
MET4_PIN   = (71, 16)
NSDM       = (93, 44)
PSDM       = (94, 20)
LVTN       = (125, 44)
NPC        = (95, 20)
RPM        = (86, 20)
URPM       = (79, 20)
CAPM       = (89, 44)
BOUNDARY   = (235, 4)

# ------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------
GRID              = 0.005

POLY_WIDTH        = 0.15
POLY_SPACE        = 0.21
POLY_OVER_DIFF    = 0.13    # gate end cap
DIFF_OVER_POLY    = 0.25    # source and drain length for a contact
POLY_DIFF_SPACE   = 0.075
DIFF_WIDTH        = 0.15
DIFF_SPACE        = 0.27

CONTACT           = 0.17    # licon, mcon
CONTACT_SPACE     = 0.17
LICON_DIFF_ENC    = 0.04
LICON_DIFF_ENC_END = 0.06
LICON_POLY_ENC    = 0.05
LICON_POLY_ENC_END = 0.08
LICON_GATE_SPACE  = 0.055
NPC_LICON_ENC     = 0.1

LI_WIDTH          = 0.17
LI_SPACE          = 0.17
LI_LICON_ENC_END  = 0.08

MET1_WIDTH        = 0.14
MET1_SPACE        = 0.14
MET1_MCON_ENC     = 0.03
MET1_MCON_ENC_END = 0.06
VIA1_SIZE         = 0.15
VIA1_SPACE        = 0.17
MET_VIA1_ENC      = 0.055
MET_VIA1_ENC_END  = 0.085
MET2_WIDTH        = 0.14
MET2_SPACE        = 0.14
VIA2_SIZE         = 0.2
VIA2_SPACE        = 0.2
MET2_VIA2_ENC     = 0.04
MET2_VIA2_ENC_END = 0.085
MET3_WIDTH        = 0.3
MET3_SPACE        = 0.3
MET3_VIA2_ENC     = 0.065
VIA3_SIZE         = 0.2
VIA3_SPACE        = 0.2
MET3_VIA3_ENC     = 0.06
MET3_VIA3_ENC_END = 0.09
MET4_WIDTH        = 0.3
MET4_SPACE        = 0.3
MET4_VIA3_ENC     = 0.065

NWELL_WIDTH       = 0.84
NWELL_SPACE       = 1.27
NWELL_PDIFF_ENC   = 0.18
NWELL_NDIFF_SPACE = 0.34
IMPLANT_DIFF_ENC  = 0.125   # nsdm, psdm around diff and tap
IMPLANT_WIDTH     = 0.38
IMPLANT_SPACE     = 0.38
LVTN_GATE_ENC     = 0.18
LVTN_WIDTH        = 0.38
LVTN_SPACE        = 0.38

CAPM_WIDTH        = 1.0
MET3_CAPM_ENC     = 0.14
CAPM_VIA3_ENC     = 0.2
