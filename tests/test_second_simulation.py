import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from yarrow_deck import characterise, liberty
from yarrow_deck.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "lib/yarrow_hv_typ.lib"
EXTRACTED = ROOT / "build/extracted"
LIMITS = ROOT / "signoff/yarrow_hv.limits.toml"
SETTINGS = ROOT / "cells/characterisation.toml"
NS = 1e-9
# a straight ramp spends 60% of its time between 20% and 80% of vdd
SPAN = 0.6
# the least widths and the recovery point found with these benches are the same at 10, 5 and 2 ps,
# and move by up to 3.4 ps at 50 ps
STEP = 10e-12
LOAD = 5e-15
ENERGY_BOUND = 0.02


# liberty figures of the typical corner

def cell_pins(name: str) -> dict:
    assert LIBERTY.is_file(), f"no {LIBERTY}"
    cells = liberty.cells(liberty.read(LIBERTY))
    assert name in cells, f"{LIBERTY} has no cell {name}"
    return liberty.pins(cells[name])


def pulse_width(cell: str, pin: str, level: str) -> float:
    text = cell_pins(cell)[pin].value(f"min_pulse_width_{level}")
    assert text is not None, f"{cell} {pin} has no min_pulse_width_{level}"
    return float(text) * NS


def constraint(kind: str):
    """recovery_rising or removal_rising of RESET_B against CLK in rstsync_hv."""
    found = [timing for timing in liberty.timings(cell_pins("rstsync_hv")["RESET_B"])
             if timing.related_pins == ("CLK",) and timing.type == kind]
    assert len(found) == 1, f"rstsync_hv RESET_B: {len(found)} {kind} groups related to CLK"
    table = liberty.table(found[0].group, "rise_constraint")
    assert table.variables == ("constrained_pin_transition", "related_pin_transition")
    return table


def rise_energy():
    """rise_power of RST_B related to CLK in rstsync_hv."""
    found = [group for group in cell_pins("rstsync_hv")["RST_B"].subgroups("internal_power")
             if group.value("related_pin") == "CLK"]
    assert len(found) == 1, f"rstsync_hv RST_B: {len(found)} internal_power groups related to CLK"
    table = liberty.table(found[0], "rise_power")
    assert table.variables == ("input_transition_time", "total_output_net_capacitance")
    return table


# benches

def typical():
    found = [corner for corner in characterise.corners(LIMITS) if corner.name == "typ"]
    assert len(found) == 1, f"{LIMITS} has no single typ corner"
    return found[0]


def ramps(node: str, start: int, events: list, slew: float, vdd: float) -> str:
    """A source that starts at a level and ramps at each (50% crossing, level) event."""
    ramp = slew / SPAN
    points = [(0.0, start * vdd)]
    for time, level in events:
        assert time - ramp / 2 > points[-1][0], f"{node}: ramps overlap at {time / NS:g} ns"
        points += [(time - ramp / 2, points[-1][1]), (time + ramp / 2, level * vdd)]
    return f"v_{node} {node} 0 pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def subckt_ports(path: Path, name: str) -> list:
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise AssertionError(f"{path} has no .subckt {name}")


