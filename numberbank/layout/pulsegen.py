import math

from numberbank import tech
from numberbank.layout.draw import ACTIV, M1, POLY, CellDrawing
from numberbank.tech import RULES, snap

CHAIN_LENGTH = 0.45
CHAIN_N = 0.30
CHAIN_P = 0.50
NAND_N = 0.74
NAND_P = 0.56
DRIVER_N = 0.74
DRIVER_P = 0.97

# PMOS Activ stays 0.18 from the side, inside the cell's own pSD (pSD.c)
LEFT = 0.18

# gap between the strips
LANE = 1.26
CLOCK = 1.68
ENABLE_RUN = 1.315
ENABLE = 1.44
NAND_CLOCK = 2.00
NAND_OUT = 2.39
DRIVER_GATE = 1.56
NAND_CONTACT = 2.73

# via1 access box, either way round
ACCESS = (0.21, 0.29)


def site(x):
    """The site centre nearest x."""
    return snap(tech.M2_OFFSET + tech.M2_PITCH * round((x - tech.M2_OFFSET) / tech.M2_PITCH))


def site_left(x):
    """The site centre at or left of x."""
    return snap(tech.M2_OFFSET + tech.M2_PITCH * math.floor((x - tech.M2_OFFSET) / tech.M2_PITCH + 1e-9))


def least_length(height):
    """The length of a Metal1 piece of this height that has the least area."""
    return snap(RULES.m1_area / height + tech.GRID)


