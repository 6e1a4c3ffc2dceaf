import re
from dataclasses import dataclass, field

from numberbank.characterise.ngspice import CharacteriseError

GENERATOR = "numberbank.characterise"
TEMPLATES = {
    "delay": ("lu_table_template", ("input_net_transition", "total_output_net_capacitance")),
    "energy": ("power_lut_template", ("input_transition_time", "total_output_net_capacitance")),
    "passive": ("power_lut_template", ("input_transition_time",)),
    "constraint": ("lu_table_template", ("constrained_pin_transition", "related_pin_transition")),
    "pulse": ("lu_table_template", ("constrained_pin_transition",)),
}
THRESHOLDS = {"input_threshold_pct": 50, "output_threshold_pct": 50, "slew_lower_threshold_pct": 20, "slew_upper_threshold_pct": 80}
UNITS = ["capacitive_load_unit (1,pf);", 'current_unit : "1uA";', 'leakage_power_unit : "1pW";',
         'pulling_resistance_unit : "1kohm";', 'time_unit : "1ns";', 'voltage_unit : "1V";']
TIME, CAPACITANCE, ENERGY, POWER = 1e-9, 1e-12, 1e-12, 1e-12


@dataclass
class Table:
    template: str
    indices: tuple
    values: list
    scale: float

    def index_values(self, at):
        unit = CAPACITANCE if TEMPLATES[self.template][1][at].endswith("capacitance") else TIME
        return [value / unit for value in self.indices[at]]


@dataclass
class Timing:
    related: str
    kind: str
    tables: dict
    sense: str = ""
    when: str = ""


@dataclass
class Power:
    tables: dict
    related: str = ""
    when: str = ""


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float = None
    function: str = ""
    three_state: str = ""
    clock: bool = False
    max_capacitance: float = None
    max_transition: float = None
    timings: list = field(default_factory=list)
    powers: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    area: float
    pins: list = field(default_factory=list)
    leakage: list = field(default_factory=list)
    latch: dict = None
    flags: tuple = ()


def number(value):
    return f"{value:.6g}"


