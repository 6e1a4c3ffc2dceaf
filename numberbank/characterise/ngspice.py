import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
LIBRARIES = ("MOSlv", "MOShv", "RES", "CAP", "HBT", "DIO")

# signoff re-simulates with these options; its absolute current tolerance is a
# thousandth of the current that 2 fF draws at vdd over a 2 ns step
TRANSIENT_OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
REFERENCE_LOAD = 2e-15
REFERENCE_STEP = 2e-9
OPERATING_POINT_OPTIONS = "klu abstol=1e-15 vntol=1e-6 itl1=1000"
SEED = 1

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
FAILED_MEASURE = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)\b.*failed!", re.I)
ERROR = re.compile(r"^\s*(?:error\b(?!\s*=)|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|is not a valid .* line|^undefined parameter|unable to open|could not find|unknown subckt|"
                   r"^too (?:few|many) parameters for subcircuit|singular matrix|gmin stepping failed|source stepping failed|"
                   r"on non-existent node", re.I)
MEASURE_ERROR = re.compile(r"^\s*error: measure\b", re.I)


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float


CORNERS = {
    "tt": Corner("tt", "tt", 1.20, 25.0),
    "ss": Corner("ss", "ss", 1.08, 125.0),
    "ff": Corner("ff", "ff", 1.32, -40.0),
}


def kit_folder(kit=KIT):
    if kit != KIT:
        raise CharacteriseError(f"no device models for the kit {kit!r}; the characteriser knows only {KIT}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set, so the device models of the kit cannot be found")
    folder = Path(root) / kit / "libs.tech" / "ngspice"
    if not (folder / "models").is_dir():
        raise CharacteriseError(f"no ngspice models under {folder}")
    return folder


def model_lines(corner, kit=KIT):
    models = kit_folder(kit) / "models"
    sections = {"MOSlv": f"mos_{corner.process}", "MOShv": f"mos_{corner.process}", "RES": "res_typ", "CAP": "cap_typ",
                "HBT": "hbt_typ", "DIO": f"dio_{corner.process if corner.process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {models}/corner{library}.lib {sections[library]}" for library in LIBRARIES]
    return lines + [f".include {models}/sg13g2_bondpad.lib"]


def header(corner, kit=KIT):
    lines = model_lines(corner, kit)
    lines += [f".option seed={SEED}", f".temp {corner.temperature:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines)


def transient_options(corner):
    amperes = REFERENCE_LOAD * corner.vdd / REFERENCE_STEP / 1000
    return f".option {TRANSIENT_OPTIONS} abstol={amperes:.3g}"


def parse(text, names, optional=(), source="ngspice"):
    """{name: value} for each name; a measure named in optional that failed gives None."""
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line) and not MEASURE_ERROR.match(line)]
    if errors:
        raise CharacteriseError(f"{source}: {errors[0]}")
    failed = {match[1].lower() for match in map(FAILED_MEASURE.match, text.splitlines()) if match}
    printed = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match[1].lower() in names:
            printed.setdefault(match[1].lower(), []).append(match[2])
    found = {}
    for name in names:
        values = printed.get(name, [])
        if name in failed:
            if name not in optional:
                raise CharacteriseError(f"{source}: the measure {name} failed")
            found[name] = None
        elif len(values) != 1:
            raise CharacteriseError(f"{source}: {'no value' if not values else 'more than one value'} for {name}")
        elif not re.fullmatch(NUMBER, values[0]):
            raise CharacteriseError(f"{source}: cannot read {name} = {values[0]!r}")
        else:
            found[name] = float(values[0])
    return found


class Worker:
    """One run folder, in which decks run one after another."""

    def __init__(self, folder, kit=KIT):
        if not shutil.which("ngspice"):
            raise CharacteriseError("ngspice is not on PATH")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit_folder(kit) / ".spiceinit", self.folder / ".spiceinit")
        self.environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"} | {"PDK": kit}
        self.cpu_s = None

    def run(self, name, deck, optional=()):
        """{measure or printed name: value} of a deck; every meas and let in it must give exactly one number."""
        names = re.findall(r"(?m)^(?:meas tran|let) (\w+)", deck)
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        out, err = self.folder / f"{name}.out", self.folder / f"{name}.err"
        with open(out, "w") as stdout, open(err, "w") as stderr:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.folder, env=self.environment, stdout=stdout, stderr=stderr)
            # wait4 gives this run's own CPU time, also while other threads run ngspice
            _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu_s = usage.ru_utime + usage.ru_stime
        text = out.read_text() + "\n" + err.read_text()
        out.unlink()
        err.unlink()
        (self.folder / f"{name}.log").write_text(text)
        if process.returncode != 0:
            raise CharacteriseError(f"{path}: ngspice exited with code {process.returncode}")
        return parse(text, [name.lower() for name in names], [name.lower() for name in optional], str(path))
