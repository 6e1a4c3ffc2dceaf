from dataclasses import dataclass

GRID = 0.005

ROW_HEIGHT = 3.36
SITE_NAME = "nb_site"
SITE_WIDTH = 0.48

RAIL_WIDTH = 0.44
RAIL_HALF = RAIL_WIDTH / 2

# well boundary, shared by every cell so that abutting wells merge; every
# shape stays inside the cell, so the rails are halves that abutment completes
NWELL_BOTTOM = 1.60
NWELL_TOP = ROW_HEIGHT

# device areas, clear of the tap's ties and their implant (Gat.d, pSD.j, Act.b)
NDIFF_BOTTOM = 0.48
NDIFF_TOP_MAX = 1.29
PDIFF_BOTTOM_MIN = 1.91
PDIFF_TOP = 2.88

# pSD over the PMOS strip; stops short of the cell top so that the tap's
# N+ tie under VDD and the flipped row's implant both keep their space
PSD_BOTTOM = 1.60
PSD_TOP = ROW_HEIGHT - 0.18
TIE_HEIGHT = 0.30

# cells keep Activ this far from their left and right edges (Act.b across a junction)
DIFF_EDGE = 0.11
# P+ Activ, since pSD ends at the edge of a cell beside the tap (pSD.c)
PDIFF_EDGE = 0.18

# routing grid
M1_PITCH = 0.42
M1_OFFSET = 0.0
M2_PITCH = 0.48
M2_OFFSET = 0.24
SIGNAL_TRACKS = (0.84, 1.26, 1.68, 2.10, 2.52)

# latch-up: LU.a allows 20 um from P+ in NWell to an NWell tie
TAP_PITCH_MAX = 36.0
TAPCELL_DISTANCE = 18.0


@dataclass(frozen=True)
class Rules:
    act_width: float = 0.15
    act_space: float = 0.21
    gat_width: float = 0.13
    gat_space: float = 0.18
    gat_endcap: float = 0.18
    gat_to_act: float = 0.07
    act_past_gate: float = 0.23
    cont: float = 0.16
    cont_space: float = 0.18
    act_enc_cont: float = 0.07
    gat_enc_cont: float = 0.07
    gat_cont_to_act: float = 0.14
    act_cont_to_gat: float = 0.11
    psd_enc_cont: float = 0.09
    m1_width: float = 0.16
    m1_space: float = 0.18
    m1_wide_space: float = 0.22
    m1_endcap: float = 0.05
    m1_area: float = 0.09
    via1: float = 0.19
    m1_enc_via1: float = 0.01
    m1_endcap_via1: float = 0.05
    nwell_enc_pdiff: float = 0.31
    nwell_to_ndiff: float = 0.31
    nwell_enc_tie: float = 0.24
    nwell_to_tie: float = 0.24


RULES = Rules()


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 4)


def sites(width_um: float) -> int:
    count = round(width_um / SITE_WIDTH)
    if abs(count * SITE_WIDTH - width_um) > GRID / 2:
        raise ValueError(f"width {width_um} is not a whole number of sites")
    return count


def pin_has_access(box, margin_x: float = 0.105, margin_y: float = 0.145) -> bool:
    """True when a via1 fits on a site centre and a signal track inside box, either way round."""
    x0, y0, x1, y1 = box
    for x in (snap(M2_OFFSET + M2_PITCH * i) for i in range(int(x1 / M2_PITCH) + 2)):
        for y in SIGNAL_TRACKS:
            for mx, my in ((margin_x, margin_y), (margin_y, margin_x)):
                if x0 <= x - mx and x + mx <= x1 and y0 <= y - my and y + my <= y1:
                    return True
    return False
