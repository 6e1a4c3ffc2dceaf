import argparse
from pathlib import Path

import klayout.db as db

from numberbank import tech
from numberbank.library import CELLS

METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
BOUNDARY = (189, 4)
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
UNITS = {"u": 1e-6, "p": 1e-12, "f": 1e-15, "n": 1e-9, "m": 1e-3}
OBSTRUCTION_LAYERS = {"Metal1": METAL1, "Metal2": METAL2}
CLASSES = {"core": "CORE", "tie": "CORE", "welltap": "CORE WELLTAP", "spacer": "CORE SPACER"}


def rectangles(region):
    for polygon in region.each_merged():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if piece.area() != box.area():
                raise ValueError(f"non-rectangular metal at {box}")
            yield box


def fmt(value_dbu, dbu):
    return f"{value_dbu * dbu:.3f}".rstrip("0").rstrip(".")


def abstract(gds_path, cell_name):
    layout = db.Layout()
    layout.read(str(gds_path))
    top = layout.cell(cell_name)
    if top is None:
        raise ValueError(f"{gds_path}: no cell {cell_name}")
    dbu = layout.dbu

    def region(spec):
        index = layout.find_layer(*spec)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    labels = []
    text_index = layout.find_layer(*METAL1_TEXT)
    if text_index is not None:
        for shape in top.shapes(text_index).each():
            if shape.is_text():
                labels.append((shape.text.string, db.Point(shape.text.x, shape.text.y)))
    metal = region(METAL1)
    pins = {}
    leftover = metal.dup()
    for polygon in metal.each_merged():
        names = {name for name, point in labels if polygon.inside(point)}
        if len(names) > 1:
            raise ValueError(f"{cell_name}: labels {sorted(names)} on one piece of Metal1")
        if names:
            pins.setdefault(names.pop(), db.Region()).insert(polygon)
            leftover -= db.Region(polygon)
    obstructions = {"Metal1": leftover, "Metal2": region(METAL2)}
    return layout, top, pins, obstructions


def antenna_areas(netlist_path, cell_name):
    """Gate and diffusion area in um2 on each port, as the kit's LEF states them."""
    path = Path(netlist_path)
    if not path.exists():
        raise ValueError(f"{cell_name}: no extracted netlist {path}")
    gate, diffusion = {}, {}
    inside = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell_name
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if not inside or words[0][0] not in "Xx" or len(words) < 6 or words[5] not in DEVICES:
            continue
        drain, gate_net, source = words[1:4]
        values = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            try:
                values[key] = float(value.rstrip("upfnm")) * UNITS.get(value[-1:], 1)
            except ValueError:
                raise ValueError(f"{path}:{number}: cannot read {word}") from None
        try:
            gate[gate_net] = gate.get(gate_net, 0) + values["w"] * values["l"] * 1e12
            diffusion[drain] = diffusion.get(drain, 0) + values["ad"] * 1e12
            diffusion[source] = diffusion.get(source, 0) + values["as"] * 1e12
        except KeyError as missing:
            raise ValueError(f"{path}:{number}: device without {missing}") from None
    if not gate:
        raise ValueError(f"{path}: no device of {cell_name}")
    return gate, diffusion


def write_macro(gds_path, cell_name, netlist_path):
    layout, top, pins, obstructions = abstract(gds_path, cell_name)
    dbu = layout.dbu
    info = CELLS[cell_name]
    boundary = layout.find_layer(*BOUNDARY)
    box = top.bbox_per_layer(boundary) if boundary is not None else db.Box()
    if box.empty() or abs(box.height() * dbu - tech.ROW_HEIGHT) > tech.GRID / 2:
        raise ValueError(f"{cell_name}: no boundary of the row height on {BOUNDARY}")
    width = tech.snap(box.width() * dbu)
    lines = [f"MACRO {cell_name}", f"  CLASS {CLASSES[info.kind]} ;", "  ORIGIN 0 0 ;",
             f"  FOREIGN {cell_name} 0 0 ;", f"  SIZE {width:g} BY {tech.ROW_HEIGHT:g} ;",
             "  SYMMETRY X Y ;", f"  SITE {tech.SITE_NAME} ;"]
    order = list(info.inputs) + list(info.outputs) + ["VDD", "VSS"]
    gate, diffusion = antenna_areas(netlist_path, cell_name) if info.inputs or info.outputs else ({}, {})
    missing = [name for name in order if name not in pins]
    if missing:
        raise ValueError(f"{cell_name}: no labelled Metal1 for {missing}")
    for name in order:
        if name in info.inputs:
            direction, use = "INPUT", "SIGNAL"
        elif name in info.outputs:
            direction, use = "OUTPUT", "SIGNAL"
        else:
            direction, use = "INOUT", "POWER" if name == "VDD" else "GROUND"
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if name in info.inputs:
            lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {gate.get(name, 0):.4f} LAYER Metal1 ;"]
        elif name in info.outputs:
            lines.append(f"    ANTENNADIFFAREA {diffusion.get(name, 0):.4f} LAYER Metal1 ;")
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        for box in rectangles(pins[name]):
            lines.append(f"        RECT {fmt(box.left, dbu)} {fmt(box.bottom, dbu)} {fmt(box.right, dbu)} {fmt(box.top, dbu)} ;")
        lines += ["    END", f"  END {name}"]
    blocks = [(layer, list(rectangles(shapes))) for layer, shapes in obstructions.items()]
    blocks = [(layer, boxes) for layer, boxes in blocks if boxes]
    if blocks:
        lines.append("  OBS")
        for layer, boxes in blocks:
            lines.append(f"    LAYER {layer} ;")
            for box in boxes:
                lines.append(f"      RECT {fmt(box.left, dbu)} {fmt(box.bottom, dbu)} {fmt(box.right, dbu)} {fmt(box.top, dbu)} ;")
        lines.append("  END")
    lines.append(f"END {cell_name}")
    return "\n".join(lines) + "\n"


def site():
    return "\n".join([
        "VERSION 5.8 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", "",
        f"SITE {tech.SITE_NAME}", "  CLASS CORE ;", "  SYMMETRY Y ;",
        f"  SIZE {tech.SITE_WIDTH:g} BY {tech.ROW_HEIGHT:g} ;", f"END {tech.SITE_NAME}", "",
        "END LIBRARY", ""])


def header(generator):
    return "\n".join([f"# generated by {generator}", "VERSION 5.8 ;", "BUSBITCHARS \"[]\" ;",
                      "DIVIDERCHAR \"/\" ;", ""]) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/lef")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "nb_site.lef").write_text("# generated by numberbank/lef.py\n" + site())
    for name in args.cells or [name for name in CELLS if (Path(args.gds) / f"{name}.gds").exists()]:
        text = header("numberbank/lef.py") + write_macro(Path(args.gds) / f"{name}.gds", name, Path(args.netlists) / f"{name}.spice") + "\nEND LIBRARY\n"
        (out / f"{name}.lef").write_text(text)


if __name__ == "__main__":
    main()
