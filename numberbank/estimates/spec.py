import tomllib
from pathlib import Path

from numberbank.characterise.ngspice import CORNERS, CharacteriseError

LIMITS = "signoff/rf16x8.limits.toml"
# factors from a row's unit to seconds or plain numbers
UNITS = {None: 1.0, "ps": 1e-12}


def limit(root, name, bound, corner):
    """The max or min (bound) of the row name at the corner, in seconds where the row is in ps, or None where the
    row names other corners; a row without corners holds at every corner."""
    path = Path(root) / LIMITS
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except OSError as error:
        raise CharacteriseError(f"cannot read the limits file {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"cannot read the limits file {path}: {error}") from error

    row = next((row for row in rows if row.get("name") == name), None)
    if row is None:
        raise CharacteriseError(f"{path} has no row {name}")
    value, unit, corners = row.get(bound), row.get("unit"), row.get("corners", [corner.name])
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise CharacteriseError(f"{path}, row {name}: no {bound}")
    if unit not in UNITS:
        raise CharacteriseError(f"{path}, row {name}: unit {unit} is not one the estimates read")
    # reject anything but a list of known names, because a string would give a substring match
    if not isinstance(corners, list) or not corners or not all(isinstance(each, str) and each in CORNERS for each in corners):
        raise CharacteriseError(f"{path}, row {name}: corners {corners!r} is not a list of the corners {', '.join(CORNERS)}")
    return value * UNITS[unit] if corner.name in corners else None


def meets(figure, bound, threshold):
    """A figure exactly at its limit passes, as in signoff's max (or lower) and min (or higher)."""
    return figure <= threshold if bound == "max" else figure >= threshold
