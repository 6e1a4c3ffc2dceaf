from dataclasses import dataclass, field


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple = ()
    outputs: tuple = ()
    kind: str = "core"
    functions: dict = field(default_factory=dict)


CELLS = {
    cell.name: cell
    for cell in (
        Cell("nb_bitlatch_1", inputs=("D", "P", "PB"), outputs=("Q",)),
        Cell("nb_inv_1", inputs=("A",), outputs=("Y",), functions={"Y": "!A"}),
        Cell("nb_tap_1", kind="welltap"),
        Cell("nb_fill_1", kind="spacer"),
        Cell("nb_fill_2", kind="spacer"),
    )
}

BUILT = tuple(CELLS)
