import ast
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from yarrow_deck import cells, liberty
from yarrow_deck.characterise import combinational, command, ngspice, search, sequential, settings
from yarrow_deck.characterise import liberty as writer
from yarrow_deck.errors import CheckFailed, InputError

ROOT = Path(__file__).resolve().parent.parent
SETTINGS = ROOT / "cells/characterisation.toml"
LIMITS = ROOT / "signoff/yarrow_hv.limits.toml"
CANNED = ROOT / "tests/cases/characterise"


def settings_edited(tmp_path, old, new):
    text = SETTINGS.read_text()
    assert old in text
    path = tmp_path / "characterisation.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# result lines
def test_parse_reads_results():
    text = "noise\nyd p0_0 1.0E-10 2.5e-10 -3\nyd leak0 -1.3e-13\n"
    assert ngspice.parse(0, text, 2, "run") == {"p0_0": [1e-10, 2.5e-10, -3.0], "leak0": [-1.3e-13]}


@pytest.mark.parametrize("text, message", [
    ("yd p0_0 1.0\nError: measure  tout  when(WHEN) : out of interval\n", "out of interval"),
    ("yd p0_0 1.0\n meas tran tout when v(y)=1.65 fall=1 failed!\n", "failed"),
    ("yd p0_0 1.0 \n", "1 results, 2 expected"),
    ("yd p0_0 1.0\nyd p0_1 \n", "cannot read"),
    ("yd p0_0 1.0\nyd p0_1 1.0 abc\n", "cannot read"),
    ("yd p0_0 1.0\nyd p0_1 nan\n", "nan"),
    ("yd p0_0 1.0\nyd p0_0 2.0\n", "given twice"),
    ("", "0 results"),
])
def test_parse_refuses_failed_or_garbled_runs(text, message):
    with pytest.raises(CheckFailed, match=message):
        ngspice.parse(0, text, 2, "run")


def test_parse_refuses_a_nonzero_exit():
    with pytest.raises(CheckFailed, match="exited 1"):
        ngspice.parse(1, "yd a 1\nyd b 2\n", 2, "run")


# settings and corners
def test_settings_load():
    values = settings.settings(SETTINGS)
    assert values["slews"][-1] == values["max_transition"]
    assert values["loads"] == 7 and len(values["slews"]) == 7


@pytest.mark.parametrize("old, new, message", [
    ("[runs_per_cell]\nvalue = 16", "[runs_per_cell]\nvalue = 1", "at least 2"),
    ("value = [0.025, 0.05, 0.1,", "value = [0.05, 0.025, 0.1,", "rise strictly"),
    ("value = [0.025, 0.05, 0.1,", "value = [0.025, 0.025, 0.1,", "rise strictly"),
    ("value = [0.025, 0.05, 0.1,", "value = [-0.025, 0.05, 0.1,", "rise strictly"),
    ("0.8, 1.6]", "0.8, 1.5]", "last slew"),
    ("[loads]\nvalue = 7", "[loads]\nvalue = \"7\"", "loads must be"),
    ("[max_step]\nvalue = 10\n", "[max_step]\n", "no value for max_step"),
    ("[settle]", "[sette]", "no value for settle"),
    ("[start]\nvalue = 0.1", "[start]\nvalue = 0.1\n[[nonsense", "not valid TOML"),
    ("value = [0.05, 0.4, 1.6]", "value = [0.4, 0.05, 1.6]", "constraint_slews must rise"),
    ("value = [-2.0, 2.0]", "value = [2.0, -2.0]", "first_bracket must be two rising"),
    ("value = [-2.0, 2.0]", "value = [-2.0]", "first_bracket must be two rising"),
    ("[resolution]\nvalue = 1\n", "[resolution]\nvalue = 0\n", "resolution must be positive"),
    ("[neighbour_bracket]\nvalue = 20", "[neighbour_bracket]\nvalue = 1", "under neighbour_bracket"),
    ("[trials_per_point]\nvalue = 30", "[trials_per_point]\nvalue = 2", "out of range"),
    ("[widenings]\nvalue = 8", "[widenings]\nvalue = -1", "out of range"),
    ("[pulse_margin]\nvalue = 0.1", "[pulse_margin]\nvalue = -0.001", "out of range"),
    ("[edge_margin]\nvalue = 0.1", "[edge_margin]\nvalue = -0.001", "out of range"),
    ("[tie_max_capacitance]\nvalue = 0.2\n", "[tie_max_capacitance]\n", "no value for tie_max_capacitance"),
    ("[tie_max_capacitance]\nvalue = 0.2", "[tie_max_capacitance]\nvalue = 0", "out of range"),
    ("[tie_max_capacitance]\nvalue = 0.2", "[tie_max_capacitance]\nvalue = -0.2", "out of range"),
    ("[tie_max_capacitance]\nvalue = 0.2", "[tie_max_capacitance]\nvalue = \"0.2\"", "must be a float"),
    ("[leakage_floor]\nvalue = 0.001\n", "[leakage_floor]\n", "no value for leakage_floor"),
    ("[leakage_floor]\nvalue = 0.001", "[leakage_floor]\nvalue = 0", "out of range"),
    ("[leakage_floor]\nvalue = 0.001", "[leakage_floor]\nvalue = -0.001", "out of range"),
])
def test_settings_refused(tmp_path, old, new, message):
    with pytest.raises(InputError, match=message):
        settings.settings(settings_edited(tmp_path, old, new))


