# ------------------------------------------------------------------------------
# tech.py  SKY130 layers and design-rule values
# ------------------------------------------------------------------------------
"""GDS layers as Magic's sky130A style reads them, and the rule values used.

Rule values come from the SkyWater SKY130 PDK documentation, section
"Periphery Rules", and carry the rule names of that section.  The kit's
KLayout deck (sky130A_mr.drc) and Magic's full rule set judge the result.
"""

from dataclasses import dataclass

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------

NWELL     = (64, 20)
DIFF      = (65, 20)
TAP       = (65, 44)
POLY      = (66, 20)
LICON     = (66, 44)
NPC       = (95, 20)
NSDM      = (93, 44)
PSDM      = (94, 20)
LVTN      = (125, 44)
LI1       = (67, 20)
MCON      = (67, 44)
MET1      = (68, 20)
VIA1      = (68, 44)
MET2      = (69, 20)
VIA2      = (69, 44)
MET3      = (70, 20)
VIA3      = (70, 44)
MET4      = (71, 20)
BOUNDARY  = (235, 4)

LABEL = {LI1: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN   = {LI1: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

DBU = 0.001
GRID = 0.005


# ------------------------------------------------------------------------------
# Rule values in um
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Rules:
    # diff and tap (difftap.1, .3, .8, .9, .10)
    diff_width:          float = 0.15
    diff_space:          float = 0.27
    nwell_pdiff_enc:     float = 0.18
    nwell_ndiff_space:   float = 0.34
    nwell_ntap_enc:      float = 0.18

    # n-well (nwell.1, .2a)
    nwell_width:         float = 0.84
    nwell_space:         float = 1.27

    # poly (poly.1a, .2, .4, .5, .7, .8)
    poly_width:          float = 0.15
    poly_space:          float = 0.21
    poly_diff_space:     float = 0.075
    poly_tap_space:      float = 0.055
    diff_past_gate:      float = 0.25
    poly_endcap:         float = 0.13

    # local interconnect contact (licon.1, .2, .5a, .5c, .7, .8, .8a, .9, .11, .14, .15)
    licon:               float = 0.17
    licon_space:         float = 0.17
    diff_licon_enc:      float = 0.04
    diff_licon_enc_end:  float = 0.06
    poly_licon_enc:      float = 0.05
    poly_licon_enc_end:  float = 0.08
    licon_gate_space:    float = 0.055
    poly_licon_diff:     float = 0.19
    poly_licon_psdm:     float = 0.11
    npc_licon_enc:       float = 0.10
    tap_licon_enc:       float = 0.12

    # implants (nsd.1, .2, .5a, psd.5a, lvtn.1a, .2, .4b)
    implant_width:       float = 0.38
    implant_space:       float = 0.38
    implant_diff_enc:    float = 0.125
    lvtn_gate_enc:       float = 0.18

    # li1 and mcon (li.1, .3, .5, .6, ct.1, .2, .4)
    li_width:            float = 0.17
    li_space:            float = 0.17
    li_licon_enc_end:    float = 0.08
    li_area:             float = 0.0561
    mcon:                float = 0.17
    mcon_space:          float = 0.19

    # met1 and via (m1.1, .2, .4, .5, .6, via.1a, .2, .4a, .5a)
    m1_width:            float = 0.14
    m1_space:            float = 0.14
    m1_mcon_enc:         float = 0.03
    m1_mcon_enc_end:     float = 0.06
    m1_area:             float = 0.083
    via1:                float = 0.15
    via1_space:          float = 0.17
    m1_via1_enc:         float = 0.055
    m1_via1_enc_end:     float = 0.085

    # met2 and via2 (m2.1, .2, .4, .5, .6, via2.1a, .2, .4, .5)
    m2_width:            float = 0.14
    m2_space:            float = 0.14
    m2_via1_enc:         float = 0.055
    m2_via1_enc_end:     float = 0.085
    m2_area:             float = 0.0676
    via2:                float = 0.20
    via2_space:          float = 0.20
    m2_via2_enc:         float = 0.04
    m2_via2_enc_end:     float = 0.085

    # met3 (m3.1, .2, .4, .6)
    m3_width:            float = 0.30
    m3_space:            float = 0.30
    m3_via2_enc:         float = 0.065
    m3_area:             float = 0.24

    # via3 and met4 (via3.1a, .2, .4, .5, m4.1, .2, .3, .4a)
    via3:                float = 0.20
    via3_space:          float = 0.20
    m3_via3_enc:         float = 0.06
    m3_via3_enc_end:     float = 0.09
    m4_width:            float = 0.30
    m4_space:            float = 0.30
    m4_via3_enc:         float = 0.065
    m4_area:             float = 0.24


RULES = Rules()


def snap(value):
    """Round a coordinate up to the manufacturing grid."""
    steps = round(value / GRID, 6)
    whole = int(steps) if steps == int(steps) else int(steps) + (1 if steps > 0 else 0)
    return round(whole * GRID, 3)
