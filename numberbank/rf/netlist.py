from dataclasses import dataclass, field

from numberbank import tech
from numberbank.library import CELLS

# A word gate takes two select lines and a predecoder line is one two-input gate, so the address splits into two
# predecoded groups of at most two bits each.
MAX_GROUP_BITS = 2
SUPPLIES = ("VDD", "VSS")
# word rows: sites a row, and the tap after this many bit pairs besides those at both ends
SITES = 128
TAP = "nb_tap_1"
TAP_AFTER_PAIR = 3

# kit cells in each library cell's place in the comparison array, stage for stage
# The taps map to nothing, because the kit's cells hold their own ties. The word gate drives P alone, because
# sg13g2_dlhq_1 has no PB.
KIT = {
    "nb_bitlatch_1": ("sg13g2_dlhq_1",),
    "nb_readdrv_1": ("sg13g2_ebufn_2",),
    "nb_pulsegen_1": ("sg13g2_dlygate4sd3_1", "sg13g2_inv_1", "sg13g2_nand3_1", "sg13g2_inv_4"),
    "nb_wordgate_4": ("sg13g2_nand3_1", "sg13g2_inv_4"),
    "nb_nand2_2": ("sg13g2_nand2_2",),
    "nb_nor2_2": ("sg13g2_nor2_2",),
    "nb_inv_1": ("sg13g2_inv_1",),
    "nb_inv_4": ("sg13g2_inv_4",),
    "nb_buf_4": ("sg13g2_buf_4",),
    "nb_tie_1": ("sg13g2_tiehi", "sg13g2_tielo"),
    "nb_tap_1": (),
    "nb_fill_1": ("sg13g2_fill_1",),
}


class GeneratorError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass
class Port:
    name: str
    direction: str
    width: int = 0

    def bits(self):
        return [f"{self.name}[{k}]" for k in range(self.width)] if self.width else [self.name]


@dataclass
class RegisterFile:
    words: int
    bits: int
    sites: int = SITES
    ports: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    # word rows: (instance, cell, site) from the decoder end, taps with no instance name
    rows: list = field(default_factory=list)

    @property
    def name(self):
        return f"rf{self.words}x{self.bits}"

    @property
    def address_bits(self):
        return self.words.bit_length() - 1

    def add(self, name, cell, **pins):
        if cell not in CELLS:
            raise GeneratorError(f"{cell} is no cell of the library")
        wanted = set(CELLS[cell].inputs + CELLS[cell].outputs)
        if set(pins) != wanted:
            raise GeneratorError(f"{name}: {cell} has pins {sorted(wanted)}, not {sorted(pins)}")
        self.instances.append(Instance(name, cell, pins))
        return name

    def nets(self):
        return sorted({net for one in self.instances for net in one.pins.values()})

    def port_bits(self):
        return [bit for port in self.ports for bit in port.bits()]

    def instance(self, name):
        return next(one for one in self.instances if one.name == name)


def check(words, bits):
    for name, value in (("words", words), ("bits", bits)):
        if not isinstance(value, int) or isinstance(value, bool):
            raise GeneratorError(f"{name} must be a whole number, not {value!r}")
        if value < 1:
            raise GeneratorError(f"{name} must be at least 1, not {value}")
    if words & (words - 1):
        raise GeneratorError(f"words must be a power of two, not {words}")
    address = words.bit_length() - 1
    if address < 2:
        raise GeneratorError(f"words must be at least 4, so that each word gate has two select lines, not {words}")
    if address > 2 * MAX_GROUP_BITS:
        raise GeneratorError(f"words must be at most {2 ** (2 * MAX_GROUP_BITS)}: the predecoders take two bits a group, not {words}")


def groups(address):
    """Address bits of the low (SA) and high (SB) predecode groups."""
    low = (address + 1) // 2
    return list(range(low)), list(range(low, address))


def predecode_nor(rf, port, prefix, group, line):
    """One-hot lines {line}0.. of the address bits in group, through nb_nor2_2; a line is 1 when all its inputs are 0."""
    lines = []
    for value in range(2 ** len(group)):
        # the true address bit goes where the line wants a 0, the complement where it wants a 1
        inputs = [f"{prefix}n{bit}" if value >> k & 1 else f"{port}[{bit}]" for k, bit in enumerate(group)]
        inputs = inputs if len(inputs) == 2 else inputs * 2
        rf.add(f"{line}{value}_nor", "nb_nor2_2", A=inputs[-1], B=inputs[0], Y=f"{line}{value}")
        lines.append(f"{line}{value}")
    return lines


def predecode_nand(rf, port, prefix, group, line):
    """One-hot lines {line}0.. of the address bits in group, each a nb_nand2_2 of the bits it wants at 1 (the true
    bit or the complement) and a nb_inv_4 onto the line."""
    lines = []
    for value in range(2 ** len(group)):
        inputs = [f"{port}[{bit}]" if value >> k & 1 else f"{prefix}n{bit}" for k, bit in enumerate(group)]
        inputs = inputs if len(inputs) == 2 else inputs * 2
        rf.add(f"{line}{value}_nand", "nb_nand2_2", A=inputs[-1], B=inputs[0], Y=f"{line}n{value}")
        rf.add(f"{line}{value}_drive", "nb_inv_4", A=f"{line}n{value}", Y=f"{line}{value}")
        lines.append(f"{line}{value}")
    return lines