def nb_pulsegen_1():
    cell = CellDrawing("nb_pulsegen_1", 21)
    cell.rails()
    cell.wells()
    cell.boundary()

    half = RULES.cont / 2
    pad = half + RULES.gat_enc_cont
    wire = RULES.m1_width / 2
    end = half + RULES.m1_endcap
    edge = half + RULES.act_enc_cont
    step = RULES.gat_width / 2 + RULES.act_cont_to_gat + half
    long_step = CHAIN_LENGTH / 2 + RULES.act_cont_to_gat + half
    across = 2 * edge + RULES.act_space
    clear = 2 * wire + RULES.m1_space
    narrow, wide = (size / 2 for size in ACCESS)
    n_bottom = tech.NDIFF_BOTTOM
    p_top = tech.PDIFF_TOP

    def strip(x0, x1, n_width, p_width):
        cell.rect(ACTIV, x0 - edge, n_bottom, x1 + edge, n_bottom + n_width)
        cell.rect(ACTIV, x0 - edge, p_top - p_width, x1 + edge, p_top)

    def gate(x, length=RULES.gat_width):
        cell.rect(POLY, x - length / 2, n_bottom - RULES.gat_endcap, x + length / 2, p_top + RULES.gat_endcap)

    def n_contacts(x, width):
        return cell.diff_contacts(x, n_bottom + RULES.act_enc_cont, n_bottom + width - RULES.act_enc_cont)

    def p_contacts(x, width):
        return cell.diff_contacts(x, p_top - width + RULES.act_enc_cont, p_top - RULES.act_enc_cont)

    def supply(x, n_width, p_width):
        low = n_contacts(x, n_width)
        cell.rect(M1, low[0], 0, low[2], low[3])
        high = p_contacts(x, p_width)
        cell.rect(M1, high[0], high[1], high[2], tech.ROW_HEIGHT)

    def output(x, n_width, p_width):
        low = n_contacts(x, n_width)
        high = p_contacts(x, p_width)
        return cell.rect(M1, low[0], low[1], high[2], high[3])

    def gate_contact(x, y, horizontal=True):
        cell.rect(POLY, x - pad, y - pad, x + pad, y + pad)
        cell.contact(x, y)
        return cell.m1_landing(x, y, horizontal)

    def bridge(x0, x1, y, height=RULES.gat_width):
        cell.rect(POLY, x0, y - height / 2, x1, y + height / 2)

    # delay chain: inverter 3 alone, then 2 and 1 about a shared supply
    clkdb = snap(LEFT + edge)
    third = snap(clkdb + long_step)
    third_supply = snap(third + long_step)
    second_out = snap(third_supply + across)
    second = snap(second_out + long_step)
    shared_supply = snap(second + long_step)
    first = snap(shared_supply + long_step)
    first_out = snap(first + long_step)
    strip(clkdb, third_supply, CHAIN_N, CHAIN_P)
    strip(second_out, first_out, CHAIN_N, CHAIN_P)
    for x in (third, second, first):
        gate(x, CHAIN_LENGTH)
    for x in (third_supply, shared_supply):
        supply(x, CHAIN_N, CHAIN_P)
    out = output(clkdb, CHAIN_N, CHAIN_P)
    access = site(clkdb)
    cell.signal_pin("CLKDB", (access - narrow, CLOCK - wide, access + narrow, CLOCK + wide))
    # each input lands just clear of the output on its left and runs to the output that drives it
    for source in (second_out, first_out):
        landing = gate_contact(out[2] + RULES.m1_space + end, LANE)
        out = output(source, CHAIN_N, CHAIN_P)
        cell.rect(M1, landing[0], landing[1], out[2], landing[3])

    # NAND3 as two mirrored stacks, gates CLK EN DLY DLY EN CLK, n1 at both ends
    contacts = [snap(first_out + across + 2 * step * k) for k in range(7)]
    gates = [snap(x + step) for x in contacts[:-1]]
    strip(contacts[0], contacts[-1], NAND_N, NAND_P)
    for x in gates:
        gate(x)
    # one low contact on the middle source, so that EN can cross above it
    low = cell.contact(contacts[3], n_bottom + RULES.act_enc_cont + half)
    cell.rect(M1, low[0], 0, low[2], low[3] + RULES.m1_endcap)
    for k, x in enumerate(contacts):
        cell.contact(x, NAND_CONTACT)
        cell.rect(M1, x - end, NAND_CONTACT - half, x + end, NAND_CONTACT + half)
        if k % 2:
            cell.rect(M1, x - wire, NAND_CONTACT, x + wire, tech.ROW_HEIGHT)
        else:
            cell.rect(M1, x - wire, NAND_OUT - wire, x + wire, NAND_CONTACT)
    cell.rect(M1, contacts[0] - wire, NAND_OUT - wire, contacts[-1] + wire, NAND_OUT + wire)
    for x in (contacts[0], contacts[-1]):
        low = n_contacts(x, NAND_N)
        cell.rect(M1, low[0], low[1], low[2], NAND_OUT)

    # CLK: the first inverter's gate, joined in poly under the outputs to the NAND's clock gates
    # the access site keeps the pin clear of the first inverter's output on its right
    landing = gate_contact(first, CLOCK, horizontal=False)
    access = site_left(first)
    x1 = max(landing[2], access + narrow)
    x0 = min(landing[0], access - narrow, x1 - least_length(2 * wide))
    cell.signal_pin("CLK", (x0, CLOCK - wide, x1, CLOCK + wide))
    bridge(first, gates[0], CLOCK)
    left = gate_contact(contacts[0] + clear, NAND_CLOCK, horizontal=False)
    right = gate_contact(contacts[-1] - clear, NAND_CLOCK, horizontal=False)
    cell.rect(M1, left[0], left[3] - RULES.m1_width, right[2], left[3])

    # EN below DLY, DLY on a poly block across the middle supply
    left = gate_contact(gates[1], ENABLE)
    right = gate_contact(gates[4], ENABLE)
    cell.rect(M1, left[0], ENABLE_RUN - wire, right[2], ENABLE_RUN + wire)
    access = site(contacts[2])
    cell.signal_pin("EN", (access - wide, LANE - narrow, access + wide, ENABLE_RUN + wire))
    bridge(gates[2], gates[3], CLOCK, 2 * pad)
    landing = gate_contact(contacts[3], CLOCK)
    access = site(contacts[3])
    x0 = min(landing[0], access - wide)
    cell.signal_pin("DLY", (x0, CLOCK - narrow, max(landing[2], access + wide, x0 + least_length(2 * narrow)), CLOCK + narrow))

    # driver: supply, PCLK, supply, PCLK, supply, its gates combed together in poly
    driver = [snap(contacts[-1] + across + step * k) for k in range(9)]
    strip(driver[0], driver[-1], DRIVER_N, DRIVER_P)
    for x in driver[1::2]:
        gate(x)
    for x in driver[0::4]:
        supply(x, DRIVER_N, DRIVER_P)
    low = output(driver[2], DRIVER_N, DRIVER_P)
    high = output(driver[6], DRIVER_N, DRIVER_P)
    cell.rect(M1, low[0], CLOCK - wire, high[2], CLOCK + wire)
    access = site(driver[3])
    cell.signal_pin("PCLK", (low[0], CLOCK - wide, access + narrow, CLOCK + wide))
    bridge(driver[0], driver[7], DRIVER_GATE)
    bridge(driver[0], driver[1], DRIVER_GATE, 2 * pad)
    landing = gate_contact(driver[0], DRIVER_GATE, horizontal=False)
    cell.rect(M1, contacts[-1] - wire, DRIVER_GATE - wire, landing[2], DRIVER_GATE + wire)
    return cell
