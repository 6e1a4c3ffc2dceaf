import gdsfactory as gf
import ihp
from ihp.tech import LAYER

from numberbank import tech
from numberbank.tech import RULES, snap

ACTIV = LAYER.Activdrawing
POLY = LAYER.GatPolydrawing
CONT = LAYER.Contdrawing
PSD = LAYER.pSDdrawing
NWELL = LAYER.NWelldrawing
M1 = LAYER.Metal1drawing
M1_PIN = LAYER.Metal1pin
M1_TEXT = LAYER.Metal1text
VIA1 = LAYER.Via1drawing
M2 = LAYER.Metal2drawing
BOUNDARY = LAYER.prBoundaryboundary

ihp.PDK.activate()


class CellDrawing:
    def __init__(self, name: str, sites: int):
        self.name = name
        self.width = snap(sites * tech.SITE_WIDTH)
        self.height = tech.ROW_HEIGHT
        self.component = gf.Component(name)
        self.pins: dict[str, list[tuple[float, float, float, float]]] = {}

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.component.add_polygon([(x0, y0), (x1, y0), (x1, y1), (x0, y1)], layer=layer)
        return (x0, y0, x1, y1)

    def contact(self, x, y):
        half = RULES.cont / 2
        return self.rect(CONT, x - half, y - half, x + half, y + half)

    def poly_contact(self, x, y, horizontal=True):
        """Cont on a GatPoly pad, with its Metal1 landing."""
        half = RULES.cont / 2
        pad = half + RULES.gat_enc_cont
        self.rect(POLY, x - pad, y - pad, x + pad, y + pad)
        self.contact(x, y)
        return self.m1_landing(x, y, horizontal)

    def m1_landing(self, x, y, horizontal=True):
        half = RULES.cont / 2
        end = half + RULES.m1_endcap
        if horizontal:
            return self.rect(M1, x - end, y - half, x + end, y + half)
        return self.rect(M1, x - half, y - end, x + half, y + end)

    def diff_contacts(self, x, y0, y1):
        """A column of contacts on Activ between y0 and y1, with Metal1 over them."""
        pitch = RULES.cont + RULES.cont_space
        count = max(1, int((y1 - y0 - RULES.cont) / pitch + 1e-6) + 1)
        span = (count - 1) * pitch
        first = (y0 + y1) / 2 - span / 2
        for index in range(count):
            self.contact(x, first + index * pitch)
        half = RULES.cont / 2
        return self.rect(M1, x - half, first - half - RULES.m1_endcap, x + half,
                         first + span + half + RULES.m1_endcap)

    def rails(self):
        half = tech.RAIL_HALF
        self.rect(M1, 0, 0, self.width, half)
        self.rect(M1, 0, self.height - half, self.width, self.height)
        self.pin("VSS", (0, 0, self.width, half))
        self.pin("VDD", (0, self.height - half, self.width, self.height))

    def wells(self, psd=True):
        self.rect(NWELL, 0, tech.NWELL_BOTTOM, self.width, tech.NWELL_TOP)
        if psd:
            self.rect(PSD, 0, tech.PSD_BOTTOM, self.width, tech.PSD_TOP)

    def boundary(self):
        self.rect(BOUNDARY, 0, 0, self.width, self.height)

    def pin(self, name, box):
        box = self.rect(M1_PIN, *box)
        self.pins.setdefault(name, []).append(box)
        x = (box[0] + box[2]) / 2
        y = (box[1] + box[3]) / 2
        self.component.add_label(name, position=(snap(x), snap(y)), layer=M1_TEXT)
        return box

    def signal_pin(self, name, box):
        if not tech.pin_has_access(box):
            raise ValueError(f"{self.name}/{name}: pin {box} has no via1 access on a site centre")
        self.rect(M1, *box)
        return self.pin(name, box)
