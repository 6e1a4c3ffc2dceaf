from numberbank import tech
from numberbank.layout.draw import ACTIV, M1, POLY, CellDrawing
from numberbank.tech import RULES

N_WIDTH = 0.40
P_WIDTH = 0.55
PAD_LOW = 1.10
PAD_HIGH = 2.11


def nb_bitlatch_1():
    cell = CellDrawing("nb_bitlatch_1", 7)
    cell.rails()
    cell.wells()
    cell.boundary()

    half = RULES.cont / 2
    gate = RULES.gat_width / 2
    n_bottom = tech.NDIFF_BOTTOM
    n_top = n_bottom + N_WIDTH
    p_top = tech.PDIFF_TOP
    p_bottom = p_top - P_WIDTH
    n_middle = (n_bottom + n_top) / 2
    p_middle = (p_bottom + p_top) / 2
    poly_bottom = n_bottom - RULES.gat_endcap
    poly_top = p_top + RULES.gat_endcap

    # columns: supply, D, PB/P, X, P/PB, Q, supply, X, Q
    supply_left = 0.26
    data = 0.515
    clock_in = 0.91
    written = 1.165
    clock_back = 1.42
    held = 1.93
    supply_right = 2.385
    inverter = 2.64
    output = 2.895

    left = supply_left - half - RULES.act_enc_cont
    right = output + half + RULES.act_enc_cont
    cell.rect(ACTIV, left, n_bottom, right, n_top)
    cell.rect(ACTIV, left, p_bottom, right, p_top)

    def column(x, y0, y1):
        cell.rect(POLY, x - gate, y0, x + gate, y1)

    # supplies
    low = cell.diff_contacts(supply_left, n_middle - half, n_middle + half)
    cell.rect(M1, low[0], 0, low[2], low[3])
    high = cell.diff_contacts(supply_left, p_middle - half, p_middle + half)
    cell.rect(M1, high[0], high[1], high[2], tech.ROW_HEIGHT)
    low = cell.diff_contacts(supply_right, n_middle - half, n_middle + half)
    cell.rect(M1, low[0], 0, low[2], low[3])
    upper = p_top - RULES.act_enc_cont - half
    high = cell.diff_contacts(supply_right, upper - half, upper + half)
    cell.rect(M1, high[0], high[1], high[2], tech.ROW_HEIGHT)

    # data input, through a poly stub to the first site
    column(data, poly_bottom, poly_top)
    pin_y = 1.68
    cell.rect(POLY, 0.24, pin_y - gate, data, pin_y + gate)
    cell.poly_contact(0.24, pin_y, horizontal=False)
    cell.signal_pin("D", (0.135, pin_y - 0.23, 0.345, pin_y + 0.23))

    # PB: pmos gate of the input stage, jog to the nmos gate of the feedback
    jog = 1.45
    column(clock_in, jog, poly_top)
    cell.rect(POLY, clock_in - gate, jog, clock_back + gate, jog + RULES.gat_width)
    column(clock_back, poly_bottom, jog + RULES.gat_width)
    pad = clock_back + 0.08
    cell.poly_contact(pad, PAD_LOW)
    cell.signal_pin("PB", (1.575, PAD_LOW - half, 1.785, 1.405))

    # P: nmos gate of the input stage, pmos gate of the feedback, joined in Metal1
    column(clock_in, poly_bottom, PAD_LOW)
    cell.poly_contact(clock_in, PAD_LOW)
    column(clock_back, 2.00, poly_top)
    cell.poly_contact(clock_back, 2.00)
    cell.rect(M1, 0.615, 2.00 - half, clock_back, 2.00 + half)
    cell.signal_pin("P", (0.615, PAD_LOW - half, 0.825, 2.00 + half))

    # written node: both contacts fed along the strips to the inverter gate
    column(inverter, poly_bottom, poly_top)
    offset = inverter - 0.10
    riser = 1.965
    low = cell.diff_contacts(written, n_middle - half, n_middle + half)
    cell.rect(M1, low[0], low[1], riser + RULES.m1_width, low[3])
    cell.rect(M1, riser, low[1], riser + RULES.m1_width, PAD_LOW + half)
    cell.rect(M1, riser, PAD_LOW - half, offset + half, PAD_LOW + half)
    cell.poly_contact(offset, PAD_LOW, horizontal=False)
    high = cell.diff_contacts(written, p_middle - half, p_middle + half)
    lane = 2.20
    cell.rect(M1, high[0], high[1], riser + RULES.m1_width, high[3])
    cell.rect(M1, riser, lane, riser + RULES.m1_width, high[3])
    cell.rect(M1, riser, lane, offset + half, lane + RULES.m1_width)
    cell.poly_contact(offset, PAD_HIGH, horizontal=False)

    # stored output and its feedback gate
    column(held, poly_bottom, poly_top)
    cell.poly_contact(held, 1.68)
    low = cell.diff_contacts(output, n_middle - half, n_middle + half)
    high = cell.diff_contacts(output, p_middle - half, p_middle + half)
    cell.rect(M1, held, 1.68 - half, output, 1.68 + half)
    cell.signal_pin("Q", (low[0], low[1], 3.225, high[3]))
    return cell