@pytest.mark.parametrize("old, new, key", [
    ("[tie_max_capacitance]\nvalue = 0.2", "[tie_max_capacitance]\nvalue = 1e-9", "tie_max_capacitance"),
    ("[leakage_floor]\nvalue = 0.001", "[leakage_floor]\nvalue = 1e-9", "leakage_floor"),
])
def test_settings_take_a_small_positive_limit(tmp_path, old, new, key):
    assert settings.settings(settings_edited(tmp_path, old, new))[key] == 1e-9


def test_settings_missing_file(tmp_path):
    with pytest.raises(InputError, match="cannot read"):
        settings.settings(tmp_path / "none.toml")


def test_corners_of_the_locked_limits():
    found = settings.corners(LIMITS)
    assert [(c.name, c.process, c.vdd, c.temp) for c in found] == [("typ", "tt", 3.3, 25), ("slow", "ss", 3.0, 125)]


def test_corner_without_vdd_refused(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(InputError, match="needs name, process, vdd and temp"):
        settings.corners(path)
    path.write_text('kind = "cells"\n')
    with pytest.raises(InputError, match="no corners"):
        settings.corners(path)


# arcs from the function
def test_arcs_of_an_inverter_and_a_buffer():
    (arc,) = combinational.arcs("inv", ["A"], ["Y"], {"Y": "!A"})
    assert (arc.pin, arc.output, arc.sense, arc.states) == ("A", "Y", "negative_unate", ((),))
    assert arc.input_edge("rise") == "fall"
    (arc,) = combinational.arcs("buf", ["A"], ["X"], {"X": "A"})
    assert arc.sense == "positive_unate" and arc.input_edge("rise") == "rise"


def test_arcs_of_a_nand_and_a_nor_take_the_enabling_side_state():
    first, second = combinational.arcs("nand", ["A", "B"], ["Y"], {"Y": "!(A & B)"})
    assert (first.pin, first.states) == ("A", ((("B", 1),),))
    assert (second.pin, second.states) == ("B", ((("A", 1),),))
    first, _ = combinational.arcs("nor", ["A", "B"], ["Y"], {"Y": "!(A | B)"})
    assert first.states == ((("B", 0),),)


def test_arcs_of_a_majority_gate_list_every_side_state():
    arcs_found = combinational.arcs("maj", ["A", "B", "C"], ["Y"], {"Y": "(A & B) | (A & C) | (B & C)"})
    assert arcs_found[0].states == ((("B", 0), ("C", 1)), (("B", 1), ("C", 0)))


def test_arcs_refuse_a_binate_function():
    with pytest.raises(InputError, match="not unate"):
        combinational.arcs("xor", ["A", "B"], ["Y"], {"Y": "A ^ B"})


# worst over side states
def test_worst_takes_each_greatest_entry_in_both_orders():
    low = combinational.Tables([[1.0, 5.0]], [[2.0, 1.0]], [[3.0, -1.0]])
    high = combinational.Tables([[2.0, 4.0]], [[1.0, 3.0]], [[-3.0, 0.5]])
    for parts in ([low, high], [high, low]):
        merged = combinational._worst(parts)
        assert merged.delay == [[2.0, 5.0]]
        assert merged.transition == [[2.0, 3.0]]
        assert merged.energy == [[3.0, 0.5]]


# settling
def test_settled_just_inside_and_just_past_the_limit():
    assert combinational.settled([0.065, 3.3 - 0.065], 3.3, 0.02)
    assert not combinational.settled([0.067], 3.3, 0.02)
    assert not combinational.settled([3.3 - 0.067], 3.3, 0.02)
    assert not combinational.settled([1.65], 3.3, 0.02)


# static runs and tie cells, on canned results
class Canned:
    """Stand-in for the ngspice runner: every run returns the same results."""

    def __init__(self, results):
        self.results = results
        self.runs = []

    def header(self, title, corner, netlist):
        return [f"* {title}"]

    def run(self, key, name, deck, expected):
        self.runs.append(name)
        assert len(self.results) == expected, f"{name}: {len(self.results)} canned results, {expected} expected"
        return self.results


def canned_cell(name, functions, results):
    values = settings.settings(SETTINGS)
    corner = settings.corners(LIMITS)[0]
    spec = cells.CellSpec(name, "logic", functions=functions)
    return combinational.Cell(spec, corner, values, Canned(results), CANNED, CANNED, CANNED)


def vdd_current(power, vdd=3.3):
    """The VDD current in A of an operating point that leaks power in pW."""
    return -power / vdd * 1e-12


def inverter_results(power):
    # 10 fF on each edge, Y low with A high and high with A low
    return {"leak0": [vdd_current(power), 3.3], "leak1": [vdd_current(5.0), 0.0],
            "cap_A": [-0.01e-12 * 3.3, 0.01e-12 * 3.3, 0.0, 3.3]}


@pytest.mark.parametrize("share, written", [(-0.9, 0.0), (0.9, 0.0), (1.1, 1.1)])
def test_leakage_floor_just_under_and_over(share, written):
    floor = settings.settings(SETTINGS)["leakage_floor"]
    cell = canned_cell("inv", {"Y": "!A"}, inverter_results(share * floor))
    cell.static()
    (low, power), high = cell.figures.leakage
    assert low == "!A" and power == pytest.approx(written * floor, rel=1e-9)
    assert high == ("A", pytest.approx(5.0))
    assert cell.figures.capacitance["A"] == pytest.approx((0.01, 0.01))


def test_leakage_past_the_floor_below_zero_fails():
    floor = settings.settings(SETTINGS)["leakage_floor"]
    cell = canned_cell("inv", {"Y": "!A"}, inverter_results(-1.1 * floor))
    with pytest.raises(CheckFailed, match="VDD takes in 0.0011 pW in state 0"):
        cell.static()


@pytest.mark.parametrize("function", ["1", "0"], ids=["tiehi", "tielo"])
@pytest.mark.parametrize("where, good", [("inside", True), ("past", False), ("wrong_rail", False)])
def test_tie_output_against_its_rail(function, where, good):
    values = settings.settings(SETTINGS)
    vdd, settle = 3.3, values["settle"]
    high = function == "1"
    edge = vdd * (1 - settle) if high else vdd * settle
    toward_rail = 0.001 if high else -0.001
    level = {"inside": edge + toward_rail, "past": edge - toward_rail, "wrong_rail": 0.0 if high else vdd}[where]
    cell = canned_cell("tie", {"HI": function}, {"leak0": [vdd_current(0.5), level]})
    if good:
        cell.static()
        assert cell.figures.leakage == [("", pytest.approx(0.5))]
    else:
        with pytest.raises(CheckFailed, match="HI rests at"):
            cell.static()


@pytest.mark.parametrize("functions, message", [
    ({"HI": "!0"}, "function '!0', not 0 or 1"),
    ({"HI": "A"}, "names A, not an input"),
    ({"HI": " "}, "empty function"),
], ids=["not_0_or_1", "names_a_pin", "empty"])
def test_tie_refuses_a_function_other_than_0_or_1(functions, message):
    cell = canned_cell("tie", functions, {"leak0": [vdd_current(0.5), 3.3]})
    with pytest.raises(InputError, match=message):
        cell.static()


def test_tie_refuses_a_missing_output_level():
    cell = canned_cell("tie", {"HI": "1"}, {"leak0": [vdd_current(0.5)]})
    with pytest.raises(CheckFailed, match="HI"):
        cell.static()


@pytest.mark.parametrize("power, written", [(0.5, 0.5), (-0.0009, 0.0)], ids=["leaks", "under_the_floor"])
def test_tie_figures_and_their_liberty(tmp_path, power, written):
    values = settings.settings(SETTINGS)
    corner = settings.corners(LIMITS)[0]
    cell = canned_cell("tie", {"HI": "1"}, {"leak0": [vdd_current(power), 3.3]})
    figures = cell.characterise()
    assert cell.runner.runs == ["tie.typ.static"]
    assert figures.arcs == [] and figures.tables == {} and figures.loads == {}
    assert figures.max_capacitance == {"HI": values["tie_max_capacitance"]}
    assert figures.leakage == [("", pytest.approx(written))]

    path = tmp_path / "tie.lib"
    path.write_text(writer.text(corner, values, [figures], "cells"))
    assert "when" not in path.read_text()
    tie = liberty.cells(liberty.read(path))["tie"]
    assert liberty.number(tie, "cell_leakage_power") == pytest.approx(written)
    assert not tie.subgroups("leakage_power")
    pins = liberty.pins(tie)
    assert list(pins) == ["HI"]
    assert pins["HI"].value("direction") == "output"
    assert pins["HI"].value("function") == "1"
    assert liberty.number(pins["HI"], "max_capacitance") == values["tie_max_capacitance"]
    assert liberty.timings(pins["HI"]) == [] and not pins["HI"].subgroups("internal_power")


# max_capacitance search
def linear(slopes, offset=0.05e-9):
    calls = []

    def measure(loads):
        calls.append(loads)
        return {curve: [offset + slopes[curve] * load for load in loads[curve]] for curve in loads}
    return measure, calls


def test_search_finds_each_curve_and_counts_its_rounds():
    measure, calls = linear({0: 4e3, 1: 2e3})
    found = search.search(measure, {0: [1e-14, 1e-13], 1: [1e-14, 1e-13]}, 1.6e-9, 0.005, 2, "cell")
    assert len(calls) == 2
    assert found[0][0] == pytest.approx((1.6e-9 - 0.05e-9) / 4e3)
    assert found[1][0] == pytest.approx((1.6e-9 - 0.05e-9) / 2e3)
    assert found[0][1] == pytest.approx(4e3) and found[0][2] == pytest.approx(0.05e-9)


def test_search_in_both_orders_of_curves():
    measure, _ = linear({0: 2e3, 1: 4e3})
    found = search.search(measure, {0: [1e-14, 1e-13], 1: [1e-14, 1e-13]}, 1.6e-9, 0.005, 2, "cell")
    assert found[1][0] < found[0][0]


def test_search_one_round_short_fails():
    measure, _ = linear({0: 4e3})
    with pytest.raises(CheckFailed, match="did not converge in 1 runs"):
        search.search(measure, {0: [1e-14, 1e-13]}, 1.6e-9, 0.005, 1, "cell")


def test_search_stops_on_a_curve_within_tolerance_at_its_edge():
    target = 1.6e-9
    just_in = target * 1.004
    just_out = target * 1.006
    found = search.search(lambda loads: {0: [0.8e-9, just_in]}, {0: [1.0, 2.0]}, target, 0.005, 1, "cell")
    assert 0 in found
    with pytest.raises(CheckFailed, match="did not converge"):
        search.search(lambda loads: {0: [0.8e-9, just_out]}, {0: [1.0, 2.0]}, target, 0.005, 1, "cell")


def test_search_refuses_a_flat_or_falling_curve():
    with pytest.raises(CheckFailed, match="does not move"):
        search.search(lambda loads: {0: [1e-9, 1e-9]}, {0: [1e-14, 1e-13]}, 1.6e-9, 0.005, 3, "cell")
    with pytest.raises(CheckFailed, match="no positive load"):
        search.search(lambda loads: {0: [1e-9, 0.5e-9]}, {0: [1e-14, 1e-13]}, 1.6e-9, 0.005, 3, "cell")


# runner limits and failures
def test_runner_stops_past_its_count_and_on_a_broken_deck(tmp_path):
    runner = ngspice.Runner(tmp_path / "runs", 1, 2)
    deck = "* count\nr1 a 0 1k\n.control\nop\necho \"yd one 1\"\n.endc\n.end\n"
    assert runner.run(("cell", "typ"), "first", deck, 1) == {"one": [1.0]}
    assert runner.run(("cell", "typ"), "second", deck, 1) == {"one": [1.0]}
    with pytest.raises(CheckFailed, match="more than 2 ngspice runs"):
        runner.run(("cell", "typ"), "third", deck, 1)
    assert runner.run(("cell", "slow"), "other", deck, 1) == {"one": [1.0]}
    broken = "* broken\nr1 a 0 {undefined_parameter}\n.control\nop\necho \"yd one 1\"\n.endc\n.end\n"
    with pytest.raises(CheckFailed):
        runner.run(("broken", "typ"), "broken", broken, 1)


def test_runner_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(InputError, match="PDK_ROOT"):
        ngspice.Runner(tmp_path / "runs", 1, 2)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(InputError, match="no ngspice set-up"):
        ngspice.Runner(tmp_path / "runs", 1, 2)


# liberty text
def test_liberty_header_states_thresholds_and_time_step():
    values = settings.settings(SETTINGS)
    corner = settings.corners(LIMITS)[0]
    text = writer.text(corner, values, [], "cells")
    for name in ("input_threshold_pct_rise : 50", "output_threshold_pct_fall : 50",
                 "slew_lower_threshold_pct_rise : 20", "slew_upper_threshold_pct_fall : 80",
                 "nom_voltage : 3.3", "nom_temperature : 25", "default_max_transition : 1.6"):
        assert name in text
    assert "largest time step is 10 ps in the delay, slew, energy and capacitance runs" in text
    assert "50 ps in the flip-flops' constraint, pulse width and max_capacitance runs" in text
    assert "straight ramp" in text


# committed liberty
def committed(corner):
    return (ROOT / "lib" / f"yarrow_hv_{corner}.lib").read_text()


def pin_value(text, name):
    match = re.search(rf"{name} : ([\d.eE+-]+);", text)
    assert match, name
    return float(match.group(1))


def test_max_capacitance_against_a_second_simulation(tmp_path):
    """inv_hv_1 at typ, driven at max_transition into its max_capacitance, by a bench apart from the characteriser."""
    text = committed("typ")
    cell = text[text.index("cell (inv_hv_1)"):]
    load = pin_value(cell, "max_capacitance")
    slew = pin_value(text, "default_max_transition")
    netlist = ROOT / "build/extracted/inv_hv_1.spice"
    assert netlist.is_file(), "run make first: signoff extract writes the netlist"
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
    shutil.copy(models / ".spiceinit", tmp_path / ".spiceinit")
    ramp = slew / 0.6
    (tmp_path / "bench.sp").write_text(f"""* inv_hv_1 at max_capacitance
.lib {models}/models/cornerMOShv.lib mos_tt
.temp 25
.include "{netlist}"
x1 a y vdd vss inv_hv_1
vdd vdd 0 3.3
vss vss 0 0
va a 0 pwl(0 0 1n 0 {1 + ramp}n 3.3 20n 3.3 {20 + ramp}n 0)
cl y 0 {load}p
.control
set num_threads=1
tran 1p 40n 0 5p
meas tran fall_low when v(y)=0.66 fall=1
meas tran fall_high when v(y)=2.64 fall=1
meas tran rise_low when v(y)=0.66 rise=1
meas tran rise_high when v(y)=2.64 rise=1
echo "slews $&fall_low $&fall_high $&rise_low $&rise_high"
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    line = next(line for line in result.stdout.splitlines() if line.startswith("slews "))
    fall_low, fall_high, rise_low, rise_high = (float(word) for word in line.split()[1:])
    fall, rise = (fall_low - fall_high) * 1e9, (rise_high - rise_low) * 1e9
    assert max(fall, rise) == pytest.approx(slew, rel=0.02)
    assert max(fall, rise) <= slew * 1.005


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_committed_tie_cells_read_back(corner):
    values = settings.settings(SETTINGS)
    found = liberty.cells(liberty.read(ROOT / "lib" / f"yarrow_hv_{corner}.lib"))
    for name, port, function in (("tiehi_hv", "HI", "1"), ("tielo_hv", "LO", "0")):
        assert name in sorted(found), f"no {name} in lib/yarrow_hv_{corner}.lib"
        pins = liberty.pins(found[name])
        assert list(pins) == [port]
        assert pins[port].value("function") == function
        assert liberty.number(pins[port], "max_capacitance") == values["tie_max_capacitance"]
        assert liberty.timings(pins[port]) == [] and not pins[port].subgroups("internal_power")
        assert not found[name].subgroups("leakage_power")
        assert liberty.number(found[name], "cell_leakage_power") >= 0


# liberty of a cell with two ffs
def sync_figures(values):
    slews, count = values["slews"], values["loads"]
    loads = [0.005 * 2 ** k for k in range(count)]
    rows = [[(0.5 + slew + load, 0.1 + load) for load in loads] for slew in slews]
    grid = [[0.1 * (i + j) for j in range(3)] for i in range(3)]
    figures = combinational.Figures("rstsync_hv", "composed", 199.987, ("CLK", "RESET_B", "RST_B", "VDD", "VSS"),
                                   {"CLK": "INPUT", "RESET_B": "INPUT", "RST_B": "OUTPUT"}, {"RST_B": "IQ2"})
    figures.capacitance = {"CLK": (0.009, 0.0092), "RESET_B": (0.016, 0.017)}
    figures.leakage = [("CLK&RESET_B", 8.0), ("!CLK&RESET_B", 7.0), ("CLK&!RESET_B", 6.0), ("!CLK&!RESET_B", 5.0)]
    figures.max_capacitance = {"RST_B": loads[-1]}
    figures.loads = {"RST_B": loads}
    figures.storage = {"clock": "CLK", "clear": "RESET_B", "data": [], "functions": {"RST_B": "IQ2"},
                       "ff": ({"state": "IQ1", "clocked_on": "CLK", "next_state": "1", "clear": "!RESET_B"},
                              {"state": "IQ2", "clocked_on": "CLK", "next_state": "IQ1", "clear": "!RESET_B"})}
    figures.sequential = sequential.Figures(
        delays={("clock", "RST_B", "rise"): rows, ("clear", "RST_B", "fall"): rows,
                ("clock", "energy", "RST_B", "rise"): [[0.6] * count for _ in slews]},
        constraints={"recovery": grid, "removal": grid},
        pulses={"clock_high": 0.21, "clock_low": 0.2, "clear_low": 0.19},
        clock_energy={"rise": [0.25] * len(slews), "fall": [0.3] * len(slews)})
    return figures


def test_liberty_of_two_ffs_writes_only_the_measured_edges(tmp_path):
    values = settings.settings(SETTINGS)
    corner = settings.corners(LIMITS)[0]
    path = tmp_path / "sync.lib"
    path.write_text(writer.text(corner, values, [sync_figures(values)], "cells"))
    cell = liberty.cells(liberty.read(path))["rstsync_hv"]
    groups = cell.subgroups("ff")
    assert [group.args for group in groups] == [("IQ1", "IQ1N"), ("IQ2", "IQ2N")]
    assert [group.value("next_state") for group in groups] == ["1", "IQ1"]
    assert {group.value("clear") for group in groups} == {"!RESET_B"}
    pins = liberty.pins(cell)
    assert pins["RST_B"].value("function") == "IQ2"
    clock, clear = liberty.timings(pins["RST_B"])
    assert (clock.type, clear.type, clear.sense) == ("rising_edge", "clear", "positive_unate")
    assert [group.kind for group in clock.group.groups] == ["cell_rise", "rise_transition"]
    assert [group.kind for group in clear.group.groups] == ["cell_fall", "fall_transition"]
    power, = pins["RST_B"].subgroups("internal_power")
    assert [group.kind for group in power.groups] == ["rise_power"]
    assert [timing.type for timing in liberty.timings(pins["RESET_B"])] == ["recovery_rising", "removal_rising"]
    assert "setup_rising" not in path.read_text()


def test_liberty_of_two_ffs_refuses_a_pin_it_does_not_know(tmp_path):
    values = settings.settings(SETTINGS)
    figures = sync_figures(values)
    figures.ports = figures.ports[:2] + ("EN",) + figures.ports[2:]
    figures.directions["EN"] = "INPUT"
    with pytest.raises(InputError, match="pin EN is not the clock, clear, data or an output"):
        writer.text(settings.corners(LIMITS)[0], values, [figures], "cells")


def test_run_of_one_cell_leaves_the_other_models_alone(tmp_path):
    verilog_dir = tmp_path / "verilog"
    verilog_dir.mkdir()
    for path in (ROOT / "build/verilog").glob("*.v"):
        shutil.copy(path, verilog_dir)
    before = (verilog_dir / "dfrbp_hv_1.v").read_text()
    status = command.main(["--out", str(tmp_path), "--workers", "2", "--extracted", str(ROOT / "build/extracted"),
                                "--lef", str(ROOT / "build/lef"), "--library", str(ROOT / "cells/library.toml"),
                                "--settings", str(SETTINGS), "--limits", str(ROOT / "signoff/yarrow_hv.limits.toml"),
                                "--cdl", str(ROOT / "cdl"), "inv_hv_1"])
    assert status == 0
    assert (verilog_dir / "dfrbp_hv_1.v").read_text() == before
    assert "specify" in (verilog_dir / "inv_hv_1.v").read_text()
    assert "cell (dfrbp_hv_1)" not in (tmp_path / "lib/yarrow_hv_typ.lib").read_text()


# the package's imports
def package_imports(folder):
    """Each module of the package and the modules of the same package that it imports."""
    modules = {path.stem for path in folder.glob("*.py")}
    graph = {}
    for path in folder.glob("*.py"):
        names = set()
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.ImportFrom) and node.module == "yarrow_deck.characterise":
                names.update(alias.name for alias in node.names)
            elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("yarrow_deck.characterise."):
                names.add(node.module.rsplit(".", 1)[1])
        graph[path.stem] = names & modules
    return graph


def circle(graph):
    """A list of modules that import each other round, or None."""
    state = {}

    def visit(module, path):
        state[module] = "open"
        for other in sorted(graph.get(module, ())):
            if state.get(other) == "open":
                return path[path.index(other):] + [other]
            if other not in state:
                found = visit(other, path + [other])
                if found:
                    return found
        state[module] = "done"
        return None

    for module in sorted(graph):
        if module not in state:
            found = visit(module, [module])
            if found:
                return found
    return None


def test_the_characteriser_package_has_no_import_circle():
    graph = package_imports(ROOT / "yarrow_deck/characterise")
    assert {"settings", "ngspice", "stimulus", "search", "combinational", "sequential", "liberty", "specify",
            "command"} <= set(graph)
    assert circle(graph) is None, circle(graph)


@pytest.mark.parametrize("graph", [{"a": {"b"}, "b": {"c"}, "c": {"a"}}, {"c": {"b"}, "b": {"a"}, "a": {"c"}}])
def test_an_import_circle_is_found_in_either_order(graph):
    found = circle(graph)
    assert found and found[0] == found[-1] and set(found) == {"a", "b", "c"}
    assert circle({"a": {"b"}, "b": set(), "c": {"a", "b"}}) is None
