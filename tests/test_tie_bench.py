import re
from decimal import Decimal
from pathlib import Path

import pytest

from yarrow_deck import liberty
from yarrow_deck.errors import CheckFailed, InputError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/tie"
DECK = ROOT / "benches/tie_hv.sp"
SLOW = ROOT / "lib/yarrow_hv_slow.lib"
LOAD, LOAD_PIN = "inv_hv_1", "A"
TIES = {"tiehi_hv": "HI", "tielo_hv": "LO"}


def ports(cell: str) -> list:
    text = (ROOT / f"cdl/{cell}.cdl").read_text()
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text)
    if not match:
        raise InputError(f"cdl/{cell}.cdl defines no subcircuit {cell}")
    return match[1].split()


def instances(text: str):
    """(name, {port: net}, cell) of each subcircuit instance of the deck's circuit."""
    lines = text.split("\n")[1:]
    joined = []
    for line in lines:
        line = line.strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    control = False
    for line in joined:
        first = line.split()[0].lower()
        control = first == ".control" or control and first != ".endc"
        if control or first[0] != "x":
            continue
        words = [word for word in line.split() if "=" not in word]
        name, nets, cell = words[0], words[1:-1], words[-1]
        if cell not in (LOAD, *TIES):
            continue
        names = ports(cell)
        if len(nets) != len(names):
            raise InputError(f"{name} gives {len(nets)} nets to the {len(names)} ports of {cell}")
        yield name, dict(zip(names, nets)), cell


def loads(path) -> dict:
    """{tie cell: how many inv_hv_1 inputs its output drives} in the deck."""
    found = list(instances(Path(path).read_text()))
    outputs = {}
    for tie, pin in TIES.items():
        placed = [nets[pin] for _, nets, cell in found if cell == tie]
        if len(placed) != 1:
            raise InputError(f"{path} places {tie} {len(placed)} times, not once")
        outputs[tie] = placed[0].lower()
    if len(set(outputs.values())) != len(outputs):
        raise InputError(f"{path} joins the tie outputs on one net")
    return {tie: sum(nets[LOAD_PIN].lower() == net for _, nets, cell in found if cell == LOAD)
            for tie, net in outputs.items()}


def pin_figure(library, cell: str, pin: str, name: str) -> Decimal:
    cells = liberty.cells(library)
    if cell not in cells:
        raise InputError(f"{library.path}: no cell {cell}")
    pins = liberty.pins(cells[cell])
    if pin not in pins:
        raise InputError(f"{library.path}: {cell} has no pin {pin}")
    if liberty.required(pins[pin], name) <= 0:
        raise InputError(f"{pins[pin].where}: {name} of {cell} {pin} is not positive")
    # the decimal text, so that a load that fills the limit to its last digit is not lost to rounding
    return Decimal(pins[pin].value(name))


def check_count(count: int, path, tie: str) -> None:
    """Fails unless count inputs of inv_hv_1 are the most within the tie's max_capacitance."""
    library = liberty.read(path)
    capacitance = pin_figure(library, LOAD, LOAD_PIN, "capacitance")
    limit = pin_figure(library, tie, TIES[tie], "max_capacitance")
    if not count * capacitance <= limit < (count + 1) * capacitance:
        raise CheckFailed(f"{tie}: {count} x {capacitance} pF against max_capacitance {limit} pF, "
                          f"where {int(limit // capacitance)} is the most")


def variant(tmp_path, edits) -> Path:
    """The case library with each (cell, old, new) made inside that cell's group."""
    text = (CASES / "ties.lib").read_text()
    for cell, old, new in edits:
        start = text.index(f"cell ({cell})")
        end = text.find("cell (", start + 1)
        at = text.find(old, start, end if end >= 0 else len(text))
        assert at >= 0, f"no {old!r} in {cell}"
        text = text[:at] + new + text[at + len(old):]
    path = tmp_path / "case.lib"
    path.write_text(text)
    return path


# the bench

@pytest.mark.parametrize("tie", TIES)
def test_bench_fills_each_tie_to_its_max_capacitance_at_slow(tie):
    assert SLOW.is_file(), f"no {SLOW}"
    check_count(loads(DECK)[tie], SLOW, tie)


def test_bench_loads_by_hand():
    assert loads(DECK) == {"tiehi_hv": 33, "tielo_hv": 33}


# count check

@pytest.mark.parametrize("tie", TIES)
@pytest.mark.parametrize("count, fits", [(32, False), (33, True), (34, False)], ids=["too_few", "most", "too_many"])
def test_count_one_either_side(tie, count, fits):
    # 0.2 / 0.00599095 = 33.38
    if fits:
        check_count(count, CASES / "ties.lib", tie)
    else:
        with pytest.raises(CheckFailed, match="33 is the most"):
            check_count(count, CASES / "ties.lib", tie)


@pytest.mark.parametrize("limit, most", [("0.2", 50), ("0.199999", 49)], ids=["filled", "just_under"])
@pytest.mark.parametrize("tie", TIES)
def test_count_at_an_exact_fill_and_just_past_it(tmp_path, tie, limit, most):
    path = variant(tmp_path, [(LOAD, "0.00599095", "0.004"), (tie, "0.2;", f"{limit};")])
    check_count(most, path, tie)
    for count in (most - 1, most + 1):
        with pytest.raises(CheckFailed):
            check_count(count, path, tie)


