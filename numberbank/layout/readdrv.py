from numberbank import tech
from numberbank.layout.draw import ACTIV, M1, POLY, CellDrawing
from numberbank.tech import RULES

N_WIDTH = 0.68
P_WIDTH = 0.97

# one row for both stacks: supply contact, A, R or RB, Z contact
HALF = RULES.cont / 2
GATE = RULES.gat_width / 2
REACH = HALF + RULES.act_enc_cont
SUPPLY = tech.PDIFF_EDGE + REACH
DATA = SUPPLY + HALF + RULES.act_cont_to_gat + GATE
ENABLE = DATA + RULES.gat_width + RULES.gat_space
OUTPUT = ENABLE + GATE + RULES.act_cont_to_gat + HALF

# enable pads on the last site, reached by poly under Z
SIDE = 3.5 * tech.SITE_WIDTH
R_PAD = 1.295
RB_PAD = 1.775
TRACK = 1.68


def nb_readdrv_1():
    cell = CellDrawing("nb_readdrv_1", 4)
    cell.rails()
    cell.wells()
    cell.boundary()

    n_bottom = tech.NDIFF_BOTTOM
    n_top = n_bottom + N_WIDTH
    p_top = tech.PDIFF_TOP
    p_bottom = p_top - P_WIDTH
    n_rows = (n_bottom + RULES.act_enc_cont, n_top - RULES.act_enc_cont)
    p_rows = (p_bottom + RULES.act_enc_cont, p_top - RULES.act_enc_cont)
    poly_bottom = n_bottom - RULES.gat_endcap
    poly_top = p_top + RULES.gat_endcap

    def column(x, y0, y1):
        cell.rect(POLY, x - GATE, y0, x + GATE, y1)

    def lane(y):
        cell.rect(POLY, ENABLE - GATE, y - GATE, SIDE, y + GATE)

    # strips
    cell.rect(ACTIV, SUPPLY - REACH, n_bottom, OUTPUT + REACH, n_top)
    cell.rect(ACTIV, SUPPLY - REACH, p_bottom, OUTPUT + REACH, p_top)

    # supplies
    low = cell.diff_contacts(SUPPLY, *n_rows)
    cell.rect(M1, low[0], 0, low[2], low[3])
    high = cell.diff_contacts(SUPPLY, *p_rows)
    cell.rect(M1, high[0], high[1], high[2], tech.ROW_HEIGHT)

    # A, through a poly pad on the first site
    site = tech.SITE_WIDTH / 2
    column(DATA, poly_bottom, poly_top)
    pad = HALF + RULES.gat_enc_cont
    cell.rect(POLY, site, TRACK - pad, DATA, TRACK + pad)
    cell.poly_contact(site, TRACK, horizontal=False)
    cell.signal_pin("A", (site - 0.105, 1.36, site + 0.105, 1.91))

    # R and RB, each by a poly lane to a pad on the last site
    column(ENABLE, poly_bottom, R_PAD)
    lane(R_PAD)
    cell.poly_contact(SIDE, R_PAD, horizontal=False)
    cell.signal_pin("R", (SIDE - 0.105, 0.695, SIDE + 0.105, R_PAD + HALF + RULES.m1_endcap))
    column(ENABLE, RB_PAD, poly_top)
    lane(RB_PAD)
    cell.poly_contact(SIDE, RB_PAD, horizontal=False)
    cell.signal_pin("RB", (SIDE - 0.105, RB_PAD - HALF - RULES.m1_endcap, SIDE + 0.105, 2.665))

    # Z: one straight strap over both drains, wide enough for a via on every track
    low = cell.diff_contacts(OUTPUT, *n_rows)
    high = cell.diff_contacts(OUTPUT, *p_rows)
    cell.signal_pin("Z", (low[0], low[1], 2.5 * tech.SITE_WIDTH + 0.105, high[3]))
    return cell
