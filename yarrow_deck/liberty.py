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