@pytest.mark.parametrize("high, low", [("0.2", "0.1"), ("0.1", "0.2")], ids=["hi_larger", "lo_larger"])
def test_count_takes_each_tie_its_own_limit(tmp_path, high, low):
    path = variant(tmp_path, [("tiehi_hv", "0.2;", f"{high};"), ("tielo_hv", "0.2;", f"{low};")])
    most = {"0.2": 33, "0.1": 16}
    check_count(most[high], path, "tiehi_hv")
    check_count(most[low], path, "tielo_hv")
    with pytest.raises(CheckFailed):
        check_count(most[low], path, "tiehi_hv")
    with pytest.raises(CheckFailed):
        check_count(most[high], path, "tielo_hv")


@pytest.mark.parametrize("old, new, message", [
    ("pin (A)", "pin (B)", "inv_hv_1 has no pin A"),
    ("cell (inv_hv_1)", "cell (inv_hv_2)", "no cell inv_hv_1"),
    ("      capacitance : 0.00599095;\n", "", "pin A has no capacitance"),
    ("0.00599095", "0.0059909x", "not a number"),
    ("0.00599095", "0", "not positive"),
], ids=["no_pin", "no_cell", "no_capacitance", "capacitance_garbled", "capacitance_zero"])
@pytest.mark.parametrize("tie", TIES)
def test_count_refuses_a_missing_or_garbled_load(tmp_path, tie, old, new, message):
    path = variant(tmp_path, [(LOAD, old, new)])
    with pytest.raises(InputError, match=message):
        check_count(33, path, tie)


@pytest.mark.parametrize("edit, message", [
    (("      max_capacitance : 0.2;\n", ""), "has no max_capacitance"),
    (("pin ({pin})", "pin (Z)"), "has no pin"),
    (("0.2;", "0.2x;"), "not a number"),
    (("0.2;", "-0.2;"), "not positive"),
    (("cell ({tie})", "cell (tie_hv)"), "no cell"),
], ids=["no_max_capacitance", "no_pin", "garbled", "negative", "no_cell"])
@pytest.mark.parametrize("tie", TIES)
def test_count_refuses_a_missing_or_garbled_tie(tmp_path, tie, edit, message):
    old, new = (part.format(tie=tie, pin=TIES[tie]) for part in edit)
    path = variant(tmp_path, [(tie, old, new)])
    with pytest.raises(InputError, match=message):
        check_count(33, path, tie)
    (other,) = set(TIES) - {tie}
    check_count(33, path, other)


def test_count_refuses_an_unreadable_liberty(tmp_path):
    path = variant(tmp_path, [("tielo_hv", "0.2;", "0.2")])
    for tie in TIES:
        with pytest.raises(InputError, match="line"):
            check_count(33, path, tie)


def test_count_refuses_a_missing_liberty(tmp_path):
    with pytest.raises(InputError, match="cannot read"):
        check_count(33, tmp_path / "none.lib", "tiehi_hv")


# deck reading

DECK_CASE = """tie loads by hand
xtiehi hi vdd 0 tiehi_hv
xtielo lo vdd 0 tielo_hv
* xhi9 hi yhi9 vdd 0 inv_hv_1
xhi1 hi yhi1 vdd 0 inv_hv_1
xhi2 hi
+ yhi2 vdd 0 inv_hv_1
xlo1 lo ylo1 vdd 0 inv_hv_1
xback a hi vdd 0 inv_hv_1
xother b c vdd 0 inv_hv_1
.control
xlo2 lo ylo2 vdd 0 inv_hv_1
.endc
"""


def test_loads_count_only_inputs_on_each_output(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text(DECK_CASE)
    assert loads(path) == {"tiehi_hv": 2, "tielo_hv": 1}


@pytest.mark.parametrize("old, new, message", [
    ("xtielo lo vdd 0 tielo_hv\n", "", "places tielo_hv 0 times"),
    ("xtiehi hi vdd 0 tiehi_hv\n", "xtiehi hi vdd 0 tiehi_hv\nxtiehi2 hi vdd 0 tiehi_hv\n", "places tiehi_hv 2 times"),
    ("xtielo lo vdd 0 tielo_hv", "xtielo hi vdd 0 tielo_hv", "one net"),
    ("xhi1 hi yhi1 vdd 0 inv_hv_1", "xhi1 hi yhi1 vdd inv_hv_1", "3 nets to the 4 ports"),
], ids=["no_tielo", "tiehi_twice", "outputs_joined", "short_instance"])
def test_loads_refuse_a_garbled_deck(tmp_path, old, new, message):
    assert old in DECK_CASE
    path = tmp_path / "deck.sp"
    path.write_text(DECK_CASE.replace(old, new, 1))
    with pytest.raises(InputError, match=message):
        loads(path)


def test_loads_refuse_a_missing_deck(tmp_path):
    with pytest.raises(OSError):
        loads(tmp_path / "none.sp")