class Bench:
    """Decks of one extracted cell at typ, each run by ngspice in batch on one thread in its own folder."""

    def __init__(self, folder: Path, cell: str):
        self.netlist = EXTRACTED / f"{cell}.spice"
        assert self.netlist.is_file(), f"no {self.netlist}: signoff extract writes it"
        self.cell = cell
        self.ports = subckt_ports(self.netlist, cell)
        self.corner = typical()
        self.vdd = self.corner.vdd
        self.folder = folder
        self.kit = characterise.Runner(folder / "kit", 1, 1)

    def outputs(self) -> list:
        return [f"c_{port} {port} 0 {LOAD:g}" for port in self.ports if port in ("Q", "Q_N", "RST_B")]

    def run(self, name: str, sources: list, stop: float, measures: dict) -> dict:
        lines = self.kit.header(f"{self.cell}: {name}", self.corner, self.netlist)
        lines += [f"x1 {' '.join(self.ports)} {self.cell}", f"vvdd VDD 0 {self.vdd:g}", "vvss VSS 0 0", *sources]
        lines += [".control", "set num_threads=1", f"tran 1p {stop + 0.1 * NS:.6g} 0 {STEP:.6g}"]
        lines += [f"meas tran {key} {text}" for key, text in measures.items()]
        lines += ["echo \"results " + " ".join(f"{key}=$&{key}" for key in measures) + "\"", ".endc", ".end", ""]
        folder = self.folder / name
        folder.mkdir()
        shutil.copy(self.kit.models / ".spiceinit", folder / ".spiceinit")
        (folder / "deck.sp").write_text("\n".join(lines))
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
        output = result.stdout + result.stderr
        assert result.returncode == 0, f"{name}: ngspice exited {result.returncode}\n{output[-2000:]}"
        bad = [line for line in output.splitlines() if re.search(r"\berror\b|\bfailed\b", line, re.I)]
        assert not bad, f"{name}: {bad[0].strip()}"
        found = [line for line in output.splitlines() if line.startswith("results ")]
        assert len(found) == 1, f"{name}: no result line\n{output[-2000:]}"
        values = dict(item.split("=", 1) for item in found[0].split()[1:])
        assert sorted(values) == sorted(measures), f"{name}: {found[0]}"
        return {key: float(value) for key, value in values.items()}


@pytest.fixture(scope="module")
def flop(tmp_path_factory):
    return Bench(tmp_path_factory.mktemp("dfrbp_hv_1"), "dfrbp_hv_1")


@pytest.fixture(scope="module")
def synchroniser(tmp_path_factory):
    return Bench(tmp_path_factory.mktemp("rstsync_hv"), "rstsync_hv")


def pulse_slew() -> float:
    with SETTINGS.open("rb") as file:
        return float(tomllib.load(file)["pulse_slew"]["value"]) * NS


# stimuli

def clear_flop(bench: Bench, name: str, width: float, clock_high: bool) -> dict:
    """dfrbp_hv_1 stores 1, then RESET_B is low for width with CLK held."""
    vdd, slew = bench.vdd, pulse_slew()
    fall = 6 * NS
    rise = fall + width
    stop = rise + 6 * NS
    clock = [(2 * NS, 1)] + ([] if clock_high else [(4 * NS, 0)])
    sources = [ramps("RESET_B", 0, [(1 * NS, 1), (fall, 0), (rise, 1)], slew, vdd),
               ramps("CLK", 0, clock, slew, vdd), ramps("D", 1, [], slew, vdd), *bench.outputs()]
    return bench.run(name, sources, stop, {
        "before": f"find v(Q) at={fall - 0.3 * NS:.6g}",
        "highest": f"max v(Q) from={rise + 1 * NS:.6g} to={stop:.6g}",
        "end": f"find v(Q) at={stop:.6g}"})


def clear_synchroniser(bench: Bench, name: str, width: float, clock_high: bool) -> dict:
    """rstsync_hv is set by two edges, RESET_B is low for width with CLK held, and two more edges follow."""
    vdd, slew = bench.vdd, pulse_slew()
    fall = 8 * NS
    rise = fall + width
    first = rise + 3 * NS
    second = first + 3 * NS
    stop = second + 3 * NS
    clock = [(3 * NS, 1), (4.5 * NS, 0), (6 * NS, 1), (rise + 1.5 * NS if clock_high else 7 * NS, 0)]
    clock += [(first, 1), (first + 1.5 * NS, 0), (second, 1)]
    sources = [ramps("RESET_B", 0, [(1 * NS, 1), (fall, 0), (rise, 1)], slew, vdd),
               ramps("CLK", 0, clock, slew, vdd), *bench.outputs()]
    return bench.run(name, sources, stop, {
        "before": f"find v(RST_B) at={fall - 0.3 * NS:.6g}",
        "highest": f"max v(RST_B) from={rise + 1 * NS:.6g} to={second - 0.2 * NS:.6g}",
        "first": f"find v(RST_B) at={second - 0.2 * NS:.6g}",
        "end": f"find v(RST_B) at={stop:.6g}"})


