# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
LI_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
BOUNDARY = (235, 4)

# GRID
DBU = 0.001
GRID = 0.005  # x.1b

# DIFFUSION AND TAP
GATE_WIDTH = 0.42  # difftap.2
DIFF_SPACE = 0.27  # difftap.3

# POLY
POLY_WIDTH = 0.15  # poly.1a
POLY_SPACE = 0.21  # poly.2
POLY_DIFF_SPACE = 0.075  # poly.4
POLY_TAP_SPACE = 0.055  # poly.5
DIFF_GATE_EXTENSION = 0.25  # poly.7
POLY_GATE_EXTENSION = 0.13  # poly.8

# LICON
LICON_SIZE = 0.17  # licon.1
LICON_SPACE = 0.17  # licon.2
LICON_NPC_SPACE = 0.09  # licon.4
DIFF_LICON_ENCLOSURE = 0.04  # licon.5a
DIFF_LICON_END_ENCLOSURE = 0.06  # licon.5c
TAP_LICON_END_ENCLOSURE = 0.12  # licon.7
POLY_LICON_ENCLOSURE = 0.05  # licon.8
POLY_LICON_END_ENCLOSURE = 0.08  # licon.8a
POLY_LICON_PSDM_SPACE = 0.11  # licon.9
LICON_GATE_SPACE = 0.055  # licon.11
POLY_LICON_DIFF_SPACE = 0.19  # licon.14
NPC_LICON_ENCLOSURE = 0.1  # licon.15

# NPC
NPC_WIDTH = 0.27  # npc.1
NPC_GATE_SPACE = 0.09  # npc.4

# IMPLANTS
NSDM_DIFF_ENCLOSURE = 0.125  # nsd.5a
PSDM_TAP_ENCLOSURE = 0.125  # psd.5b
OPPOSITE_IMPLANT_SPACE = 0.13  # psd.7

# LI1
LI_WIDTH = 0.17  # li.1
LI_SPACE = 0.17  # li.3
LI_LICON_ENCLOSURE = 0.08  # li.5
LI_AREA = 0.0561  # li.6

# MCON
MCON_SIZE = 0.17  # ct.1
MCON_SPACE = 0.19  # ct.2

# MET1
MET1_SPACE = 0.14  # m1.2
MET1_MCON_ENCLOSURE = 0.03  # m1.4
MET1_MCON_END_ENCLOSURE = 0.06  # m1.5
MET1_AREA = 0.083  # m1.6


def to_dbu(value):
    """A length in um as whole database units (nm)."""
    return int(round(value / DBU))


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


# VIA1 AND MET2
VIA1_SIZE = 0.15  # via.1a
MET1_VIA1_ENCLOSURE = 0.055  # via.4a
MET1_VIA1_END_ENCLOSURE = 0.085  # via.5a
MET2_SPACE = 0.14  # m2.2
MET2_VIA1_ENCLOSURE = 0.055  # m2.4
MET2_VIA1_END_ENCLOSURE = 0.085  # m2.5

# N-WELL, P-FET AND TAP ROWS
NWELL_WIDTH = 0.84  # nwell.1
NWELL_SPACE = 1.27  # nwell.2a
NWELL_PDIFF_ENCLOSURE = 0.18  # difftap.8
NDIFF_NWELL_SPACE = 0.34  # difftap.9
NWELL_NTAP_ENCLOSURE = 0.18  # difftap.10
PTAP_NWELL_SPACE = 0.13  # difftap.11
PSDM_DIFF_ENCLOSURE = 0.125  # psd.5a
NSDM_TAP_ENCLOSURE = 0.125  # nsd.5b
IMPLANT_WIDTH = 0.38  # nsd.1
IMPLANT_AREA = 0.265  # nsd.10a
GATE_TAP_SPACE = 0.3  # poly.6

# GUARD RINGS
IMPLANT_SPACE = 0.38  # nsd.2

# ARRAY ROUTING: MET1 TO MET3
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
MET1_WIDTH = 0.14  # m1.1
VIA1_SPACE = 0.17  # via.2
MET2_WIDTH = 0.14  # m2.1
MET2_AREA = 0.0676  # m2.6
VIA2_SIZE = 0.2  # via2.1a
VIA2_SPACE = 0.2  # via2.2
MET2_VIA2_ENCLOSURE = 0.04  # via2.4
MET2_VIA2_END_ENCLOSURE = 0.085  # via2.5
MET3_WIDTH = 0.3  # m3.1
MET3_SPACE = 0.3  # m3.2
MET3_VIA2_ENCLOSURE = 0.065  # m3.4
MET3_AREA = 0.24  # m3.6

# CASCODE MIRROR
NPC_SPACE = 0.27  # npc.2

# PRECISION RESISTOR, um
POLYRES = (66, 13)
RPM = (86, 20)
SLOT_LENGTH = 2.0                       # licon.1c
RESISTOR_SPACE = 0.48                   # poly.9
RPM_ENCLOSURE = 0.2                     # rpm.3
PSDM_RESISTOR_ENCLOSURE = 0.11          # rpm.4
NPC_RESISTOR_ENCLOSURE = 0.095          # rpm.5
WIDE_MET1_SPACE = 0.28                  # m1.3b, beside met1 wider than 3 um
