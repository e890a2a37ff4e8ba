import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/dicesync"
CDL = ROOT / "cdl/dicesync_hv_plain.cdl"
FC = 1e-15
VDD = 3.3


def load_bench():
    spec = importlib.util.spec_from_file_location("dicesync_bench", ROOT / "benches/dicesync_hv.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


# simulations need ngspice and the kit, and fail without them

@pytest.fixture(scope="module")
def kit():
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
    assert (models / ".spiceinit").is_file(), f"no {models / '.spiceinit'}"
    return models


@pytest.fixture(scope="module")
def header(kit, tmp_path_factory):
    path = tmp_path_factory.mktemp("header") / "header.spice"
    path.write_text(f".lib {kit}/models/cornerMOShv.lib mos_tt\n.temp 25\n.param vdd=3.3\n")
    return path


def simulatable(cdl: str) -> str:
    """The CDL with each device as an instance of the kit's subcircuit."""
    lines, devices = [], 0
    for line in cdl.splitlines():
        if line.startswith("*.PININFO"):
            continue
        if line.startswith("M"):
            words = line.split()
            other = [word for word in words if word.startswith(("ng=", "m=")) and word not in ("ng=1", "m=1")]
            assert not other, f"{words[0]} has {other}, which the conversion does not carry"
            line = "X" + " ".join(word for word in words if word not in ("ng=1", "m=1"))
            devices += 1
        lines.append(line)
    assert devices, "no device in the CDL"
    return "\n".join(lines) + "\n"


def patched(folder: Path) -> str:
    (folder / "cdl").mkdir(parents=True)
    shutil.copy(CDL, folder / "cdl")
    run = subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(CASES / "dice_broken.patch")],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    text = (folder / "cdl/dicesync_hv_plain.cdl").read_text()
    assert text != CDL.read_text()
    return text


# DICE property

@pytest.fixture(scope="module")
def single_flips(header, tmp_path_factory):
    """single_flips at typ of the cell as drawn and of a copy patched to lose the DICE property."""
    folder = tmp_path_factory.mktemp("dice")
    counts = {}
    for name, cdl in (("drawn", CDL.read_text()), ("broken", patched(folder / "patched"))):
        netlist = folder / f"{name}.spice"
        netlist.write_text(simulatable(cdl))
        cases = bench.singles()
        found = bench.strike(cases, [bench.CHARGE] * len(cases), VDD, header, netlist, folder / name, "singles")
        counts[name] = bench.single_flips(list(zip(cases, found)), VDD)
    return counts


def test_no_single_node_pulse_flips_the_cell_as_drawn(single_flips):
    assert single_flips["drawn"] == 0


def test_single_node_pulses_flip_a_cell_without_the_dice_property(single_flips):
    assert single_flips["broken"] > 0


# second simulation of the pulse's charge

@pytest.mark.parametrize("value", [0, 1])
def test_injected_current_integrates_to_the_stated_charge(header, tmp_path, value):
    netlist = tmp_path / "dice.spice"
    netlist.write_text(simulatable(CDL.read_text()))
    case = bench.Case(bench.DICE, "master", value, ("m0",))
    lines = bench.deck([(case, bench.CHARGE)], VDD, header, netlist).splitlines()

    # the source's current is taken through a 0 V source into the node it strikes
    sources = [index for index, line in enumerate(lines) if line.split()[:1] == ["g0_0"]]
    assert len(sources) == 1, "the deck has no single source g0_0"
    words = lines[sources[0]].split()
    assert words[1:3].count("x0.m0") == 1, lines[sources[0]]
    lines[sources[0]] = " ".join("probe" if word == "x0.m0" else word for word in words)
    lines.insert(sources[0] + 1, "vprobe x0.m0 probe 0")
    end = lines.index(".endc")
    lines[end:end] = [f"meas tran taken integ i(vprobe) from=0 to={bench.CHECK:.6g}", 'echo "measured taken $&taken"']

    text = bench.simulate("charge", "\n".join(lines) + "\n", tmp_path / "run")
    taken = bench.measured(text, ["taken"], "charge")["taken"]
    # a node at 1 loses the charge, a node at 0 gains it
    expected = bench.CHARGE if case.level("m0") else -bench.CHARGE
    assert abs(taken - expected) <= 0.02 * bench.CHARGE, f"{taken / FC:.4g} fC taken, {expected / FC:g} fC stated"


