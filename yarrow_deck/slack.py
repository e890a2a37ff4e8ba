import re
from pathlib import Path

from yarrow_deck.errors import CheckFailed, InputError

CHECKS = ("setup", "hold")
LINE = re.compile(r"^(setup|hold) slack (\S+) ns$")
# OpenSTA reports a worst slack of 1e30 s where no path was timed
UNTIMED = 1e6


def read(path) -> dict:
    """The worst setup and hold slack (ns) that flow/block/sta.tcl prints last."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}; make block writes it") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(("setup slack", "hold slack")):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise InputError(f"{path}, line {number}: cannot read {line.strip()!r}")
        check, value = match.groups()
        try:
            slack = float(value)
        except ValueError:
            raise InputError(f"{path}, line {number}: {check} slack {value!r} is not a number") from None
        if not abs(slack) < UNTIMED:
            raise InputError(f"{path}, line {number}: {check} slack is {value}, so no path was timed")
        if check in found:
            raise InputError(f"{path}, line {number}: {check} slack given twice")
        found[check] = slack
    missing = [check for check in CHECKS if check not in found]
    if missing:
        raise InputError(f"{path}: no {missing[0]} slack line")
    return found


def check(slacks: dict) -> None:
    negative = [f"{name} {slacks[name]:.3f} ns" for name in CHECKS if slacks[name] < 0]
    if negative:
        raise CheckFailed(f"negative slack: {', '.join(negative)}")
