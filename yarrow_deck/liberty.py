import re
from dataclasses import dataclass, field
from pathlib import Path

from yarrow_deck.errors import InputError

_TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f]+)
  | (?P<newline>\n)
  | (?P<continued>\\[ \t\r]*\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\\n]|\\[ \t\r]*\n|\\[^\n])*")
  | (?P<mark>[(){}:;,])
  | (?P<word>(?:[^\s(){}:;,"\\/]|/(?!\*))+)
""", re.VERBOSE | re.DOTALL)
_CONTINUED = re.compile(r"\\[ \t\r]*\n")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NUMERIC = {"index_1", "index_2", "index_3", "values"}


@dataclass
class Attribute:
    name: str
    values: tuple
    lines: tuple
    line: int
    simple: bool


@dataclass
class Group:
    kind: str
    args: tuple
    line: int
    path: str
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)
    parent: "Group | None" = field(default=None, repr=False, compare=False)

    @property
    def where(self) -> str:
        return f"{self.path}, line {self.line}"

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def value(self, name: str, default=None):
        """The value of a simple attribute, or default when the group has none."""
        found = self.attributes.get(name, [])
        if not found:
            return default
        if len(found) > 1 or not found[0].simple:
            raise InputError(f"{self.path}, line {found[-1].line}: {name} is not a single simple attribute")
        return found[0].values[0]

    def complex(self, name: str):
        found = self.attributes.get(name, [])
        if len(found) > 1 or (found and found[0].simple):
            raise InputError(f"{self.path}, line {found[-1].line}: {name} is not a single complex attribute")
        return found[0] if found else None

    def subgroups(self, kind: str) -> list:
        return [group for group in self.groups if group.kind == kind]


@dataclass(frozen=True)
class Timing:
    related_pins: tuple
    sense: str | None
    type: str
    when: str | None
    group: Group


@dataclass(frozen=True)
class Table:
    kind: str
    template: str
    variables: tuple
    index_1: tuple
    index_2: tuple
    values: tuple
    index_1_text: tuple
    index_2_text: tuple
    values_text: tuple
    line: int


# reader

def number(group: Group, name: str):
    """A number attribute of the group, or None when the group has none."""
    found = group.attributes.get(name)
    if not found:
        return None
    text = group.value(name)
    if not NUMBER.fullmatch(text):
        raise InputError(f"{group.path}, line {found[0].line}: {name} is {text!r}, not a number")
    return float(text)


def required(group: Group, name: str) -> float:
    value = number(group, name)
    if value is None:
        raise InputError(f"{group.where}: {group.kind} {group.name} has no {name}")
    return value


def _tokens(text: str, path):
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            if text.startswith("/*", position):
                raise InputError(f"{path}, line {line}: comment is not closed")
            if text[position] == '"':
                raise InputError(f"{path}, line {line}: string is not closed on its line")
            raise InputError(f"{path}, line {line}: cannot read {text[position:position + 20].split()[0]!r}")
        kind = match.lastgroup
        piece = match.group()
        if kind == "string":
            tokens.append(("string", _CONTINUED.sub("", piece[1:-1]), line))
        elif kind in ("mark", "word"):
            tokens.append((piece if kind == "mark" else "word", piece, line))
        line += piece.count("\n")
        position = match.end()
    tokens.append(("end", "", line))
    return tokens


def _numbers(attribute: Attribute, path) -> None:
    for text, line in zip(attribute.values, attribute.lines):
        items = [item.strip() for item in text.split(",")]
        for item in items:
            if not NUMBER.fullmatch(item):
                raise InputError(f"{path}, line {line}: {attribute.name} holds {item!r}, not a number")


def _parse(tokens, path) -> Group:
    position = 0

    def take(kind, what, line):
        nonlocal position
        token = tokens[position]
        if token[0] != kind:
            found = "the end of the file" if token[0] == "end" else repr(token[1])
            raise InputError(f"{path}, line {line}: {what}, found {found} on line {token[2]}")
        position += 1
        return token

    def value(line):
        nonlocal position
        token = tokens[position]
        if token[0] not in ("word", "string"):
            take("word", "expected a value", line)
        position += 1
        return token

    def statement(parent: Group | None):
        nonlocal position
        _, name, line = take("word", "expected an attribute or group name", tokens[position][2])
        if tokens[position][0] == ":":
            position += 1
            token = value(line)
            take(";", f"{name} needs ';' after its value", line)
            return Attribute(name, (token[1],), (token[2],), line, True)
        take("(", f"{name} needs ':' or '('", line)
        args = []
        if tokens[position][0] != ")":
            args.append(value(line))
            while tokens[position][0] == ",":
                position += 1
                args.append(value(line))
        take(")", f"{name} needs ')' after its arguments", line)
        if tokens[position][0] == ";":
            position += 1
            return Attribute(name, tuple(arg[1] for arg in args), tuple(arg[2] for arg in args), line, False)
        if tokens[position][0] != "{":
            take(";", f"{name} needs ';' or '{{' after its arguments", line)
        position += 1
        group = Group(name, tuple(arg[1] for arg in args), line, str(path), parent=parent)

        # no group kind nests in its own kind, so this finds most lost braces near the loss
        outer = parent
        while outer is not None:
            if outer.kind == name:
                raise InputError(f"{path}, line {line}: {name} ({', '.join(group.args)}) opens inside "
                                 f"{name} ({', '.join(outer.args)}) of line {outer.line}; a '}}' is missing")
            outer = outer.parent
        while tokens[position][0] != "}":
            if tokens[position][0] == "end":
                raise InputError(f"{path}, line {line}: group {name} ({', '.join(group.args)}) is not closed")
            item = statement(group)
            if isinstance(item, Group):
                group.groups.append(item)
            else:
                if item.name in NUMERIC:
                    _numbers(item, path)
                group.attributes.setdefault(item.name, []).append(item)
        position += 1
        return group

    root = statement(None)
    if not isinstance(root, Group):
        raise InputError(f"{path}, line {root.line}: the file must hold one library group")
    if tokens[position][0] != "end":
        raise InputError(f"{path}, line {tokens[position][2]}: text after the end of the library group")
    return root


def read(path) -> Group:
    """The library group of a Liberty file, with every subgroup and attribute."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(f"cannot read Liberty {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a text file") from None
    root = _parse(_tokens(text, path), path)
    if root.kind != "library":
        raise InputError(f"{root.where}: the top group is {root.kind}, not library")
    return root


# accessors

def cells(library: Group) -> dict:
    found = {}
    for cell in library.subgroups("cell"):
        if len(cell.args) != 1:
            raise InputError(f"{cell.where}: a cell group needs one name")
        if cell.name in found:
            raise InputError(f"{cell.where}: cell {cell.name} is given twice")
        found[cell.name] = cell
    return found


def pins(cell: Group) -> dict:
    found = {}
    for group in cell.groups:
        if group.kind in ("bus", "bundle"):
            raise InputError(f"{group.where}: {group.kind} pins are not read")
        if group.kind != "pin":
            continue
        if not group.args:
            raise InputError(f"{group.where}: a pin group needs a name")
        for name in group.args:
            if name in found:
                raise InputError(f"{group.where}: pin {name} of {cell.name} is given twice")
            found[name] = group
    return found


def timings(pin: Group) -> list:
    found = []
    for group in pin.subgroups("timing"):
        related = group.value("related_pin")
        if not related or not related.split():
            raise InputError(f"{group.where}: timing group of pin {pin.name} has no related_pin")
        found.append(Timing(tuple(related.split()), group.value("timing_sense"),
                            group.value("timing_type", "combinational"), group.value("when"), group))
    return found


def _library(group: Group) -> Group:
    while group.parent is not None:
        group = group.parent
    return group


def _axis(attribute: Attribute | None):
    if attribute is None:
        return (), ()
    text = tuple(item.strip() for value in attribute.values for item in value.split(","))
    return tuple(float(item) for item in text), text


def table(group: Group, kind: str) -> Table:
    """The table of the given kind (cell_rise, rise_transition, ...) in a timing group."""
    found = group.subgroups(kind)
    if len(found) != 1:
        raise InputError(f"{group.where}: {len(found)} {kind} tables, expected one")
    data = found[0]
    name = data.name or "scalar"
    template = None
    if name != "scalar":
        templates = [item for item in _library(group).groups
                     if item.kind.endswith("_template") and item.name == name]
        if len(templates) != 1:
            raise InputError(f"{data.where}: {kind} names template {name}, which the library "
                             f"defines {len(templates)} times")
        template = templates[0]
    if data.complex("index_3") or (template and template.complex("index_3")):
        raise InputError(f"{data.where}: {kind} has index_3; tables of three dimensions are not read")

    axes = []
    for index in ("index_1", "index_2"):
        attribute = data.complex(index) or (template.complex(index) if template else None)
        axes.append(_axis(attribute))
    (index_1, index_1_text), (index_2, index_2_text) = axes
    variables = tuple(template.value(variable) for variable in ("variable_1", "variable_2")
                      if template and template.value(variable)) if template else ()

    values = data.complex("values")
    if values is None:
        raise InputError(f"{data.where}: {kind} has no values")
    rows = []
    for text, line in zip(values.values, values.lines):
        rows.append((tuple(item.strip() for item in text.split(",")), line))
    if index_2:
        shape_ok = len(rows) == len(index_1) and all(len(row) == len(index_2) for row, _ in rows)
    elif index_1:
        shape_ok = len(rows) == 1 and len(rows[0][0]) == len(index_1)
    else:
        shape_ok = len(rows) == 1 and len(rows[0][0]) == 1
    if not shape_ok:
        raise InputError(f"{data.where}: {kind} values are {len(rows)} rows of "
                         f"{sorted({len(row) for row, _ in rows})} for indices of "
                         f"{len(index_1)} and {len(index_2)}")
    text_rows = tuple(row for row, _ in rows)
    return Table(kind, name, variables, index_1, index_2,
                 tuple(tuple(float(item) for item in row) for row in text_rows),
                 index_1_text, index_2_text, text_rows, data.line)


# writer

def _row(values) -> str:
    return ", ".join(f"{value:.6g}" for value in values)


def _table(kind: str, template: str, index_1, index_2, rows) -> list:
    lines = [f"{kind} ({template}) {{", f"  index_1 (\"{_row(index_1)}\");", f"  index_2 (\"{_row(index_2)}\");",
             "  values ( \\"]
    for number, row in enumerate(rows):
        tail = ", \\" if number < len(rows) - 1 else " \\"
        lines.append(f"    \"{_row(row)}\"{tail}")
    lines += ["  );", "}"]
    return lines


def _indent(lines, depth: int) -> list:
    return ["  " * depth + line for line in lines]


def text(corner, values: dict, figures: list, source: str) -> str:
    slews = values["slews"]
    step = values["max_step"]
    lines = [
        f"/* generated by yarrow_deck.characterise from {source}; do not edit */",
        "/* ngspice on the netlists of signoff extract; the driver is a straight ramp between 0 and vdd,",
        f"   and the transient's largest time step is {step:g} ps in the delay, slew, energy and capacitance runs and",
        f"   {values['constraint_step']:g} ps in the flip-flops' constraint, pulse width and max_capacitance runs */",
        f"library (yarrow_hv_{corner.name}) {{",
        "  delay_model : table_lookup;",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1mA\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  leakage_power_unit : \"1pW\";",
        "  capacitive_load_unit (1, pf);",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  voltage_map (VDD, {corner.vdd:g});",
        "  voltage_map (VSS, 0);",
        f"  operating_conditions (yarrow_hv_{corner.name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : yarrow_hv_{corner.name};",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
        f"  default_max_transition : {values['max_transition']:g};",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_inout_pin_cap : 0;",
        "  default_leakage_power_density : 0;",
        # every table gives its own loads, so the templates' index_2 only numbers the columns
        "  lu_table_template (delay_7x7) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 (\"{_row(slews)}\");",
        f"    index_2 (\"{_row(range(1, values['loads'] + 1))}\");",
        "  }",
        "  power_lut_template (energy_7x7) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 (\"{_row(slews)}\");",
        f"    index_2 (\"{_row(range(1, values['loads'] + 1))}\");",
        "  }",
        "  power_lut_template (energy_7) {",
        "    variable_1 : input_transition_time;",
        f"    index_1 (\"{_row(slews)}\");",
        "  }",
        "  lu_table_template (constraint_3x3) {",
        "    variable_1 : constrained_pin_transition;",
        "    variable_2 : related_pin_transition;",
        f"    index_1 (\"{_row(values['constraint_slews'])}\");",
        f"    index_2 (\"{_row(values['constraint_slews'])}\");",
        "  }",
    ]
    for cell in figures:
        lines += _indent(_cell_lines(cell, values), 1)
    lines += ["}", ""]
    return "\n".join(lines)


def _cell_lines(cell, values: dict) -> list:
    lines = [f"cell ({cell.name}) {{", f"  area : {cell.area:.6g};"]
    if cell.kind in ("tap", "fill"):
        lines += ["  dont_touch : true;", "  dont_use : true;"]
    if cell.kind == "fill":
        lines.append("  is_filler_cell : true;")
    if cell.leakage:
        total = sum(power for _, power in cell.leakage) / len(cell.leakage)
        lines.append(f"  cell_leakage_power : {total:.6g};")
        for when, power in cell.leakage:
            lines += ["  leakage_power () {", f"    when : \"{when}\";", f"    value : {power:.6g};",
                      "    related_pg_pin : VDD;", "  }"]
    else:
        lines.append("  cell_leakage_power : 0;")
    lines += ["  pg_pin (VDD) {", "    pg_type : primary_power;", "    voltage_name : VDD;", "  }",
              "  pg_pin (VSS) {", "    pg_type : primary_ground;", "    voltage_name : VSS;", "  }"]
    if cell.storage:
        return lines + _storage_lines(cell, values) + ["}"]
    for port in cell.ports:
        direction = cell.directions.get(port)
        if port in ("VDD", "VSS"):
            continue
        if direction == "INPUT":
            rise, fall = cell.capacitance[port]
            lines += [f"  pin ({port}) {{", "    direction : input;", "    related_power_pin : VDD;",
                      "    related_ground_pin : VSS;", f"    capacitance : {(rise + fall) / 2:.6g};",
                      f"    rise_capacitance : {rise:.6g};", f"    fall_capacitance : {fall:.6g};",
                      f"    max_transition : {values['max_transition']:g};", "  }"]
        elif direction == "OUTPUT":
            lines += [f"  pin ({port}) {{", "    direction : output;", "    related_power_pin : VDD;",
                      "    related_ground_pin : VSS;", f"    function : \"{cell.functions[port]}\";",
                      f"    max_capacitance : {cell.max_capacitance[port]:.6g};"]
            loads = cell.loads[port]
            for arc in cell.arcs:
                if arc.output != port:
                    continue
                rise = cell.tables[(arc.pin, port, "rise")]
                fall = cell.tables[(arc.pin, port, "fall")]
                lines += ["    timing () {", f"      related_pin : \"{arc.pin}\";",
                          f"      timing_sense : {arc.sense};", "      timing_type : combinational;"]
                for kind, rows in (("cell_rise", rise.delay), ("rise_transition", rise.transition),
                                   ("cell_fall", fall.delay), ("fall_transition", fall.transition)):
                    lines += _indent(_table(kind, "delay_7x7", values["slews"], loads, rows), 3)
                lines += ["    }", "    internal_power () {", f"      related_pin : \"{arc.pin}\";"]
                for kind, rows in (("rise_power", rise.energy), ("fall_power", fall.energy)):
                    lines += _indent(_table(kind, "energy_7x7", values["slews"], loads, rows), 3)
                lines.append("    }")
            lines.append("  }")
        else:
            raise InputError(f"{cell.name}: pin {port} is {direction}; only inputs and outputs are characterised")
    lines.append("}")
    return lines


def _storage_lines(cell, values: dict) -> list:
    """Cells of ffs on a rising clock with an active-low clear: their ff groups, constraints and clock and
    clear arcs, each with the edges that were measured."""
    storage, figures = cell.storage, cell.sequential
    slews, constraint_slews = values["slews"], values["constraint_slews"]
    clock, clear = storage["clock"], storage["clear"]
    lines = []
    for ff in storage["ff"]:
        lines += [f"  ff ({ff['state']}, {ff['state']}N) {{", f"    clocked_on : \"{ff['clocked_on']}\";",
                  f"    next_state : \"{ff['next_state']}\";", f"    clear : \"{ff['clear']}\";", "  }"]

    def constraint(kind, tables):
        group = ["    timing () {", f"      related_pin : \"{clock}\";", f"      timing_type : {kind};"]
        for name, rows in tables:
            group += _indent(_table(name, "constraint_3x3", constraint_slews, constraint_slews, rows), 3)
        return group + ["    }"]

    def arc(related, kind, sense, edges, loads):
        group = ["    timing () {", f"      related_pin : \"{related}\";", f"      timing_type : {kind};",
                 f"      timing_sense : {sense};"]
        for edge, rows in edges:
            group += _indent(_table(f"cell_{edge}", "delay_7x7", slews, loads, [[d for d, _ in row] for row in rows]), 3)
            group += _indent(_table(f"{edge}_transition", "delay_7x7", slews, loads,
                                    [[t for _, t in row] for row in rows]), 3)
        return group + ["    }"]

    delays = figures.delays
    for port in cell.ports:
        if port in ("VDD", "VSS"):
            continue
        if port in (clock, clear, *storage["data"]):
            rise, fall = cell.capacitance[port]
            lines += [f"  pin ({port}) {{", "    direction : input;", "    related_power_pin : VDD;",
                      "    related_ground_pin : VSS;", f"    capacitance : {(rise + fall) / 2:.6g};",
                      f"    rise_capacitance : {rise:.6g};", f"    fall_capacitance : {fall:.6g};",
                      f"    max_transition : {values['max_transition']:g};"]
        if port == clock:
            lines += ["    clock : true;", f"    min_pulse_width_high : {figures.pulses['clock_high']:.6g};",
                      f"    min_pulse_width_low : {figures.pulses['clock_low']:.6g};",
                      "    internal_power () {"]
            lines += _indent(_vector("rise_power", "energy_7", slews, figures.clock_energy["rise"]), 3)
            lines += _indent(_vector("fall_power", "energy_7", slews, figures.clock_energy["fall"]), 3)
            lines += ["    }"]
        elif port in storage["data"]:
            lines += constraint("setup_rising", [("rise_constraint", figures.constraints["setup_rise"]),
                                                 ("fall_constraint", figures.constraints["setup_fall"])])
            lines += constraint("hold_rising", [("rise_constraint", figures.constraints["hold_rise"]),
                                                ("fall_constraint", figures.constraints["hold_fall"])])
        elif port == clear:
            lines += [f"    min_pulse_width_low : {figures.pulses['clear_low']:.6g};"]
            lines += constraint("recovery_rising", [("rise_constraint", figures.constraints["recovery"])])
            lines += constraint("removal_rising", [("rise_constraint", figures.constraints["removal"])])
        elif port in storage["functions"]:
            loads = cell.loads[port]
            lines += [f"  pin ({port}) {{", "    direction : output;", "    related_power_pin : VDD;",
                      "    related_ground_pin : VSS;", f"    function : \"{storage['functions'][port]}\";",
                      f"    max_capacitance : {cell.max_capacitance[port]:.6g};"]
            edges = [(edge, delays[("clock", port, edge)]) for edge in ("rise", "fall")
                     if ("clock", port, edge) in delays]
            if edges:
                lines += arc(clock, "rising_edge", "non_unate", edges, loads)
            for edge in ("rise", "fall"):
                if ("clear", port, edge) in delays:
                    lines += arc(clear, "clear", "positive_unate" if edge == "fall" else "negative_unate",
                                 [(edge, delays[("clear", port, edge)])], loads)

            # the whole internal energy of a clock edge is written on the first output that it moves
            energies = [(f"{edge}_power", delays[("clock", "energy", port, edge)]) for edge in ("rise", "fall")
                        if ("clock", "energy", port, edge) in delays]
            if energies:
                lines += ["    internal_power () {", f"      related_pin : \"{clock}\";"]
                for kind, rows in energies:
                    lines += _indent(_table(kind, "energy_7x7", slews, loads, rows), 3)
                lines += ["    }"]
        else:
            raise InputError(f"{cell.name}: pin {port} is not the clock, clear, data or an output of its ffs")
        lines.append("  }")
    return lines


def _vector(kind: str, template: str, index, values) -> list:
    return [f"{kind} ({template}) {{", f"  index_1 (\"{_row(index)}\");", f"  values (\"{_row(values)}\");", "}"]
