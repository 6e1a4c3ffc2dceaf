from numberbank import tech
from numberbank.layout.draw import ACTIV, M1, POLY, CellDrawing
from numberbank.tech import RULES

HALF = RULES.cont / 2
GATE = RULES.gat_width / 2
PAD = HALF + RULES.gat_enc_cont
REACH = HALF + RULES.act_enc_cont
PITCH = RULES.gat_width + 2 * RULES.act_cont_to_gat + RULES.cont

N_BOTTOM = tech.NDIFF_BOTTOM
N_TOP = N_BOTTOM + 0.74
P_TOP = tech.PDIFF_TOP
P_BOTTOM = P_TOP - 0.97

# contact rows: full columns, and single contacts beside a strap
N_FULL = (N_BOTTOM + RULES.act_enc_cont, N_TOP - RULES.act_enc_cont)
P_FULL = (P_BOTTOM + RULES.act_enc_cont, P_TOP - RULES.act_enc_cont)
N_LOW = (N_FULL[0], N_FULL[0] + RULES.cont)
P_HIGH = (P_FULL[1] - RULES.cont, P_FULL[1])

# gate contacts in the gap, as near either strip as Cnt.e allows
PAD_LOW = N_TOP + RULES.gat_cont_to_act + HALF
PAD_HIGH = 1.68


def start(name, sites):
    cell = CellDrawing(name, sites)
    cell.rails()
    cell.wells()
    cell.boundary()
    return cell


def columns(first, count):
    return [first + PITCH * index for index in range(count)]


def fingers(name, sites, first, count):
    """A cell with count contact columns from first and a full gate between each pair: (cell, columns, gates)."""
    cell = start(name, sites)
    xs = columns(first, count)
    gates = [x + PITCH / 2 for x in xs[:-1]]
    strips(cell, xs)
    for x in gates:
        gate(cell, x)
    return cell, xs, gates


def strips(cell, xs, n_top=N_TOP, p_bottom=P_BOTTOM):
    cell.rect(ACTIV, xs[0] - REACH, N_BOTTOM, xs[-1] + REACH, n_top)
    cell.rect(ACTIV, xs[0] - REACH, p_bottom, xs[-1] + REACH, P_TOP)


def gate(cell, x, y0=N_BOTTOM - RULES.gat_endcap, y1=P_TOP + RULES.gat_endcap):
    cell.rect(POLY, x - GATE, y0, x + GATE, y1)


def gate_contact(cell, x, y, left=None, right=None):
    """Cont on a GatPoly pad, widened to left and right to merge the gates it joins."""
    cell.rect(POLY, min(x - PAD, left if left is not None else x), y - PAD,
              max(x + PAD, right if right is not None else x), y + PAD)
    cell.contact(x, y)


def to_vss(cell, x, rows=N_FULL):
    box = cell.diff_contacts(x, *rows)
    cell.rect(M1, box[0], 0, box[2], box[3])


def to_vdd(cell, x, rows=P_FULL):
    box = cell.diff_contacts(x, *rows)
    cell.rect(M1, box[0], box[1], box[2], tech.ROW_HEIGHT)


def nb_nand2_2():
    # n: Y A n1 B VSS B n1 A Y, p: Y A VDD B Y B VDD A Y
    cell, xs, gates = fingers("nb_nand2_2", 6, 0.42, 5)

    # supplies
    to_vss(cell, xs[2], N_LOW)
    for x in (xs[1], xs[3]):
        to_vdd(cell, x, P_HIGH)

    # output: end columns through the gap, strap along the pmos strip
    for x in (xs[0], xs[4]):
        low = cell.diff_contacts(x, *N_FULL)
        cell.rect(M1, low[0], low[1], low[2], 2.21)
    for x in (xs[0], xs[2], xs[4]):
        cell.diff_contacts(x, *P_FULL)
    cell.signal_pin("Y", (xs[0] - HALF, 1.98, xs[4] + HALF, 2.21))

    # A: outer gates, joined below the B pad
    for x in (xs[0] + 0.34, xs[4] - 0.34):
        gate_contact(cell, x, PAD_LOW)
        cell.rect(M1, x - HALF, 1.15, x + HALF, PAD_LOW + HALF + RULES.m1_endcap)
    cell.signal_pin("A", (xs[0] + 0.26, 1.15, xs[4] - 0.26, 1.37))

    # B: inner gates, one pad between them
    gate_contact(cell, xs[2], PAD_HIGH, gates[1] - GATE, gates[2] + GATE)
    cell.signal_pin("B", (1.05, 1.57, 1.83, 1.79))
    return cell


def nb_nor2_2():
    # n: Y B VSS A Y A VSS B Y, p: Y B p1 A VDD A p1 B Y
    cell, xs, gates = fingers("nb_nor2_2", 6, 0.42, 5)

    # supplies
    for x in (xs[1], xs[3]):
        to_vss(cell, x, N_LOW)
    to_vdd(cell, xs[2], P_HIGH)

    # output: strap along the nmos strip, end columns through the gap
    for x in (xs[0], xs[2], xs[4]):
        cell.diff_contacts(x, *N_FULL)
    for x in (xs[0], xs[4]):
        high = cell.diff_contacts(x, *P_FULL)
        cell.rect(M1, high[0], 1.15, high[2], high[3])
    cell.signal_pin("Y", (xs[0] - HALF, 1.15, xs[4] + HALF, 1.37))

    # A: inner gates, one pad between them
    gate_contact(cell, xs[2], PAD_HIGH, gates[1] - GATE, gates[2] + GATE)
    cell.signal_pin("A", (1.05, 1.57, 1.83, 1.79))

    # B: outer gates, joined over the A pad
    pad = P_BOTTOM - RULES.gat_cont_to_act - HALF
    for x in (xs[0] + 0.34, xs[4] - 0.34):
        gate_contact(cell, x, pad)
        cell.rect(M1, x - HALF, pad - HALF - RULES.m1_endcap, x + HALF, 2.21)
    cell.signal_pin("B", (xs[0] + 0.26, 1.99, xs[4] - 0.26, 2.21))
    return cell


