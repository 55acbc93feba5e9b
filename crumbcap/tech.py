from dataclasses import dataclass

GRID = 0.005  # um

# LAYERS (GDS layer, datatype)
LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "nwell": (64, 20),
    "poly": (66, 20),
    "npc": (95, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "prbndry": (235, 4),
}


@dataclass(frozen=True)
class Via:
    size: float
    space: float
    enc_below: float  # least enclosure by the lower metal
    enc_below_end: float  # on two opposite sides
    enc_above: float
    enc_above_end: float


# METAL RULES
MET1_WIDTH = 0.14
MET1_SPACE = 0.14
MET2_WIDTH = 0.14
MET2_SPACE = 0.14
MET2_MIN_AREA = 0.0676
MET3_WIDTH = 0.3
MET3_SPACE = 0.3
MET3_WIDE_SPACE = 0.4  # met3 over 3 um wide (m3.3cd)
MET4_WIDTH = 0.3
MET4_SPACE = 0.3
MET4_WIDE_SPACE = 0.4  # met4 over 3 um wide (m4.5ab)

# VIAS
LICON = Via(size=0.17, space=0.17, enc_below=0.04, enc_below_end=0.06, enc_above=0.0, enc_above_end=0.08)  # licon.1 to .5c and li.5, on diff
MCON = Via(size=0.17, space=0.19, enc_below=0.0, enc_below_end=0.0, enc_above=0.03, enc_above_end=0.06)  # ct.1, ct.2, m1.4 and m1.5
VIA1 = Via(size=0.15, space=0.17, enc_below=0.055, enc_below_end=0.085, enc_above=0.055, enc_above_end=0.085)
VIA2 = Via(size=0.2, space=0.2, enc_below=0.04, enc_below_end=0.085, enc_above=0.065, enc_above_end=0.065)
VIA3 = Via(size=0.2, space=0.2, enc_below=0.06, enc_below_end=0.09, enc_above=0.065, enc_above_end=0.065)

# MIM CAPACITOR (cap_mim_m3_1)
CAPM_MIN_WIDTH = 1.0  # capm.1
CAPM_SPACE = 0.84  # capm.2a
CAPM_BOTTOM_SPACE = 1.2  # capm.2b, between bottom plates grown by capm.3
CAPM_MET3_ENCLOSURE = 0.14  # capm.3
CAPM_VIA3_ENCLOSURE = 0.14  # capm.4
CAPM_VIA3_SPACE = 0.14  # capm.5
CAPM_VIA2_SPACE = 0.1  # capm.8
CAPM_UNRELATED_MET3_SPACE = 1.34  # capm.11 as Magic applies it
CAPM_MAX_ASPECT = 20.0  # capm.6

# 3.3 V MOS (nfet_g5v0d10v5, pfet_g5v0d10v5)
MOS_MIN_WIDTH = 0.42  # least W of the nhv and phv model bins
MOS_MIN_LENGTH = 0.5  # hvpoly.13
HV_NWELL_ENCLOSURE = 0.33  # difftap.17 and .19
HV_NWELL_PTAP_SPACE = 0.43  # difftap.20
HV_NWELL_NDIFF_SPACE = 0.43  # difftap.18 and .24
IMPLANT_ENCLOSURE = 0.125  # nsd.5a and psd.5a
DIFF_EXTENSION = 0.25  # poly.7
POLY_ENDCAP = 0.13  # poly.8
LICON_GATE_SPACE = 0.055  # licon.11
LICON_TAP_ENCLOSURE_END = 0.12  # licon.7
LICON_POLY_ENCLOSURE = 0.05  # licon.8
LICON_POLY_ENCLOSURE_END = 0.08  # licon.8a
NPC_LICON_ENCLOSURE = 0.1  # licon.15
NPC_SPACE = 0.27  # npc.2
LI_MIN_AREA = 0.0561  # li.6

# GUARD RINGS
RING_CELL_SUFFIX = "_ring"  # a placed cell of this name ending is a guard ring, and its parent's other cells its contents
RING_TAP_WIDTH = round(LICON.size + 2 * LICON_TAP_ENCLOSURE_END, 3)  # licon.7 on both sides, so a corner licon is enclosed too
RING_CONTACT_GAP = 5.0  # um, longest stretch of a ring's tap or met1 without a contact
HV_NWELL_SPACE = 2.0  # nwell.8, between HV nwells on different nets
PTAP_NWELL_SPACE = 0.13  # difftap.11