def clock_high(bench: Bench, name: str, width: float) -> dict:
    """dfrbp_hv_1 out of reset with D high, and one CLK high pulse of width."""
    vdd, slew = bench.vdd, pulse_slew()
    edge = 3 * NS
    stop = edge + width + 5 * NS
    sources = [ramps("RESET_B", 0, [(1 * NS, 1)], slew, vdd), ramps("D", 1, [], slew, vdd),
               ramps("CLK", 0, [(edge, 1), (edge + width, 0)], slew, vdd), *bench.outputs()]
    return bench.run(name, sources, stop, {"before": f"find v(Q) at={edge - 0.1 * NS:.6g}",
                                           "end": f"find v(Q) at={stop:.6g}"})


def clock_low(bench: Bench, name: str, width: float) -> dict:
    """dfrbp_hv_1 stores 1, D falls while CLK is high, and CLK is low for width."""
    vdd, slew = bench.vdd, pulse_slew()
    fall = 5 * NS
    stop = fall + width + 5 * NS
    sources = [ramps("RESET_B", 0, [(1 * NS, 1)], slew, vdd), ramps("D", 1, [(3.5 * NS, 0)], slew, vdd),
               ramps("CLK", 0, [(2 * NS, 1), (fall, 0), (fall + width, 1)], slew, vdd), *bench.outputs()]
    return bench.run(name, sources, stop, {"before": f"find v(Q) at={fall - 0.1 * NS:.6g}",
                                           "end": f"find v(Q) at={stop:.6g}"})


def release(bench: Bench, name: str, after: float, reset_slew: float, clock_slew: float) -> int:
    """The rising CLK edge on which RST_B rises, counted from the first, with RESET_B released after that
    first edge (before it when negative)."""
    vdd = bench.vdd
    edges = [3 * NS, 8 * NS, 13 * NS]
    stop = edges[-1] + 2 * NS
    clock = sorted([(edge, 1) for edge in edges] + [(edge + 2.5 * NS, 0) for edge in edges[:-1]])
    sources = [ramps("RESET_B", 0, [(edges[0] + after, 1)], reset_slew, vdd),
               ramps("CLK", 0, clock, clock_slew, vdd), *bench.outputs()]
    samples = {"second": edges[1] - 0.4 * NS, "third": edges[2] - 0.4 * NS, "end": stop}
    found = bench.run(name, sources, stop, {key: f"find v(RST_B) at={time:.6g}" for key, time in samples.items()})
    levels = [found[key] for key in samples]
    assert all(min(level, vdd - level) < 0.1 * vdd for level in levels), f"{name}: RST_B at {levels} V"
    highs = [level > vdd / 2 for level in levels]
    assert highs in ([False, True, True], [False, False, True]), f"{name}: RST_B at {levels} V"
    return highs.index(True) + 1


def edge_energy(bench: Bench, name: str, slew: float, load: float) -> dict:
    """rstsync_hv out of reset: the VDD charge of the CLK edge that sets IQ1, of the next one, which raises
    RST_B, and the current of the quiet time before that one."""
    vdd = bench.vdd
    ramp = slew / SPAN
    first = 2 * NS + ramp
    fall = first + 2 * NS + ramp
    edge = fall + 6 * NS + ramp
    stop = edge + 5 * NS
    sources = [ramps("RESET_B", 0, [(1 * NS, 1)], 0.2 * NS, vdd),
               ramps("CLK", 0, [(first, 1), (fall, 0), (edge, 1)], slew, vdd), f"c_RST_B RST_B 0 {load:.6g}"]
    found = bench.run(name, sources, stop, {
        "first": f"integ i(vvdd) from={first - ramp / 2:.6g} to={fall - ramp / 2:.6g}",
        "quiet": f"avg i(vvdd) from={edge - ramp / 2 - 2 * NS:.6g} to={edge - ramp / 2:.6g}",
        "charge": f"integ i(vvdd) from={edge - ramp / 2:.6g} to={stop:.6g}",
        "before": f"find v(RST_B) at={edge - ramp / 2:.6g}",
        "end": f"find v(RST_B) at={stop:.6g}"})
    return {**found, "first_window": fall - first, "window": stop - edge + ramp / 2}