def nb_buf_4():
    # n1 A VSS n1 X n1 VSS n1 X n1 VSS, the first stage shares its supply column
    cell, xs, gates = fingers("nb_buf_4", 7, 0.465, 6)

    # supplies
    to_vss(cell, xs[1], N_LOW)
    for x in (xs[3], xs[5]):
        to_vss(cell, x)
    for x in (xs[1], xs[3], xs[5]):
        to_vdd(cell, x)

    # A, with its pad pulled left of the n1 pad
    site = 1.5 * tech.SITE_WIDTH
    gate_contact(cell, 0.65, PAD_HIGH)
    cell.signal_pin("A", (0.57, 1.51, site + 0.11, 1.90))

    # n1: round the A pin on the left, under it to the output gates
    low = cell.diff_contacts(xs[0], *N_FULL)
    high = cell.diff_contacts(xs[0], *P_FULL)
    lane = (1.17, 1.33)
    side = (0.19, 0.35)
    cell.rect(M1, low[0], low[1], low[2], lane[1])
    cell.rect(M1, side[0], lane[0], 1.215, lane[1])
    cell.rect(M1, side[0], lane[0], side[1], high[1] + 0.16)
    cell.rect(M1, side[0], high[1], high[2], high[1] + 0.16)
    target = 1.135
    gate_contact(cell, target, PAD_LOW)
    cell.rect(M1, target - HALF, lane[0], target + HALF, PAD_LOW + HALF + RULES.m1_endcap)
    cell.rect(POLY, gates[1] - GATE, N_TOP + RULES.gat_to_act,
              gates[4] + GATE, N_TOP + RULES.gat_to_act + RULES.gat_width)

    # X: two output columns, strap in the gap
    for x in (xs[2], xs[4]):
        low = cell.diff_contacts(x, *N_FULL)
        high = cell.diff_contacts(x, *P_FULL)
        cell.rect(M1, low[0], low[1], high[2], high[3])
    cell.signal_pin("X", (xs[2] - HALF, 1.555, xs[4] + HALF, 1.805))
    return cell


def nb_tie_1():
    # split gate: the nmos gate is HI, the pmos gate is LO
    cell = start("nb_tie_1", 3)
    source, gate_x, drain = 0.465, 0.72, 0.975
    n_top = N_BOTTOM + 0.40
    p_bottom = P_TOP - 0.55
    strips(cell, [source, drain], n_top, p_bottom)

    # supplies
    to_vss(cell, source, (N_BOTTOM + RULES.act_enc_cont, n_top - RULES.act_enc_cont))
    to_vdd(cell, drain, (p_bottom + RULES.act_enc_cont, P_TOP - RULES.act_enc_cont))

    # HI: pmos drain down to the nmos gate pad
    low_pad = 1.26
    gate(cell, gate_x, N_BOTTOM - RULES.gat_endcap, low_pad + GATE)
    gate_contact(cell, source, low_pad, right=gate_x + GATE)
    high = cell.diff_contacts(source, p_bottom + RULES.act_enc_cont, P_TOP - RULES.act_enc_cont)
    cell.rect(M1, high[0], low_pad - HALF - RULES.m1_endcap, high[2], high[3])
    cell.signal_pin("HI", (0.13, 1.95, high[2], 2.25))

    # LO: nmos drain up to the pmos gate pad
    high_pad = 1.74
    gate(cell, gate_x, high_pad - GATE, P_TOP + RULES.gat_endcap)
    gate_contact(cell, drain, high_pad, left=gate_x - GATE)
    low = cell.diff_contacts(drain, N_BOTTOM + RULES.act_enc_cont, n_top - RULES.act_enc_cont)
    cell.rect(M1, low[0], low[1], low[2], high_pad + HALF + RULES.m1_endcap)
    cell.signal_pin("LO", (low[0], 1.11, 1.31, 1.41))
    return cell


def nb_inv_4():
    # n: VSS A Y A VSS A Y A VSS, p the same to VDD; four gates joined by a poly bar in the gap
    cell, xs, gates = fingers("nb_inv_4", 6, 0.465, 5)

    # supplies: full columns at the ends, single contacts in the middle to leave the gap to the output strap
    for x in (xs[0], xs[4]):
        to_vss(cell, x)
        to_vdd(cell, x)
    to_vss(cell, xs[2], N_LOW)
    to_vdd(cell, xs[2], P_HIGH)

    # A: a pad on the first site, its poly bar across all four gates
    pin_x = 0.24
    bar = 1.68
    cell.rect(POLY, pin_x, bar - GATE, gates[3] + GATE, bar + GATE)
    cell.poly_contact(pin_x, bar, horizontal=False)
    cell.signal_pin("A", (0.135, 1.45, 0.345, 1.91))

    # Y: both drain columns through the gap, joined by a strap over the middle column
    for x in (xs[1], xs[3]):
        low = cell.diff_contacts(x, *N_FULL)
        high = cell.diff_contacts(x, *P_FULL)
        cell.rect(M1, low[0], low[1], high[2], high[3])
    cell.signal_pin("Y", (xs[1] - HALF, 1.47, xs[3] + HALF, 1.89))
    return cell
