# Row template shared by every leaf

# Kit layers, as (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
NWELL = (31, 0)
EXTBLOCK = (111, 0)
PR_BOUNDARY = (189, 4)

# CoreSite and rails, in nm
SITE_WIDTH = 480
ROW_HEIGHT = 3780
RAIL_WIDTH = 440

# NWell band as the kit's cells draw it, so leaves abut kit cells
NWELL_BOTTOM = 1750
NWELL_TOP = 4170
NWELL_SIDE_OVERHANG = 240

# pSD as the kit's cells draw it: a band over the PMOS, clear of the ties under the VDD
# rail, and a strip under the VSS rail, both 70 nm past the side edges
PSD_BOTTOM = 1760
PSD_TOP = 3600
PSD_RAIL_HALF_HEIGHT = 180
PSD_SIDE_OVERHANG = 70


def sites(width_nm):
    """Whole sites that a width needs."""
    return -(-width_nm // SITE_WIDTH)
