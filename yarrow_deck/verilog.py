import re

from yarrow_deck.errors import InputError

_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_]\w*)|(?P<constant>[01])(?!\w)|(?P<op>[!&|^()]))")


def expression(text: str, inputs, where: str) -> str:
    """A Liberty-style function (!A & B) as a Verilog expression."""
    out = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise InputError(f"{where}: cannot read function {text!r} at {text[position:]!r}")
        if match.group("name"):
            if match.group("name") not in inputs:
                raise InputError(f"{where}: function {text!r} names {match.group('name')}, not an input")
            out.append(match.group("name"))
        elif match.group("constant"):
            out.append(f"1'b{match.group('constant')}")
        else:
            operator = match.group("op")
            out.append(operator if operator in "()" else "~" if operator == "!" else f" {operator} ")
        position = match.end()
    if not out:
        raise InputError(f"{where}: empty function")
    return "".join(out)


def module(name: str, ports, directions: dict, functions: dict, header: str, storage=()) -> str:
    """A cell model: continuous assignments and, for each ff, a register that the functions may read.

    The ffs of one clock and clear share an always block, so they are cleared together and take their
    next states together, each from the values before the edge."""
    signals = [port for port in ports if port not in ("VDD", "VSS")]
    inputs = [port for port in signals if directions[port] == "INPUT"]
    outputs = [port for port in signals if directions[port] == "OUTPUT"]
    if set(functions) != set(outputs):
        raise InputError(f"{name}: functions are given for {sorted(functions)}, outputs are {outputs}")
    lines = [header, "`timescale 1ns/1ps", "`celldefine", f"module {name} ({', '.join(signals)});"]
    lines += [f"  input {port};" for port in inputs]
    lines += [f"  output {port};" for port in outputs]
    states = [ff["state"] for ff in storage]
    if states:
        lines.append(f"  reg {', '.join(states)};")
    blocks = {}
    for number, ff in enumerate(storage):
        clock, clear = ff["clocked_on"], ff["clear"].replace(" ", "")
        clear_pin = clear.lstrip("!")
        if clock not in inputs or clear_pin not in inputs or not re.fullmatch(r"!?\w+", clear):
            raise InputError(f"{name}: clocked_on {clock!r} and clear {clear!r} must name inputs")
        if ff["state"] in signals or states.count(ff["state"]) > 1:
            raise InputError(f"{name}: state {ff['state']} is a port or is given twice")
        data = expression(ff["next_state"], inputs + states[:number], name)
        blocks.setdefault((clock, clear), []).append((ff["state"], data))
    for (clock, clear), assigned in blocks.items():
        low = clear.startswith("!")
        lines.append(f"  always @(posedge {clock} or {'negedge' if low else 'posedge'} {clear.lstrip('!')})")
        condition = f"{'!' if low else ''}{clear.lstrip('!')}"
        if len(assigned) == 1:
            state, data = assigned[0]
            lines += [f"    if ({condition}) {state} <= 1'b0;", f"    else {state} <= {data};"]
            continue
        lines.append(f"    if ({condition}) begin")
        lines += [f"      {state} <= 1'b0;" for state, _ in assigned]
        lines.append("    end else begin")
        lines += [f"      {state} <= {data};" for state, data in assigned]
        lines.append("    end")
    for port in outputs:
        lines.append(f"  assign {port} = {expression(functions[port], inputs + states, name)};")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


# specify blocks from the typical Liberty
