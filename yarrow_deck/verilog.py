import re

from yarrow_deck.errors import InputError

_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_]\w*)|(?P<op>[!&|^()]))")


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
        else:
            operator = match.group("op")
            out.append(operator if operator in "()" else "~" if operator == "!" else f" {operator} ")
        position = match.end()
    if not out:
        raise InputError(f"{where}: empty function")
    return "".join(out)


def module(name: str, ports, directions: dict, functions: dict, header: str) -> str:
    signals = [port for port in ports if port not in ("VDD", "VSS")]
    inputs = [port for port in signals if directions[port] == "INPUT"]
    outputs = [port for port in signals if directions[port] == "OUTPUT"]
    if set(functions) != set(outputs):
        raise InputError(f"{name}: functions are given for {sorted(functions)}, outputs are {outputs}")
    lines = [header, "`timescale 1ns/1ps", "`celldefine", f"module {name} ({', '.join(signals)});"]
    lines += [f"  input {port};" for port in inputs]
    lines += [f"  output {port};" for port in outputs]
    for port in outputs:
        lines.append(f"  assign {port} = {expression(functions[port], inputs, name)};")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)