# least pulse widths of RESET_B

@pytest.mark.parametrize("high", [False, True], ids=["clock_low", "clock_high"])
def test_reset_pulse_of_the_liberty_width_clears_the_flop(flop, high):
    vdd = flop.vdd
    found = clear_flop(flop, f"clear_{int(high)}", pulse_width("dfrbp_hv_1", "RESET_B", "low"), high)
    assert found["before"] > 0.9 * vdd
    assert found["highest"] < 0.1 * vdd, f"Q comes back to {found['highest']:.3g} V"


@pytest.mark.parametrize("high", [False, True], ids=["clock_low", "clock_high"])
def test_reset_pulse_of_the_liberty_width_clears_the_synchroniser(synchroniser, high):
    vdd = synchroniser.vdd
    found = clear_synchroniser(synchroniser, f"clear_{int(high)}", pulse_width("rstsync_hv", "RESET_B", "low"),
                               high)
    assert found["before"] > 0.9 * vdd
    assert found["highest"] < 0.1 * vdd, f"RST_B comes back to {found['highest']:.3g} V before the second edge"
    assert found["end"] > 0.9 * vdd


# with CLK high the master holds the stored 1 and the slave passes it on, so the pulse must also flip the
# master through its weak keeper; with CLK low it clears the slave alone, in about half the time
def test_half_reset_pulse_leaves_the_flop_set_with_the_clock_high(flop):
    vdd = flop.vdd
    found = clear_flop(flop, "half", pulse_width("dfrbp_hv_1", "RESET_B", "low") / 2, True)
    assert found["before"] > 0.9 * vdd
    assert found["end"] > 0.9 * vdd


def test_half_reset_pulse_leaves_the_synchroniser_set_with_the_clock_high(synchroniser):
    vdd = synchroniser.vdd
    found = clear_synchroniser(synchroniser, "half", pulse_width("rstsync_hv", "RESET_B", "low") / 2, True)
    assert found["before"] > 0.9 * vdd
    assert found["first"] > 0.9 * vdd


# least pulse widths of CLK

@pytest.mark.parametrize("share, stored", [(1, 1), (0.5, 0)], ids=["liberty", "half"])
def test_clock_high_pulse_stores_d(flop, share, stored):
    vdd = flop.vdd
    found = clock_high(flop, f"high_{share}", pulse_width("dfrbp_hv_1", "CLK", "high") * share)
    assert found["before"] < 0.1 * vdd
    assert abs(found["end"] - stored * vdd) < 0.1 * vdd, f"Q ends at {found['end']:.3g} V"


@pytest.mark.parametrize("share, stored", [(1, 0), (0.5, 1)], ids=["liberty", "half"])
def test_clock_low_pulse_stores_d(flop, share, stored):
    vdd = flop.vdd
    found = clock_low(flop, f"low_{share}", pulse_width("dfrbp_hv_1", "CLK", "low") * share)
    assert found["before"] > 0.9 * vdd
    assert abs(found["end"] - stored * vdd) < 0.1 * vdd, f"Q ends at {found['end']:.3g} V"


# recovery and removal of RESET_B at the specify point

