from dataclasses import dataclass, field


@dataclass(frozen=True)
class Cell:
    name: str
    # width in sites of nb_site
    sites: int
    inputs: tuple = ()
    outputs: tuple = ()
    kind: str = "core"
    functions: dict = field(default_factory=dict)
    # output: the condition under which it floats
    three_state: dict = field(default_factory=dict)
    # outputs that drive only a pin beside the cell, characterised to 5 fF, and outputs that drive long lines, to 64 fF
    light: tuple = ()
    heavy: tuple = ()


CELLS = {
    cell.name: cell
    for cell in (
        Cell("nb_bitlatch_1", 7, inputs=("D", "P", "PB"), outputs=("Q",)),
        Cell("nb_readdrv_1", 4, inputs=("A", "R", "RB"), outputs=("Z",), functions={"Z": "!A"},
             three_state={"Z": "!R | RB"}, heavy=("Z",)),
        Cell("nb_pulsegen_1", 21, inputs=("CLK", "EN", "DLY"), outputs=("CLKDB", "PCLK"),
             functions={"CLKDB": "!CLK", "PCLK": "CLK & EN & DLY"}, light=("CLKDB",), heavy=("PCLK",)),
        Cell("nb_wordgate_4", 17, inputs=("PCLK", "SA", "SB"), outputs=("P", "PB"),
             functions={"P": "PCLK & SA & SB", "PB": "!(PCLK & SA & SB)"}, heavy=("P", "PB")),
        Cell("nb_nand2_2", 6, inputs=("A", "B"), outputs=("Y",), functions={"Y": "!(A & B)"}),
        Cell("nb_nor2_2", 6, inputs=("A", "B"), outputs=("Y",), functions={"Y": "!(A | B)"}, heavy=("Y",)),
        Cell("nb_inv_1", 3, inputs=("A",), outputs=("Y",), functions={"Y": "!A"}),
        Cell("nb_inv_4", 6, inputs=("A",), outputs=("Y",), functions={"Y": "!A"}, heavy=("Y",)),
        Cell("nb_buf_4", 7, inputs=("A",), outputs=("X",), functions={"X": "A"}, heavy=("X",)),
        Cell("nb_tie_1", 3, outputs=("HI", "LO"), kind="tie", functions={"HI": "1", "LO": "0"}),
        Cell("nb_tap_1", 2, kind="welltap"),
        Cell("nb_fill_1", 1, kind="spacer"),
    )
}

BUILT = tuple(CELLS)
