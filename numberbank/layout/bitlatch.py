from numberbank import tech
from numberbank.layout.draw import ACTIV, M1, POLY, CellDrawing
from numberbank.tech import RULES

N_WIDTH = 0.40
P_WIDTH = 0.55
N_FEEDBACK = 0.22
P_FEEDBACK = 0.30

# columns: supply, D, PB over P, X, P over PB, Q, supply, X, Q
SUPPLY_LEFT = 0.33
DATA = 0.585
CLOCK_IN = 0.98
WRITTEN = 1.235
CLOCK_BACK = 1.52
HELD = 2.00
SUPPLY_RIGHT = 2.455
INVERTER = 2.71
OUTPUT = 2.965
NOTCH = (1.385, 2.22)

# gap between the strips
PAD_LOW = 1.10
PAD_HIGH = 2.00
JOG = 1.45
TRACK = 1.68
RISER = 2.035
LANE_LOW = 1.15
LANE_HIGH = 2.20
INVERTER_HIGH = 2.11


def nb_bitlatch_1():
    cell = CellDrawing("nb_bitlatch_1", 7)
    cell.rails()
    cell.wells()
    cell.boundary()

    half = RULES.cont / 2
    gate = RULES.gat_width / 2
    pad = half + RULES.gat_enc_cont
    wire = RULES.m1_width
    n_bottom = tech.NDIFF_BOTTOM
    n_top = n_bottom + N_WIDTH
    p_top = tech.PDIFF_TOP
    p_bottom = p_top - P_WIDTH
    n_middle = (n_bottom + n_top) / 2
    p_middle = (p_bottom + p_top) / 2
    poly_bottom = n_bottom - RULES.gat_endcap
    poly_top = p_top + RULES.gat_endcap

    def column(x, y0, y1):
        cell.rect(POLY, x - gate, y0, x + gate, y1)

    def contact(x, y):
        return cell.diff_contacts(x, y - half, y + half)

    # strips, narrowed under the feedback devices
    left = SUPPLY_LEFT - half - RULES.act_enc_cont
    right = OUTPUT + half + RULES.act_enc_cont
    for x0, x1 in ((left, NOTCH[0]), (NOTCH[1], right)):
        cell.rect(ACTIV, x0, n_bottom, x1, n_top)
        cell.rect(ACTIV, x0, p_bottom, x1, p_top)
    cell.rect(ACTIV, NOTCH[0], n_bottom, NOTCH[1], n_bottom + N_FEEDBACK)
    cell.rect(ACTIV, NOTCH[0], p_top - P_FEEDBACK, NOTCH[1], p_top)

    # supplies
    for x, y in ((SUPPLY_LEFT, p_middle), (SUPPLY_RIGHT, p_top - RULES.act_enc_cont - half)):
        box = contact(x, y)
        cell.rect(M1, box[0], box[1], box[2], tech.ROW_HEIGHT)
    for x in (SUPPLY_LEFT, SUPPLY_RIGHT):
        box = contact(x, n_middle)
        cell.rect(M1, box[0], 0, box[2], box[3])

    # D, through a poly pad on the first site
    site = tech.SITE_WIDTH / 2
    column(DATA, poly_bottom, poly_top)
    cell.rect(POLY, site, TRACK - pad, DATA, TRACK + pad)
    cell.poly_contact(site, TRACK, horizontal=False)
    cell.signal_pin("D", (site - 0.105, TRACK - 0.23, site + 0.105, TRACK + 0.23))

    # PB: input pmos gate, jog to the feedback nmos gate
    column(CLOCK_IN, JOG, poly_top)
    cell.rect(POLY, CLOCK_IN - gate, JOG, CLOCK_BACK + gate, JOG + RULES.gat_width)
    column(CLOCK_BACK, poly_bottom, JOG + RULES.gat_width)
    cell.poly_contact(CLOCK_BACK + 0.08, PAD_LOW)
    access = 3.5 * tech.SITE_WIDTH
    cell.signal_pin("PB", (access - 0.105, PAD_LOW - half, access + 0.105, 1.405))

    # P: input nmos gate and feedback pmos gate, joined across the jog
    access = 1.5 * tech.SITE_WIDTH
    column(CLOCK_IN, poly_bottom, PAD_LOW)
    cell.poly_contact(CLOCK_IN, PAD_LOW)
    cell.rect(M1, access, PAD_LOW - half, CLOCK_IN, PAD_LOW + half)
    column(CLOCK_BACK, PAD_HIGH, poly_top)
    cell.poly_contact(CLOCK_BACK, PAD_HIGH)
    cell.rect(M1, access, PAD_HIGH - half, CLOCK_BACK, PAD_HIGH + half)
    cell.signal_pin("P", (access - 0.105, PAD_LOW - half, access + 0.105, PAD_HIGH + half))

    # X: each contact runs along its strip, then to a pad on the inverter gate
    column(INVERTER, poly_bottom, poly_top)
    target = INVERTER - 0.10
    box = contact(WRITTEN, n_middle)
    cell.rect(M1, box[0], box[1], RISER + wire, box[3])
    cell.rect(M1, RISER, box[1], RISER + wire, LANE_LOW + half)
    cell.rect(M1, RISER, LANE_LOW - half, target + half, LANE_LOW + half)
    cell.poly_contact(target, LANE_LOW, horizontal=False)
    box = contact(WRITTEN, p_middle)
    cell.rect(M1, box[0], box[1], RISER + wire, box[3])
    cell.rect(M1, RISER, LANE_HIGH, RISER + wire, box[3])
    cell.rect(M1, RISER, LANE_HIGH, target + half, LANE_HIGH + wire)
    cell.poly_contact(target, INVERTER_HIGH, horizontal=False)

    # Q: inverter output, back to the feedback gate
    column(HELD, poly_bottom, poly_top)
    cell.poly_contact(HELD, TRACK)
    cell.rect(M1, HELD, TRACK - half, OUTPUT, TRACK + half)
    low = contact(OUTPUT, n_middle)
    high = contact(OUTPUT, p_middle)
    access = 6.5 * tech.SITE_WIDTH
    cell.signal_pin("Q", (low[0], low[1], access + 0.105, high[3]))
    return cell