@pytest.mark.parametrize("kind, share, edge", [
    ("recovery_rising", 1, 2), ("recovery_rising", 2, 3), ("removal_rising", 1, 3), ("removal_rising", 0.5, 2),
], ids=["recovery", "twice_recovery", "removal", "half_removal"])
def test_release_against_the_clock(synchroniser, kind, share, edge):
    """RST_B rises on the second edge when the first one counts, and on the third when it does not."""
    table = constraint(kind)
    value = table.values[1][1] * NS
    # recovery is the least time from the release to the edge, removal from the edge to the release
    after = -value * share if kind == "recovery_rising" else value * share
    found = release(synchroniser, f"{kind}_{share}", after, table.index_1[1] * NS, table.index_2[1] * NS)
    assert found == edge, f"RESET_B released {after / NS:.6g} ns after the first edge: RST_B rises on edge {found}"


# internal energy of RST_B

def test_rise_energy_of_rst_b(synchroniser):
    """values[4][5] of rise_power, the energy from VDD of the edge that raises RST_B, less C vdd squared and the
    quiet current over its window."""
    table = rise_energy()
    slew, load = table.index_1[4] * NS, table.index_2[5] * 1e-12
    entry = table.values[4][5]
    vdd = synchroniser.vdd
    found = edge_energy(synchroniser, "energy", slew, load)
    assert found["before"] < 0.1 * vdd and found["end"] > 0.98 * vdd
    quiet = -found["quiet"] * vdd
    energy = (-found["charge"] * vdd - load * vdd * vdd - quiet * found["window"]) * 1e12
    first = (-found["first"] * vdd - quiet * found["first_window"]) * 1e12
    assert energy == pytest.approx(entry, rel=ENERGY_BOUND), f"second simulation {energy:.4g} pJ"
    # the edge that sets IQ1 alone lies outside the bound, so a figure of the wrong edge fails
    assert abs(first - entry) > ENERGY_BOUND * entry


# missing and garbled inputs

def test_a_missing_liberty_netlist_or_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "LIBERTY", tmp_path / "none.lib")
    with pytest.raises(AssertionError, match="none.lib"):
        pulse_width("dfrbp_hv_1", "RESET_B", "low")
    monkeypatch.undo()
    monkeypatch.setattr(sys.modules[__name__], "EXTRACTED", tmp_path)
    with pytest.raises(AssertionError, match="signoff extract"):
        Bench(tmp_path / "runs", "dfrbp_hv_1")
    monkeypatch.undo()
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(InputError, match="ngspice"):
        Bench(tmp_path / "runs", "dfrbp_hv_1")


def test_a_garbled_liberty_or_a_missing_figure_fails(tmp_path, monkeypatch):
    text = LIBERTY.read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text.replace("min_pulse_width_low : ", "min_pulse_width_low  ", 1))
    monkeypatch.setattr(sys.modules[__name__], "LIBERTY", garbled)
    with pytest.raises(InputError):
        pulse_width("dfrbp_hv_1", "RESET_B", "low")
    missing = tmp_path / "missing.lib"
    missing.write_text(re.sub(r"\n\s*min_pulse_width_high : [^;]*;", "", text))
    monkeypatch.setattr(sys.modules[__name__], "LIBERTY", missing)
    with pytest.raises(AssertionError, match="no min_pulse_width_high"):
        pulse_width("dfrbp_hv_1", "CLK", "high")


def test_a_failed_measure_fails_the_run(flop):
    vdd = flop.vdd
    sources = [ramps("RESET_B", 0, [], 0.1 * NS, vdd), ramps("CLK", 0, [], 0.1 * NS, vdd),
               ramps("D", 0, [], 0.1 * NS, vdd), *flop.outputs()]
    with pytest.raises(AssertionError, match="failed"):
        flop.run("unmeasured", sources, 1 * NS, {"late": "find v(Q) at=5n"})


def test_ramps_cross_half_vdd_at_their_events_and_refuse_to_overlap():
    assert ramps("A", 0, [(1e-9, 1), (2e-9, 0)], 0.06e-9, 3.0) == "v_A A 0 pwl(0 0 9.5e-10 0 1.05e-09 3 1.95e-09 3 2.05e-09 0)"
    with pytest.raises(AssertionError, match="overlap"):
        ramps("A", 0, [(1e-9, 1), (1.09e-9, 0)], 0.06e-9, 3.0)