# bisection

def threshold_flips(thresholds: dict, calls: list):
    def flips(charges: dict) -> dict:
        calls.append(dict(charges))
        return {case: charge >= thresholds[case] for case, charge in charges.items()}
    return flips


def bisected(thresholds: dict, calls: list) -> dict:
    seen = {case: bench.CHARGE >= threshold for case, threshold in thresholds.items()}
    return bench.least_charges(threshold_flips(thresholds, calls), seen, bench.CHARGE)


def test_least_charge_is_found_within_one_percent_below_and_above_the_start():
    values = [0.37, 24.6, 31.25, 99.4, 100, 100.6, 163, 399.9, 400]
    thresholds = {f"case{index}": value * FC for index, value in enumerate(values)}
    calls = []
    least = bisected(thresholds, calls)
    for case, threshold in thresholds.items():
        assert threshold <= least[case] <= threshold * 1.01, (case, least[case] / FC)

    # one simulation checks every top, and each halving after it takes every case still open
    def halvings(asked):
        return [charges for charges in asked if set(charges.values()) != {bench.TOP}]

    alone = []
    for case, threshold in thresholds.items():
        alone.append([])
        bisected({case: threshold}, alone[-1])
    assert len(calls) - len(halvings(calls)) == 1
    assert len(halvings(calls)) == max(len(halvings(asked)) for asked in alone)


def test_least_charge_stops_once_within_one_percent():
    calls = []
    least = bisected({"case": 37 * FC}, calls)["case"]
    below = max(charges["case"] for charges in calls if charges["case"] < 37 * FC)
    assert least - below <= 0.01 * least
    # from 100 fC, the width first falls to 1% of 37 fC after nine halvings
    assert len(calls) == 10


def test_a_case_that_does_not_flip_at_the_top_fails():
    with pytest.raises(bench.BracketFailed, match=rf"no flip at {bench.TOP / FC:g} fC: late$"):
        bisected({"early": 50 * FC, "late": bench.TOP * 1.001}, [])


def test_a_simulation_that_leaves_a_case_out_fails():
    calls = []

    def flips(charges):
        # a case that is never judged would keep the bisection going
        calls.append(charges)
        assert len(calls) < 100, "the bisection kept asking for a case that the simulation left out"
        return {case: True for case in list(charges)[1:]}
    with pytest.raises(bench.SimulationFailed, match="every case"):
        bench.least_charges(flips, {"a": True, "b": True}, bench.CHARGE)


# judgement and figures

def outcome(case, end: float, low: float = None, high: float = None):
    rail = case.rail * VDD
    return bench.Outcome(rail, end, min(rail, end) if low is None else low, max(rail, end) if high is None else high)


def held(cases: list) -> list:
    return [(case, outcome(case, case.rail * VDD)) for case in cases]


@pytest.mark.parametrize("rail", [0, 1])
def test_judging_at_ten_percent_of_vdd(rail):
    step = 1e-3
    inward = 1 if rail == 0 else -1
    near, far, band = rail * VDD, (1 - rail) * VDD, 0.1 * VDD
    assert bench.judge(near + inward * (band - step), rail, VDD) == "held"
    assert bench.judge(near + inward * (band + step), rail, VDD) == "between"
    assert bench.judge(far - inward * (band + step), rail, VDD) == "between"
    assert bench.judge(far - inward * (band - step), rail, VDD) == "flipped"