def quoted(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table_lines(kind, table, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({table.template}) {{"]
    for at in range(len(table.indices)):
        lines.append(f"{pad}  index_{at + 1} ({quoted(table.index_values(at))});")
    rows = table.values if len(table.indices) == 2 else [table.values]
    body = f", \\\n{pad}    ".join(quoted(value / table.scale for value in row) for row in rows)
    lines += [f"{pad}  values ({body});", f"{pad}}}"]
    return lines


def pin_lines(pin):
    lines = [f"    pin ({pin.name}) {{", f"      direction : {pin.direction};"]
    if pin.clock:
        lines.append("      clock : true;")
    if pin.function:
        lines.append(f'      function : "{pin.function}";')
    if pin.three_state:
        lines.append(f'      three_state : "{pin.three_state}";')
    if pin.capacitance is not None:
        lines.append(f"      capacitance : {number(pin.capacitance / CAPACITANCE)};")
    if pin.max_capacitance is not None:
        lines.append(f"      max_capacitance : {number(pin.max_capacitance / CAPACITANCE)};")
    if pin.max_transition is not None:
        lines.append(f"      max_transition : {number(pin.max_transition / TIME)};")
    lines += ["      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
    for timing in pin.timings:
        lines += ["      timing () {", f'        related_pin : "{timing.related}";']
        if timing.sense:
            lines.append(f"        timing_sense : {timing.sense};")
        lines.append(f"        timing_type : {timing.kind};")
        if timing.when:
            lines.append(f'        when : "{timing.when}";')
        for kind, table in timing.tables.items():
            lines += table_lines(kind, table, 8)
        lines.append("      }")
    for power in pin.powers:
        lines.append("      internal_power () {")
        if power.related:
            lines.append(f'        related_pin : "{power.related}";')
        if power.when:
            lines.append(f'        when : "{power.when}";')
        for kind, table in power.tables.items():
            lines += table_lines(kind, table, 8)
        lines.append("      }")
    return lines + ["    }"]


def cell_lines(cell):
    lines = [f"  cell ({cell.name}) {{"] + ([f"    area : {number(cell.area)};"] if cell.area is not None else [])
    lines += [f"    {flag} : true;" for flag in cell.flags]
    if cell.leakage:
        mean = sum(watts for _, watts in cell.leakage) / len(cell.leakage)
        lines.append(f"    cell_leakage_power : {number(mean / POWER)};")
        for when, watts in cell.leakage:
            lines += ["    leakage_power () {"] + [f'      when : "{when}";'] * bool(when) + [f"      value : {number(watts / POWER)};", "    }"]
    lines += ["    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
              "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }"]
    for pin in cell.pins:
        lines += pin_lines(pin)
    if cell.latch:
        lines += ["    latch (IQ, IQN) {", f'      enable : "{cell.latch["enable"]}";', f'      data_in : "{cell.latch["data_in"]}";', "    }"]
    return lines + ["  }"]


def template_lines(name, indices):
    group, variables = TEMPLATES[name]
    lines = [f"  {group} ({name}) {{"]
    lines += [f"    variable_{at + 1} : {variable};" for at, variable in enumerate(variables)]
    for at, variable in enumerate(variables):
        unit = CAPACITANCE if variable.endswith("capacitance") else TIME
        lines.append(f"    index_{at + 1} ({quoted(value / unit for value in indices[at])});")
    return lines + ["  }"]


def write(name, corner, cells, templates, source):
    """The text of a library; templates maps each template name to its default indices."""
    conditions = f"{corner.name}_{corner.vdd:.2f}V_{corner.temperature:g}C".replace(".", "p").replace("-", "m")
    lines = [f"/* generated by {GENERATOR} from {source}; do not edit */", f"library ({name}) {{", "  delay_model : table_lookup;"]
    lines += [f"  {unit}" for unit in UNITS]
    for key, value in THRESHOLDS.items():
        lines += [f"  {key}_{edge} : {value};" for edge in ("rise", "fall")]
    lines += ["  slew_derate_from_library : 1;", "  nom_process : 1;", f"  nom_temperature : {corner.temperature:g};",
              f"  nom_voltage : {corner.vdd:g};", f"  voltage_map (VDD, {corner.vdd:g});", "  voltage_map (VSS, 0);",
              f"  operating_conditions ({conditions}) {{", "    process : 1;", f"    temperature : {corner.temperature:g};",
              f"    voltage : {corner.vdd:g};", "  }", f"  default_operating_conditions : {conditions};"]
    for template, indices in templates.items():
        lines += template_lines(template, indices)
    for cell in cells:
        lines += cell_lines(cell)
    return "\n".join(lines + ["}", ""])


# reading

@dataclass
class Group:
    kind: str
    names: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def get(self, key, default=None):
        return self.attributes.get(key, default)


WORD = re.compile(r'"(?:[^"\\]|\\.)*"|[A-Za-z0-9_.+\-!\[\]*&|^\']+|[{}();:,]')


def read(text):
    """The library group of a Liberty text, with simple attributes as strings and complex ones as lists."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    words = [word[1:-1].replace("\\\n", "") if word.startswith('"') else word for word in WORD.findall(text)]
    stack, top, at = [], None, 0

    def expect(word):
        nonlocal at
        if at >= len(words) or words[at] != word:
            raise CharacteriseError(f"Liberty: expected {word!r} near word {at} ({' '.join(words[max(0, at - 5):at + 5])})")
        at += 1

    while at < len(words):
        word = words[at]
        if word == "}":
            stack.pop()
            at += 1
            continue
        at += 1
        if at < len(words) and words[at] == ":":
            at += 1
            stack[-1].attributes[word] = words[at]
            at += 1
            expect(";")
        elif at < len(words) and words[at] == "(":
            at += 1
            arguments = []
            while words[at] != ")":
                if words[at] != ",":
                    arguments.append(words[at])
                at += 1
            at += 1
            if at < len(words) and words[at] == "{":
                at += 1
                group = Group(word, arguments)
                if stack:
                    stack[-1].groups.append(group)
                else:
                    top = group
                stack.append(group)
            else:
                expect(";")
                stack[-1].attributes[word] = arguments
        else:
            raise CharacteriseError(f"Liberty: cannot read near {' '.join(words[max(0, at - 5):at + 5])}")
    if top is None or stack:
        raise CharacteriseError("Liberty: no complete library group")
    return top
