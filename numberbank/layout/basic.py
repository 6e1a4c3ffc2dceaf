from numberbank import tech
from numberbank.layout.draw import ACTIV, M1, NWELL, POLY, PSD, CellDrawing
from numberbank.tech import RULES


def nb_inv_1():
    cell = CellDrawing("nb_inv_1", 3)
    cell.rails()
    cell.wells()
    cell.boundary()

    gate_x = 0.72
    gate_half = RULES.gat_width / 2
    source_x = gate_x - gate_half - RULES.act_cont_to_gat - RULES.cont / 2
    drain_x = gate_x + gate_half + RULES.act_cont_to_gat + RULES.cont / 2
    diff_left = source_x - RULES.cont / 2 - RULES.act_enc_cont
    diff_right = drain_x + RULES.cont / 2 + RULES.act_enc_cont
    n_top = tech.NDIFF_BOTTOM + 0.74
    p_bottom = tech.PDIFF_TOP - 0.97

    cell.rect(ACTIV, diff_left, tech.NDIFF_BOTTOM, diff_right, n_top)
    cell.rect(ACTIV, diff_left, p_bottom, diff_right, tech.PDIFF_TOP)
    cell.rect(POLY, gate_x - gate_half, tech.NDIFF_BOTTOM - RULES.gat_endcap,
              gate_x + gate_half, tech.PDIFF_TOP + RULES.gat_endcap)

    # source straps to the rails
    low = cell.diff_contacts(source_x, tech.NDIFF_BOTTOM + RULES.act_enc_cont, n_top - RULES.act_enc_cont)
    cell.rect(M1, low[0], 0, low[2], low[3])
    high = cell.diff_contacts(source_x, p_bottom + RULES.act_enc_cont, tech.PDIFF_TOP - RULES.act_enc_cont)
    cell.rect(M1, high[0], high[1], high[2], tech.ROW_HEIGHT)

    # output
    low = cell.diff_contacts(drain_x, tech.NDIFF_BOTTOM + RULES.act_enc_cont, n_top - RULES.act_enc_cont)
    high = cell.diff_contacts(drain_x, p_bottom + RULES.act_enc_cont, tech.PDIFF_TOP - RULES.act_enc_cont)
    cell.rect(M1, low[0], low[1], high[2], high[3])
    cell.signal_pin("Y", (low[0], low[1], 1.305, high[3]))

    # input, through a poly stub to the first site centre
    pin_x, pin_y = 0.24, 1.68
    cell.rect(POLY, pin_x, pin_y - gate_half, gate_x, pin_y + gate_half)
    cell.poly_contact(pin_x, pin_y, horizontal=False)
    cell.signal_pin("A", (0.135, 1.45, 0.345, 1.91))
    return cell


def nb_tap_1():
    cell = CellDrawing("nb_tap_1", 2)
    cell.rails()
    cell.wells(psd=False)
    cell.boundary()
    inset = RULES.nwell_enc_tie
    low = 0.185
    high = tech.ROW_HEIGHT - RULES.nwell_enc_tie
    implant_inset = 0.155

    # substrate tie over VSS, NWell tie under VDD
    cell.rect(ACTIV, inset, low, cell.width - inset, low + tech.TIE_HEIGHT)
    cell.rect(PSD, implant_inset, low - 0.03, cell.width - implant_inset, low + tech.TIE_HEIGHT + 0.06)
    cell.contact(cell.width / 2, low + tech.TIE_HEIGHT / 2)
    cell.rect(M1, cell.width / 2 - 0.08, 0, cell.width / 2 + 0.08, low + tech.TIE_HEIGHT / 2 + 0.13)
    cell.rect(ACTIV, inset, high - tech.TIE_HEIGHT, cell.width - inset, high)
    cell.contact(cell.width / 2, high - tech.TIE_HEIGHT / 2)
    cell.rect(M1, cell.width / 2 - 0.08, high - tech.TIE_HEIGHT / 2 - 0.13, cell.width / 2 + 0.08, tech.ROW_HEIGHT)
    return cell


def fill(sites):
    cell = CellDrawing(f"nb_fill_{sites}", sites)
    cell.rails()
    cell.wells()
    cell.boundary()
    return cell


def nb_fill_1():
    return fill(1)