def test_a_level_between_the_rails_counts_against_the_cell_in_both_rows():
    single = held(bench.singles())
    single[5] = (single[5][0], outcome(single[5][0], 0.5 * VDD))
    assert bench.single_flips(single, VDD) == 1
    pair = [(case, outcome(case, (1 - case.rail) * VDD)) for case in bench.pairs()]
    pair[2] = (pair[2][0], outcome(pair[2][0], 0.5 * VDD))
    assert bench.pair_flips(pair, VDD) == 7


def named_figures(least_plain: list, least_pairs: list, single=None, highest=(0.01, 0.02)) -> dict:
    least = dict(zip(bench.plain(), [value * FC for value in least_plain]))
    least |= dict(zip(bench.pairs(), [value * FC for value in least_pairs]))
    pair = [(case, outcome(case, (1 - case.rail) * VDD)) for case in bench.pairs()]
    result = bench.figures(VDD, single or held(bench.singles()), pair, least, list(highest))
    assert [name for name, _ in result] == ["charge", "dfrbp_least", "charge_ratio", "single_flips",
                                            "single_excursion", "pair_flips", "reset_clk_high", "pair_least"]
    return dict(result)


@pytest.mark.parametrize("order", [1, -1])
def test_least_figures_take_the_smaller_case_in_either_order(order):
    named = named_figures([31, 42][::order], [70, 55, 80, 90, 65, 75, 85, 95][::order])
    assert named["dfrbp_least"] == pytest.approx(31)
    assert named["charge_ratio"] == pytest.approx(bench.CHARGE / FC / 31)
    assert named["pair_least"] == pytest.approx(55)
    assert named["pair_flips"] == 8 and named["single_flips"] == 0


@pytest.mark.parametrize("order", [1, -1])
def test_excursion_and_reset_level_take_the_greater_in_either_order(order):
    single = held(bench.singles())
    first, second = single[0][0], single[9][0]
    single[0] = (first, outcome(first, 0, low=-0.05 * VDD, high=0.04 * VDD))
    single[9] = (second, outcome(second, VDD, low=0.93 * VDD, high=VDD))
    if order < 0:
        single.reverse()
    named = named_figures([31, 42], [60] * 8, single, highest=(0.033, 0.066)[::order])
    assert named["single_excursion"] == pytest.approx(7)
    assert named["reset_clk_high"] == pytest.approx(2)


# ngspice output

def strike_text(cases: list, **changes) -> str:
    values = {}
    for index, case in enumerate(cases):
        rail = case.rail * VDD
        values |= {f"before{index}": rail, f"end{index}": rail}
        values |= {f"low{index}": rail - 0.01, f"high{index}": rail + 0.01}
    values.update(changes)
    return "\n".join(f"measured {key} {value}" for key, value in values.items() if value is not None)


def test_outcomes_are_read_for_each_case():
    cases = bench.pairs()[:2] + bench.plain()[:1]
    found = bench.outcomes(strike_text(cases, end1=1.2), cases, VDD, "case")
    assert [case.rail for case in cases] == [0, 0, 1]
    assert found[1] == bench.Outcome(0, 1.2, -0.01, 0.01)
    assert found[2] == bench.Outcome(VDD, VDD, VDD - 0.01, VDD + 0.01)


@pytest.mark.parametrize("changes, message", [
    ({"end1": None}, "end1"),
    ({"low0": "1.2x"}, "low0"),
    ({"high1": ""}, "high1"),
    ({"before0": 0.5 * VDD}, "before the pulse"),
])
def test_missing_or_garbled_strike_output_fails(changes, message):
    cases = bench.pairs()[:2]
    with pytest.raises(bench.SimulationFailed, match=message):
        bench.outcomes(strike_text(cases, **changes), cases, VDD, "case")
    with pytest.raises(bench.SimulationFailed, match="lacks"):
        bench.outcomes("", cases, VDD, "case")


