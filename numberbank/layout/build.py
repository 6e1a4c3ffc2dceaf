import argparse
import importlib
from pathlib import Path

# cell: module and function that draw it
CELLS = {
    "nb_bitlatch_1": "bitlatch",
    "nb_readdrv_1": "readdrv",
    "nb_pulsegen_1": "pulsegen",
    "nb_wordgate_4": "wordgate",
    "nb_nand2_2": "gates",
    "nb_nor2_2": "gates",
    "nb_inv_1": "basic",
    "nb_inv_4": "gates",
    "nb_buf_4": "gates",
    "nb_tie_1": "gates",
    "nb_tap_1": "basic",
    "nb_fill_1": "basic",
}


def draw(name):
    if name not in CELLS:
        raise SystemExit(f"layout: no such cell {name}")
    module = importlib.import_module(f"numberbank.layout.{CELLS[name]}")
    return getattr(module, name)()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells or CELLS:
        cell = draw(name)
        cell.component.write_gds(out / f"{name}.gds")
        print(f"{name}: {cell.width} x {cell.height} um")


if __name__ == "__main__":
    main()
