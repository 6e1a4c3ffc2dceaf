import argparse
from pathlib import Path

from numberbank.layout import basic, bitlatch

CELLS = {
    "nb_bitlatch_1": bitlatch.nb_bitlatch_1,
    "nb_inv_1": basic.nb_inv_1,
    "nb_tap_1": basic.nb_tap_1,
    "nb_fill_1": basic.nb_fill_1,
    "nb_fill_2": basic.nb_fill_2,
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells or CELLS:
        cell = CELLS[name]()
        cell.component.write_gds(out / f"{name}.gds")
        print(f"{name}: {cell.width} x {cell.height} um")


if __name__ == "__main__":
    main()