def reset_text(**changes) -> str:
    values = {"stored0": VDD, "highest0": 0.01, "stored1": VDD, "highest1": 0.02}
    values.update(changes)
    return "\n".join(f"measured {key} {value}" for key, value in values.items() if value is not None)


def test_missing_or_garbled_reset_output_fails():
    assert bench.reset_levels(reset_text(), VDD, "case") == [0.01, 0.02]
    for changes, message in [({"highest1": None}, "highest1"), ({"stored0": "high"}, "stored0"),
                             ({"stored1": 0.5 * VDD}, "not 1")]:
        with pytest.raises(bench.SimulationFailed, match=message):
            bench.reset_levels(reset_text(**changes), VDD, "case")


# the command as signoff starts it

CELLS = """.subckt dicesync_hv_plain CLK D RESET_B Q VDD VSS
X0 m0 m1 m2 m3 VDD sg13_hv_pmos w=1u
X1 s0 s1 s2 s3 VSS sg13_hv_nmos w=1u
.ends
.subckt dfrbp_hv_1 CLK D RESET_B Q Q_N VDD VSS
X0 ma mb VSS VSS sg13_hv_nmos w=1u
.ends
"""


def signoff_environment(tmp_path, monkeypatch, cells=CELLS, **changes):
    header = tmp_path / "header.spice"
    header.write_text("* case\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells)
    env = {"SIGNOFF_CORNER": "typ", "SIGNOFF_VDD": "3.3", "SIGNOFF_HEADER": str(header),
           "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run")}
    env.update(changes)
    for key in env:
        monkeypatch.delenv(key, raising=False)
    for key, value in env.items():
        if value is not None:
            monkeypatch.setenv(key, value)


@pytest.mark.parametrize("changes, cells, message", [
    ({"SIGNOFF_CORNER": None}, CELLS, "environment"),
    ({"SIGNOFF_VDD": None}, CELLS, "environment"),
    ({"SIGNOFF_VDD": "high"}, CELLS, "environment"),
    ({"SIGNOFF_HEADER": None}, CELLS, "environment"),
    ({"SIGNOFF_NETLIST": None}, CELLS, "environment"),
    ({"SIGNOFF_DIR": None}, CELLS, "environment"),
    ({"SIGNOFF_HEADER": "missing.spice"}, CELLS, "no file missing.spice"),
    ({"SIGNOFF_NETLIST": "missing.spice"}, CELLS, "no file missing.spice"),
    ({}, CELLS.replace("dicesync_hv_plain", "dicesync_hv_other"), "no dicesync_hv_plain"),
    ({}, CELLS.replace(" s3 ", " s4 "), "dicesync_hv_plain of the netlist has no node s3"),
    ({}, CELLS.replace("X0 ma mb", "X0 ma mx"), "dfrbp_hv_1 of the netlist has no node mb"),
    ({}, CELLS.replace("D RESET_B Q VDD", "RESET_B D Q VDD"), "has ports clk reset_b d q vdd vss, not clk d"),
])
def test_the_command_exits_2_without_its_environment_files_or_nodes(tmp_path, monkeypatch, capsys,
                                                                     changes, cells, message):
    signoff_environment(tmp_path, monkeypatch, cells, **changes)
    assert bench.main() == 2
    assert message in capsys.readouterr().err


def test_a_node_of_the_other_cell_does_not_count():
    with pytest.raises(bench.NetlistError, match="no node m0"):
        bench.check_nodes(CELLS.replace("X0 m0", "X0 n0").replace("X0 ma mb", "X0 ma mb m0"))


def test_the_command_fails_without_ngspice_or_the_kit(tmp_path, monkeypatch, capsys):
    signoff_environment(tmp_path, monkeypatch)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert bench.main() == 1
    assert "no kit .spiceinit" in capsys.readouterr().err

    kit = tmp_path / "kit/ihp-sg13g2/libs.tech/ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* case\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert bench.main() == 1
    assert "ngspice is not on the PATH" in capsys.readouterr().err