def place_row(cells, bits, width=SITES):
    """[(instance, cell, site)] of one word row from [(instance, cell)] with the bit pairs last, with a tap at each
    end and one after TAP_AFTER_PAIR bit pairs."""
    tap = CELLS[TAP].sites
    split = len(cells) - 2 * bits + 2 * TAP_AFTER_PAIR if bits > TAP_AFTER_PAIR else None
    placed, here = [(None, TAP, 0)], tap
    for k, (name, cell) in enumerate(cells):
        if k == split:
            placed.append((None, TAP, here))
            here += tap
        placed.append((name, cell, here))
        here += CELLS[cell].sites
    if here > width - tap:
        raise GeneratorError(f"a word row needs {here + tap} sites with its taps, more than the {width} of a row")
    placed.append((None, TAP, width - tap))
    centres = [(site + tap / 2) * tech.SITE_WIDTH for _, cell, site in placed if cell == TAP]
    gaps = [later - earlier for earlier, later in zip(centres, centres[1:])]
    if max(gaps) > tech.TAP_PITCH_MAX:
        raise GeneratorError(f"taps {max(gaps):.2f} um apart in a word row, more than {tech.TAP_PITCH_MAX} um")
    return placed


def kit_cells(rf):
    """{instance: the kit cells that take its place in the comparison array}."""
    found = {}
    for one in rf.instances:
        if one.cell not in KIT:
            raise GeneratorError(f"{one.name}: {one.cell} has no kit cell in the map")
        found[one.name] = KIT[one.cell]
    return found


def build(words=16, bits=8, sites=SITES):
    check(words, bits)
    rf = RegisterFile(words, bits, sites)
    address = rf.address_bits
    rf.ports = [Port("CLK", "input"), Port("WE", "input"), Port("WADDR", "input", address), Port("DIN", "input", bits),
                Port("RADDR", "input", address), Port("RDATA", "output", bits)]

    rf.add("pulse", "nb_pulsegen_1", CLK="CLK", EN="WE", DLY="clkdb", CLKDB="clkdb", PCLK="pclk")

    low, high = groups(address)
    for bit in range(address):
        rf.add(f"wan{bit}_inv", "nb_inv_1", A=f"WADDR[{bit}]", Y=f"wan{bit}")
        rf.add(f"ran{bit}_inv", "nb_inv_4", A=f"RADDR[{bit}]", Y=f"ran{bit}")
    wsa, wsb = predecode_nor(rf, "WADDR", "wa", low, "wsa"), predecode_nor(rf, "WADDR", "wa", high, "wsb")
    rsa, rsb = predecode_nand(rf, "RADDR", "ra", low, "rsa"), predecode_nand(rf, "RADDR", "ra", high, "rsb")

    for bit in range(bits):
        rf.add(f"d{bit}_buf", "nb_buf_4", A=f"DIN[{bit}]", X=f"d{bit}")
        rf.add(f"o{bit}_inv", "nb_inv_4", A=f"bl{bit}", Y=f"RDATA[{bit}]")

    for word in range(words):
        sa, sb = word % len(wsa), word // len(wsa)
        row = [rf.add(f"w{word}_gate", "nb_wordgate_4", PCLK="pclk", SA=wsa[sa], SB=wsb[sb], P=f"p{word}", PB=f"pb{word}"),
               rf.add(f"w{word}_select", "nb_nand2_2", A=rsa[sa], B=rsb[sb], Y=f"rb{word}"),
               rf.add(f"w{word}_enable", "nb_inv_4", A=f"rb{word}", Y=f"r{word}")]
        for bit in range(bits):
            q = f"q{word}_{bit}"
            row += [rf.add(f"w{word}_b{bit}_latch", "nb_bitlatch_1", D=f"d{bit}", P=f"p{word}", PB=f"pb{word}", Q=q),
                    rf.add(f"w{word}_b{bit}_drive", "nb_readdrv_1", A=q, R=f"r{word}", RB=f"rb{word}", Z=f"bl{bit}")]
        rf.rows.append(place_row([(name, rf.instance(name).cell) for name in row], bits, sites))

    # spare island for metal-only changes
    rf.add("spare_tie", "nb_tie_1", HI="spare_hi", LO="spare_lo")
    rf.add("spare_nand", "nb_nand2_2", A="spare_hi", B="spare_hi", Y="spare_nand_y")
    rf.add("spare_nor", "nb_nor2_2", A="spare_lo", B="spare_lo", Y="spare_nor_y")
    rf.add("spare_inv", "nb_inv_1", A="spare_lo", Y="spare_inv_y")
    return rf
