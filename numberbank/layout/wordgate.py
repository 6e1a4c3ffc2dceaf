from numberbank import tech
from numberbank.layout.draw import ACTIV, M1, POLY, CellDrawing
from numberbank.tech import RULES, snap

SITES = 17
FIRST = snap(tech.PDIFF_EDGE + RULES.cont / 2 + RULES.act_enc_cont)
# half the contacted gate pitch: half a gate, the contact space and half a contact
HALF = 0.255
# more room where the Activ beside a gate steps in height, so that the step keeps Gat.d (0.07) from it
STEP = 0.03

# gates left to right: nand3, first inverter, PB driver, second inverter, P driver
GATES = ("PCLK", "SA", "SB", "n1", "n1", "n2", "n2", "n2", "n2", "n2", "n2", "n3", "n3", "n3")
WIDER_LEFT = {3, 5}
WIDER_RIGHT = {4, 8}

# strips between contact columns: (first, last, nmos width, pmos width) per finger
STRIPS = ((0, 3, 0.74, 0.55), (3, 5, 0.60, 0.55), (5, 9, 0.45, 0.65), (9, 14, 0.81, 0.97))

# contact columns: (nmos net, pmos net), None for no contact
COLUMNS = (("n1", "n1"), (None, "VDD"), (None, "n1"), ("VSS", "VDD"), ("n2", "n2"), ("VSS", "VDD"),
           ("PB", "PB"), ("VSS", "VDD"), ("PB", "PB"), ("VSS", "VDD"), ("n3", "n3"), ("VSS", "VDD"),
           ("P", "P"), ("VSS", "VDD"), ("P", "P"))

# inner nets: (column of the driving drains, gate left of the pad, last gate of the poly bar)
INNER = {"n2": (4, 4, 10), "n3": (10, 10, 13)}
OUTPUTS = {"PB": (6, 8), "P": (12, 14)}

# gap between the strips
INPUT_Y = 1.52
N1_Y = 2.09
PIN_Y = 1.68
PIN_LOW = 1.39
# pads of the nand3 inputs sit right of their gates, clear of the n1 column
INPUT_OFFSET = 0.11


def places():
    contacts, gates = [FIRST], []
    for index in range(len(GATES)):
        gates.append(contacts[-1] + HALF + (STEP if index in WIDER_LEFT else 0))
        contacts.append(gates[-1] + HALF + (STEP if index in WIDER_RIGHT else 0))
    return contacts, gates


def nb_wordgate_4():
    cell = CellDrawing("nb_wordgate_4", SITES)
    cell.rails()
    cell.wells()
    cell.boundary()

    half = RULES.cont / 2
    gate = RULES.gat_width / 2
    pad = half + RULES.gat_enc_cont
    wire = RULES.m1_width / 2
    edge = half + RULES.act_enc_cont
    n_bottom = tech.NDIFF_BOTTOM
    p_top = tech.PDIFF_TOP
    contacts, gates = places()
    if contacts[-1] + edge + tech.PDIFF_EDGE > cell.width:
        raise ValueError("nb_wordgate_4: devices do not fit in the cell")

    # strips and gates
    n_top, p_bottom = {}, {}
    for first, last, n_width, p_width in STRIPS:
        cell.rect(ACTIV, contacts[first] - edge, n_bottom, contacts[last] + edge, n_bottom + n_width)
        cell.rect(ACTIV, contacts[first] - edge, p_top - p_width, contacts[last] + edge, p_top)
        for k in range(first, last + 1):
            n_top[k] = max(n_top.get(k, 0), n_bottom + n_width)
            p_bottom[k] = min(p_bottom.get(k, p_top), p_top - p_width)
    for x in gates:
        cell.rect(POLY, x - gate, n_bottom - RULES.gat_endcap, x + gate, p_top + RULES.gat_endcap)

    # diffusion contacts, sources strapped to the rails, drains joined across the gap
    drains = {}
    for k, (x, nets) in enumerate(zip(contacts, COLUMNS)):
        for net, y0, y1, rail in ((nets[0], n_bottom, n_top[k], 0), (nets[1], p_bottom[k], p_top, tech.ROW_HEIGHT)):
            if net is None:
                continue
            box = cell.diff_contacts(x, y0 + RULES.act_enc_cont, y1 - RULES.act_enc_cont)
            if net in ("VSS", "VDD"):
                cell.rect(M1, box[0], rail, box[2], box[1] if rail else box[3])
            else:
                drains.setdefault(k, []).append(box)
    for boxes in drains.values():
        if len(boxes) == 2:
            cell.rect(M1, boxes[0][0], boxes[0][1], boxes[1][2], boxes[1][3])

    def contact(x, y, landing=True):
        cell.rect(POLY, x - pad, y - pad, x + pad, y + pad)
        cell.contact(x, y)
        if landing:
            cell.m1_landing(x, y, horizontal=False)

    def after(k):
        """Pad centre just clear of gate k, on its right."""
        return gates[k] + gate + RULES.gat_space + pad

    def site(x):
        return snap(round((x - tech.M2_OFFSET) / tech.M2_PITCH) * tech.M2_PITCH + tech.M2_OFFSET)

    # n1: nand3 output and both of its pmos drains, over the nand3 inputs to the first inverter
    x = after(2)
    contact(x, N1_Y, landing=False)
    cell.rect(POLY, x, N1_Y - gate, gates[4] + gate, N1_Y + gate)
    cell.rect(M1, contacts[0] - wire, N1_Y - wire, x + half + RULES.m1_endcap, N1_Y + wire)
    drop = drains[2][0]
    cell.rect(M1, drop[0], N1_Y - wire, drop[2], drop[3])

    # n2 and n3: from the drains to a pad left of the gates they drive, which share one poly bar
    for column, left, last in INNER.values():
        x = after(left)
        contact(x, INPUT_Y)
        cell.rect(POLY, x, INPUT_Y - gate, gates[last] + gate, INPUT_Y + gate)
        cell.rect(M1, contacts[column] - wire, INPUT_Y - wire, x, INPUT_Y + wire)

    # inputs: pads right of their gates, pins up to the track at the nearest site centre
    for k, name in enumerate(("PCLK", "SA", "SB")):
        x = gates[k] + INPUT_OFFSET
        contact(x, INPUT_Y)
        access = site(x)
        cell.signal_pin(name, (min(x - half, access - 0.105), PIN_LOW, max(x + half, access + 0.105), PIN_Y + 0.145))

    # outputs: the drain columns of each driver joined along the track, which is the pin
    for name, (first, last) in OUTPUTS.items():
        cell.signal_pin(name, (drains[first][0][0], PIN_Y - 0.145, drains[last][0][2], PIN_Y + 0.145))
    return cell
