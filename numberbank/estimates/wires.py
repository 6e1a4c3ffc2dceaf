# minimum-width wires from the kit's libs.tech/magic/ihp-sg13g2-extract.tech (typical style): ohm per square,
# aF/um2 to substrate, aF/um of fringe on each edge, and aF/um with its offset to a neighbour on a track
LAYERS = {
    "metal1": {"width": 0.16, "pitch": 0.42, "sheet": 0.110, "area": 35.015, "fringe": 39.585, "sidewall": (28.735, -0.057)},
    "metal2": {"width": 0.20, "pitch": 0.48, "sheet": 0.088, "area": 18.180, "fringe": 34.798, "sidewall": (40.981, -0.033)},
}


def per_um(layer, dense):
    """Ohm and F per um; dense takes a quiet neighbour on the next track on each side, counted as ground, for the fringe."""
    found = LAYERS[layer]
    width = found["width"]
    value, offset = found["sidewall"]
    edge = value / (found["pitch"] - width + offset) if dense else found["fringe"]
    return found["sheet"] / width, (found["area"] * width + 2 * edge) * 1e-18


WIRES = {name: {layer: per_um(layer, name == "dense") for layer in LAYERS} for name in ("dense", "isolated")}


def ladder(name, wire, length, sections):
    """A wire from node name0 to name<sections> in equal pi sections."""
    ohms, farads = (value * length / sections for value in wire)
    lines = []
    for k in range(1, sections + 1):
        lines += [f"r{name}{k} {name}{k - 1} {name}{k} {ohms:.6g}",
                  f"c{name}{k}a {name}{k - 1} 0 {farads / 2:.6g}", f"c{name}{k}b {name}{k} 0 {farads / 2:.6g}"]
    return lines
