import argparse
import re
import sys
import time
from pathlib import Path

from numberbank.characterise import combinational, latch, liberty, pool, tristate
from numberbank.characterise.grid import CONSTRAINT_SLEWS, LOADS, SLEWS
from numberbank.characterise.ngspice import CORNERS, CharacteriseError
from numberbank.library import BUILT, CELLS

LAYOUT = "build/gds/{cell}.gds"
EXTRACTED = "build/extracted/{cell}.spice"
SCHEMATIC = "cells/{cell}.spice"
ABSTRACT = "lef/{cell}.lef"
LIBRARY = "nb_cells_{corner}"
# cells with no logic are listed for their area alone, and kept out of synthesis and sizing
PHYSICAL = {"welltap": ("dont_touch", "dont_use"), "spacer": ("dont_touch", "dont_use", "is_filler_cell")}


def area(name, root, needed=True):
    path = root / ABSTRACT.format(cell=name)
    if not path.is_file():
        if needed:
            raise CharacteriseError(f"{name} has no LEF {path}, from which its area is taken")
        return None
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text(), re.M)
    if not size:
        raise CharacteriseError(f"{path} states no SIZE")
    return float(size[1]) * float(size[2])


def netlist(name, root, schematic):
    path = root / (SCHEMATIC if schematic else EXTRACTED).format(cell=name)
    if not path.is_file():
        hint = "" if schematic else f"; run: signoff extract signoff/nb_cells.toml {name}"
        raise CharacteriseError(f"no netlist {path} for {name}{hint}")
    return path


def chosen(names, root, schematic):
    """The cells to characterise: those named, or else every cell whose layout has been built."""
    if names:
        unknown = [name for name in names if name not in CELLS]
        if unknown:
            raise CharacteriseError(f"no such cell: {', '.join(unknown)}")
        return names
    return [name for name in BUILT if schematic or (root / LAYOUT.format(cell=name)).is_file()]


def characterise(corner, out, root, names=(), schematic=False):
    started = time.monotonic()
    cells = [CELLS[name] for name in chosen(names, root, schematic)]
    jobs = []
    for cell in cells:
        if cell.name in latch.LATCHES:
            jobs += latch.jobs(cell, corner, netlist(cell.name, root, schematic))
        elif cell.name in tristate.TRISTATES:
            jobs += tristate.jobs(cell, corner, netlist(cell.name, root, schematic))
        elif cell.functions:
            jobs += combinational.jobs(cell, corner, netlist(cell.name, root, schematic))
    results = pool.run(jobs, root / "build" / "characterise" / corner.name)
    groups = []
    for cell in cells:
        size = area(cell.name, root, needed=not schematic)
        if cell.name in latch.LATCHES:
            groups.append(latch.assemble(cell, results, size))
        elif cell.name in tristate.TRISTATES:
            groups.append(tristate.assemble(cell, results, size))
        elif cell.functions:
            groups.append(combinational.assemble(cell, results, size))
        elif cell.kind in PHYSICAL:
            groups.append(liberty.Cell(cell.name, size, flags=PHYSICAL[cell.kind]))
        else:
            raise CharacteriseError(f"{cell.name} has no function, and is no tap or filler")
    templates = {"delay": (SLEWS, LOADS), "energy": (SLEWS, LOADS), "passive": (SLEWS,),
                 "constraint": (CONSTRAINT_SLEWS, CONSTRAINT_SLEWS), "pulse": (CONSTRAINT_SLEWS,)}
    source = "schematic netlists" if schematic else "extracted netlists"
    name = LIBRARY.format(corner=corner.name)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{name}.lib"
    path.write_text(liberty.write(name, corner, groups, templates, source))
    print(f"{path}: {', '.join(cell.name for cell in cells)} at {corner.name} in {time.monotonic() - started:.1f} s")
    return path


def main():
    parser = argparse.ArgumentParser(prog="python -m numberbank.characterise")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--out", type=Path, default=Path("build/lib"))
    parser.add_argument("--schematic", action="store_true", help="simulate cells/CELL.spice in place of the extracted netlists")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args()
    try:
        characterise(CORNERS[args.corner], args.out, Path.cwd(), args.cells, args.schematic)
    except CharacteriseError as error:
        sys.exit(f"characterise: {error}")


if __name__ == "__main__":
    main()
