import os
import re
import shutil
import subprocess
from pathlib import Path
from dataclasses import replace
from types import SimpleNamespace

import pytest

from yarrow_deck import cells, liberty
from yarrow_deck.characterise import combinational, ngspice, search, sequential, settings, stimulus
from yarrow_deck.errors import CheckFailed, InputError

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12


def boundary(at):
    calls = []

    def passes(value):
        calls.append(value)
        return value >= at
    return passes, calls


# bisection
def test_bisect_finds_a_boundary_just_inside_the_bracket():
    passes, _ = boundary(0.5 * PS)
    found = search.bisect(passes, 0.0, 20 * PS, PS, 0, 30, "case")
    assert 0.5 * PS <= found <= 1.5 * PS
    passes, _ = boundary(19.5 * PS)
    assert 19.5 * PS <= search.bisect(passes, 0.0, 20 * PS, PS, 0, 30, "case") <= 20 * PS


def test_bisect_refuses_a_boundary_just_outside_without_widening():
    for at in (-0.5 * PS, 20.5 * PS):
        passes, _ = boundary(at)
        with pytest.raises(CheckFailed, match="no transition"):
            search.bisect(passes, 0.0, 20 * PS, PS, 0, 30, "case")


def test_bisect_widens_towards_the_wrong_end():
    for at in (-35 * PS, 75 * PS):
        passes, _ = boundary(at)
        found = search.bisect(passes, 0.0, 20 * PS, PS, 3, 30, "case")
        assert at <= found <= at + PS


def test_a_bracket_with_no_transition_fails():
    with pytest.raises(CheckFailed, match="no transition"):
        search.bisect(lambda value: True, 0.0, 20 * PS, PS, 4, 30, "case")
    with pytest.raises(CheckFailed, match="no transition"):
        search.bisect(lambda value: False, 0.0, 20 * PS, PS, 4, 30, "case")


def test_a_criterion_that_is_not_monotonic_fails():
    with pytest.raises(CheckFailed, match="not monotonic"):
        search.bisect(lambda value: value < 10 * PS, 0.0, 20 * PS, PS, 2, 30, "case")


def test_bisect_stops_at_its_count_of_trials():
    passes, calls = boundary(7.3 * PS)
    search.bisect(passes, 0.0, 20 * PS, PS, 0, 7, "case")
    assert len(calls) == 7
    with pytest.raises(CheckFailed, match="within 6 trials"):
        search.bisect(boundary(7.3 * PS)[0], 0.0, 20 * PS, PS, 0, 6, "case")


def solve_table(at):
    """A 3 x 3 table over boundaries at(i, j), with the points each trial asked for."""
    calls = []

    def passes_at(i, j, value):
        calls.append((i, j))
        return value >= at(i, j)

    found = search.table(passes_at, 3, 3, (-1e-9, 1e-9), 20 * PS, PS, 4, 30, "case")
    for i in range(3):
        for j in range(3):
            assert at(i, j) <= found[i][j] <= at(i, j) + PS
    return calls


@pytest.mark.parametrize("direction", [1, -1])
def test_table_seeds_each_point_from_its_neighbour_in_both_directions(direction):
    """Boundaries that climb (or fall) 15 ps a column and 40 ps a row, found from a 2 ns first bracket."""
    calls = solve_table(lambda i, j: direction * (100 + 15 * j + 40 * i) * PS)
    later = [calls.count((i, j)) for i in range(3) for j in range(3) if (i, j) != (0, 0)]
    assert calls.count((0, 0)) > max(later)


@pytest.mark.parametrize("left, above", [(130, 170), (170, 130)])
def test_plane_through_three_neighbours_centres_the_bracket(left, above):
    values = [[100 * PS, above * PS], [left * PS, None]]
    assert search.centre(values, 1, 1) == pytest.approx((left + above - 100) * PS)
    assert search.centre([[left * PS, None]], 0, 1) == left * PS
    assert search.centre([[above * PS, left * PS], [None]], 1, 0) == above * PS


def test_a_plane_seed_saves_trials_on_a_tilted_table_and_widens_when_wrong():
    """A boundary of 15 ps a column, 40 ps a row and 30 ps more at the far corner, so the far corner
    lies past the plane's 20 ps bracket and must widen."""
    calls = solve_table(lambda i, j: (100 + 15 * j + 40 * i + (30 if (i, j) == (2, 2) else 0)) * PS)
    # the plane puts (1, 1) on its boundary, which the left neighbour alone misses by 40 ps
    assert calls.count((1, 1)) <= calls.count((0, 1))
    assert calls.count((2, 2)) > calls.count((1, 1))


# stimulus
def test_wave_refuses_overlapping_ramps_and_too_many():
    with pytest.raises(InputError, match="overlap"):
        stimulus.wave_points("CLK", stimulus.Wave(0.06e-9, 0, [(1e-9, 1), (1.05e-9, 0)]), 3.3, 5e-9)
    events = [(k * 1e-9, k % 2) for k in range(1, stimulus.EVENTS + 2)]
    points = stimulus.wave_points("CLK", stimulus.Wave(0.06e-9, 0, events[:-1]), 3.3, 10e-9)
    assert len(points) == 2 + 4 * stimulus.EVENTS
    with pytest.raises(InputError, match="more than 8 ramps"):
        stimulus.wave_points("CLK", stimulus.Wave(0.06e-9, 0, events), 3.3, 10e-9)
    points = stimulus.wave_points("CLK", stimulus.Wave(0.06e-9, 0, [(1e-9, 1)]), 3.3, 5e-9)
    assert points[:6] == pytest.approx([0.0, 0.0, 9.5e-10, 0.0, 1.05e-9, 3.3], abs=1e-18)
    assert all(time > 5e-9 for time in points[6::2])
    (line,) = stimulus.wave_params("CLK", stimulus.Wave(0.06e-9, 0, [(1e-9, 1)]), 3.3, 5e-9)
    assert line.startswith("alter @v_clk[pwl] = [ 0.0 0.0 9.5e-10 0.0 ")


# a second simulation of the flip-flop
def committed_entry(kind, pin):
    text = (ROOT / "lib/yarrow_hv_typ.lib").read_text()
    cell = text[text.index("cell (dfrbp_hv_1)"):]
    group = cell[cell.index(f"pin ({pin})"):]
    table = group[group.index(f"{kind} (delay_7x7)"):]
    index_1 = [float(v) for v in re.search(r'index_1 \("([^"]+)"\)', table).group(1).split(",")]
    index_2 = [float(v) for v in re.search(r'index_2 \("([^"]+)"\)', table).group(1).split(",")]
    rows = re.findall(r'"([-\d.e, ]+)"', table[table.index("values"):])[:7]
    return index_1[2], index_2[2], float(rows[2].split(",")[2])


def test_clock_to_q_against_a_second_simulation(tmp_path):
    """dfrbp_hv_1 at typ, captured by a bench written apart from the characteriser."""
    slew, load, rise = committed_entry("cell_rise", "Q")
    _, _, fall = committed_entry("cell_fall", "Q")
    netlist = ROOT / "build/extracted/dfrbp_hv_1.spice"
    assert netlist.is_file(), "run make first: signoff extract writes the netlist"
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
    shutil.copy(models / ".spiceinit", tmp_path / ".spiceinit")
    ramp = slew / 0.6
    bench = (ROOT / "tests/cases/dff/clock_to_q.sp").read_text()
    bench = bench.replace("{netlist}", str(netlist)).replace("{models}", str(models / "models"))
    bench = bench.replace("{ramp}", f"{ramp}n").replace("{load}", f"{load}p")
    (tmp_path / "bench.sp").write_text(bench)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    match = re.search(r"^edges (\S+) (\S+) (\S+) (\S+)$", result.stdout, re.M)
    assert match, result.stdout[-2000:]
    clock_1, q_rise, clock_2, q_fall = (float(value) for value in match.groups())
    assert (q_rise - clock_1) * 1e9 == pytest.approx(rise, rel=0.03)
    assert (q_fall - clock_2) * 1e9 == pytest.approx(fall, rel=0.03)
    # the two edges differ by more than the bound, so a swapped edge fails
    assert abs(rise - fall) > 0.06 * min(rise, fall)


@pytest.mark.xfail(strict=True, reason=(
    "Q_N's falling slew at a 25 ps clock slew and 6 fF is 48.65 ps at the 10 ps step against 47.61 ps at a "
    "1.25 ps step, 1.04 ps apart (pending yarrow-deck:step:max_step)"))
def test_ten_picosecond_step_agrees_with_a_twentieth_of_the_slew(tmp_path):
    """The stated time step against a twentieth of a 25 ps clock slew, at one small load."""
    values = settings.settings(ROOT / "cells/characterisation.toml")
    corner = settings.corners(ROOT / "signoff/yarrow_hv.limits.toml")[0]
    spec = next(item for item in cells.library(ROOT / "cells/library.toml") if item.name == "dfrbp_hv_1")
    runner = ngspice.Runner(tmp_path / "runs", 1, 2)
    cell = combinational.Cell(spec, corner, values, runner, ROOT / "build/extracted", ROOT / "cdl", ROOT / "build/lef")
    flop = sequential.Sequential(cell)
    delays = []
    with runner.session(cell.key, "step", cell.deck("step", flop.deck_sources(), [])) as session:
        for step in (values["max_step"] * PS, 25 * PS / 20):
            trial = flop.edges(25 * PS, 0.006e-12)
            trial.step = step
            found = session.ask(trial.control("t", flop.vdd, stimulus.measure_names(trial.measures), flop.outputs),
                                1)["t"]
            figures = flop.edge_figures(trial, found, 0.0)
            delays.append([figures[key] for key in figures if key[0] != "energy"])
    for (coarse_delay, coarse_slew), (fine_delay, fine_slew) in zip(*delays):
        assert coarse_delay == pytest.approx(fine_delay, abs=0.5e-3)
        assert coarse_slew == pytest.approx(fine_slew, abs=1e-3)


# cells of more than one ff, without ngspice
SYNC = ({"state": "IQ1", "clocked_on": "CLK", "next_state": "1", "clear": "!RESET_B"},
        {"state": "IQ2", "clocked_on": "CLK", "next_state": "IQ1", "clear": "!RESET_B"})
FLOP = ({"state": "IQ", "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"},)


def offline(storage, functions, inputs=("CLK", "RESET_B")):
    values = settings.settings(ROOT / "cells/characterisation.toml")
    spec = SimpleNamespace(name="case", ff=storage)
    cell = SimpleNamespace(spec=spec, inputs=list(inputs), outputs=list(functions), values=values,
                           corner=SimpleNamespace(name="typ", vdd=3.3), key=("case", "typ"),
                           figures=SimpleNamespace(functions=functions), fanout=lambda: 5e-15)
    return sequential.Sequential(cell)


def test_sequences_of_the_synchroniser_and_the_flop():
    sync = offline(SYNC, {"RST_B": "IQ2"})
    assert (sync.setting, sync.sequence, sync.data) == (((), ()), ((), ()), None)
    assert sync.moves == [[], [("RST_B", "rise")]] and sync.cleared == [("RST_B", "fall")]
    assert sync.model.resting() == (2, ())
    flop = offline(FLOP, {"Q": "IQ", "Q_N": "!IQ"}, ("CLK", "D", "RESET_B"))
    assert (flop.setting, flop.sequence, flop.data, flop.watch) == (((1,),), ((1,), (0,)), "D", "Q")
    assert flop.moves == [[("Q", "rise"), ("Q_N", "fall")], [("Q", "fall"), ("Q_N", "rise")]]
    assert flop.model.resting() == (0, (0,))


def test_a_chain_of_three_ffs_is_taken_to_its_own_depth():
    three = SYNC + ({"state": "IQ3", "clocked_on": "CLK", "next_state": "IQ2", "clear": "!RESET_B"},)
    assert offline(three, {"RST_B": "IQ2"}).setting == ((), ())
    sync3 = offline(three, {"RST_B": "IQ3"})
    assert sync3.model.depth == 3
    assert sync3.setting == ((), (), ())
    assert sync3.moves[-1] == [("RST_B", "rise")] and sync3.cleared == [("RST_B", "fall")]
    assert sync3.model.resting() == (3, ())


def test_an_output_that_never_moves_is_refused():
    stuck = (dict(SYNC[0], next_state="0"), SYNC[1])
    with pytest.raises(InputError, match="no output moves within 2 clock edges"):
        offline(stuck, {"RST_B": "IQ2"})


@pytest.mark.parametrize("storage, functions, words", [
    ((SYNC[0], dict(SYNC[1], clocked_on="RESET_B")), {"RST_B": "IQ2"}, "one clock with one active-low clear"),
    ((SYNC[0], dict(SYNC[1], clear="RESET_B")), {"RST_B": "IQ2"}, "one clock with one active-low clear"),
    (SYNC, {"RST_B": "IQ1 & IQ2"}, "must be a state or its inverse"),
    (SYNC, {"RST_B": "IQ3"}, "must be a state or its inverse"),
])
def test_storage_the_characteriser_cannot_drive_is_refused(storage, functions, words):
    with pytest.raises(InputError, match=words):
        offline(storage, functions)


def clock_rises(wave):
    return [time for time, level in wave.events if level == 1]


def test_clock_to_output_takes_one_edge_before_the_measured_one():
    sync = offline(SYNC, {"RST_B": "IQ2"})
    trial = sync.edges(0.1e-9, 0.01e-12)
    first, second = clock_rises(trial.waves["CLK"])
    release, = (time for time, _ in trial.waves["RESET_B"].events)
    assert release < first < second and len(trial.waves["CLK"].events) == 3
    ramp = 0.1e-9 / stimulus.RAMP
    timed = [text for text in trial.measures if " when " in text]
    assert len(timed) == 3 and all(f"td={second - ramp:.6g}" in text and "rise=1" in text for text in timed)
    assert trial.ends == {"RST_B": 1}
    found = {name: 0.0 for name in stimulus.measure_names(trial.measures)}
    found.update(t1rst_br50=second + 0.5e-9, t1rst_br20=second + 0.45e-9, t1rst_br80=second + 0.55e-9, end0=3.3)
    figures = sync.edge_figures(trial, [found[name] for name in stimulus.measure_names(trial.measures)], 0.0)
    assert figures[("RST_B", "rise")] == pytest.approx((0.5, 0.1))
    assert set(figures) == {("RST_B", "rise"), ("energy", "RST_B", "rise")}
    found["end0"] = 0.4
    with pytest.raises(CheckFailed, match="RST_B 0.4 V after the clock edges, where RST_B should not"):
        sync.edge_figures(trial, [found[name] for name in stimulus.measure_names(trial.measures)], 0.0)


def test_recovery_and_removal_time_the_first_edge_and_watch_the_second():
    sync = offline(SYNC, {"RST_B": "IQ2"})
    value = 0.3e-9
    recovery = sync.constraint("recovery", value, 0.05e-9, 0.05e-9)
    during, first, second = clock_rises(recovery.waves["CLK"])
    (release, _), = recovery.waves["RESET_B"].events
    assert first - release == pytest.approx(value)
    # one edge of a running clock comes and goes during the reset
    (_, up), (fall, down) = recovery.waves["CLK"].events[:2]
    assert (up, down) == (1, 0) and during < fall < release - 0.05e-9 / stimulus.RAMP
    assert recovery.times["edge"] == second and recovery.stored == 1
    assert "rise=1" in recovery.measures[0]
    removal = sync.constraint("removal", value, 0.05e-9, 0.05e-9)
    first, second = clock_rises(removal.waves["CLK"])
    (release, _), = removal.waves["RESET_B"].events
    assert release - first == pytest.approx(value) and removal.stored is None
    ramp = 0.05e-9 / stimulus.RAMP
    assert removal.measures == [f"qmax max v(RST_B) from={first - ramp:.6g} to={removal.stop:.6g}"]
    assert removal.stop > second
    with pytest.raises(InputError, match="setup_rise needs a data pin"):
        sync.constraint("setup_rise", value, 0.05e-9, 0.05e-9)


@pytest.mark.parametrize("value", [-0.3e-9, 0.3e-9, 1.5e-9])
@pytest.mark.parametrize("storage, functions, inputs", [(SYNC, {"RST_B": "IQ2"}, ("CLK", "RESET_B")),
                                                       (FLOP, {"Q": "IQ", "Q_N": "!IQ"}, ("CLK", "D", "RESET_B"))])
def test_recovery_alone_starts_from_a_clock_edge_during_the_reset(storage, functions, inputs, value):
    cell = offline(storage, functions, inputs)
    slew = 0.05e-9
    ramp = slew / stimulus.RAMP
    recovery = cell.constraint("recovery", value, slew, slew)
    (release, _), = recovery.waves["RESET_B"].events
    events = recovery.waves["CLK"].events
    assert [level for _, level in events[:2]] == [1, 0]
    assert events[1][0] + ramp < release - ramp
    assert len(clock_rises(recovery.waves["CLK"])) == len(cell.setting) + 1
    removal = cell.constraint("removal", abs(value), slew, slew)
    assert len(clock_rises(removal.waves["CLK"])) == len(cell.setting)


def test_pulses_of_the_synchroniser():
    sync = offline(SYNC, {"RST_B": "IQ2"})
    width = 0.3e-9
    high = sync.pulse("clock_high", width)
    events = high.waves["CLK"].events
    assert [level for _, level in events] == [1, 0, 1, 0]
    assert [round(events[k + 1][0] - events[k][0], 15) for k in (0, 2)] == [width, width]
    assert high.stored == 1
    low = sync.pulse("clock_low", width)
    events = low.waves["CLK"].events
    assert [level for _, level in events] == [1, 0, 1] and events[2][0] - events[1][0] == pytest.approx(width)
    assert low.stored == 1
    clear = sync.pulse("clear_low", width)
    (_, _), (down, _), (up, _) = clear.waves["RESET_B"].events
    assert up - down == pytest.approx(width)
    assert [time > up for time in clock_rises(clear.waves["CLK"])] == [False, False, True]
    assert clear.stored == 0


def test_clock_pulses_of_the_synchroniser_have_one_state():
    sync = offline(SYNC, {"RST_B": "IQ2"})
    assert sync.pulse_states("clock_high") == [{"sequence": ((), ())}]
    assert sync.pulse_states("clock_low") == [{"sequence": ((), ())}]
    assert sync.pulse_states("clear_low") == [{"clock_high": False}, {"clock_high": True}]


def test_clock_pulses_of_the_flop_store_1_and_store_0():
    flop = offline(FLOP, {"Q": "IQ", "Q_N": "!IQ"}, ("CLK", "D", "RESET_B"))
    assert flop.pulse_states("clock_high") == [{"sequence": ((1,),)}, {"sequence": ((1,), (0,))}]
    assert flop.pulse_states("clock_low") == [{"sequence": ((1,), (0,))}, {"sequence": ((1,), (0,), (1,))}]
    width = 0.3e-9
    stored = [flop.pulse(kind, width, **state).stored
              for kind in ("clock_high", "clock_low") for state in flop.pulse_states(kind)]
    assert stored == [1, 0, 0, 1]


def test_clock_high_pulse_storing_0_follows_a_wide_edge_that_stores_1():
    flop = offline(FLOP, {"Q": "IQ", "Q_N": "!IQ"}, ("CLK", "D", "RESET_B"))
    width = 0.3e-9
    trial = flop.pulse("clock_high", width, sequence=((1,), (0,)))
    events = trial.waves["CLK"].events
    assert [level for _, level in events] == [1, 0, 1, 0]
    first_high, last_high = events[1][0] - events[0][0], events[3][0] - events[2][0]
    assert last_high == pytest.approx(width) and first_high > 3 * width
    (change, level), = trial.waves["D"].events
    assert level == 0 and events[1][0] < change < events[2][0]


def test_clock_low_pulse_storing_1_takes_d_rising_while_the_clock_is_high():
    flop = offline(FLOP, {"Q": "IQ", "Q_N": "!IQ"}, ("CLK", "D", "RESET_B"))
    width = 0.3e-9
    trial = flop.pulse("clock_low", width, sequence=((1,), (0,), (1,)))
    events = trial.waves["CLK"].events
    assert [level for _, level in events] == [1, 0, 1, 0, 1]
    assert events[4][0] - events[3][0] == pytest.approx(width)
    (_, fall), (rise_time, rise) = trial.waves["D"].events
    assert (fall, rise) == (0, 1) and events[2][0] < rise_time < events[3][0]


def test_a_sequence_whose_last_edge_leaves_the_output_is_refused():
    flop = offline(FLOP, {"Q": "IQ", "Q_N": "!IQ"}, ("CLK", "D", "RESET_B"))
    with pytest.raises(InputError, match="does not move Q"):
        flop.returning(((1,), (1,)), "Q")


@pytest.mark.parametrize("storage, functions, inputs", [(SYNC, {"RST_B": "IQ2"}, ("CLK", "RESET_B")),
                                                       (FLOP, {"Q": "IQ"}, ("CLK", "D", "RESET_B"))])
def test_clear_pulse_with_the_clock_high_holds_the_clock_over_the_pulse(storage, functions, inputs):
    cell = offline(storage, functions, inputs)
    width = 0.3e-9
    for clock_high in (False, True):
        trial = cell.pulse("clear_low", width, clock_high)
        (_, _), (down, _), (up, _) = trial.waves["RESET_B"].events
        assert up - down == pytest.approx(width)
        level = 0
        for time, value in trial.waves["CLK"].events:
            if time > down:
                break
            level = value
        assert level == int(clock_high)
        # the clock falls after the pulse before the next edge, and no edge comes during the pulse
        assert not any(down - 1e-12 <= time <= up + 1e-12 for time, _ in trial.waves["CLK"].events)
        assert trial.stored == 0 and trial.stop > up + 1e-9
        assert trial.control("t", 3.3, stimulus.measure_names(trial.measures), ["RST_B"])


@pytest.mark.parametrize("least", [[0.2e-9, 0.4e-9], [0.4e-9, 0.2e-9]])
def test_widest_pulse_takes_the_wider_grown_by_the_margin(least):
    assert search.widest(least, 0.1) == pytest.approx(0.44e-9)
    assert search.widest(least, 0.0) == pytest.approx(0.4e-9)


@pytest.mark.parametrize("value, moved", [(-0.5e-9, -0.45e-9), (0.5e-9, 0.55e-9), (0.0, 0.0)])
def test_deeper_constraint_moves_to_the_safe_side(value, moved):
    assert search.deeper(value, 0.1) == pytest.approx(moved)
    with pytest.raises(InputError):
        search.deeper(value, -0.01)


@pytest.mark.parametrize("least, margin", [([], 0.1), ([0.2e-9], -0.01)])
def test_widest_pulse_refuses_no_width_or_a_negative_margin(least, margin):
    with pytest.raises(InputError):
        search.widest(least, margin)


def fake_run(slopes, high=0.0):
    """Stand-in for ngspice: output slews grow linearly with the load, the clear's by its own slope, and a
    clear with the clock high is later by high."""
    def run(name, trials, control=(), expected=0, state=None):
        results = {}
        for label, trial in trials.items():
            found = []
            for text in trial.measures:
                name = text.split()[0]
                if name.startswith("start"):
                    port = text.split("v(")[1].split(")")[0]
                    found.append(trial.starts[port] * 3.3)
                elif name.startswith("end"):
                    port = text.split("v(")[1].split(")")[0]
                    found.append(trial.ends[port] * 3.3)
                elif " when " in text:
                    slope = slopes["clear" if name.startswith("c") else "clock"]
                    slew = 0.05e-9 + slope * trial.load
                    sign = 1 if "rise=1" in text else -1
                    middle = float(text.split("td=")[1]) + 1e-9
                    clock = trial.waves["CLK"]
                    if name.startswith("c") and (clock.events[-1][1] if clock.events else clock.start) == 1:
                        middle += high
                    found.append(middle + {"50": 0, "20": -sign, "80": sign}[name[-2:]] * slew / 2)
                else:
                    found.append(0.0)
            results[label] = found
        return results
    return run


@pytest.mark.parametrize("clock, clear", [(4e3, 2e3), (2e3, 4e3)])
def test_max_capacitance_takes_the_slower_of_clock_and_clear_in_both_orders(clock, clear):
    sync = offline(SYNC, {"RST_B": "IQ2"})
    sync.run = fake_run({"clock": clock, "clear": clear})
    limit = sync.max_capacitance()["RST_B"]
    assert limit == pytest.approx((1.6e-9 - 0.05e-9) / max(clock, clear) * 1e12, abs=1e-4)
    assert sync.fit[1] == pytest.approx(max(clock, clear))


@pytest.mark.parametrize("high", [20e-12, -20e-12])
def test_clear_entry_is_the_slower_of_clock_low_and_high_in_both_orders(high):
    sync = offline(SYNC, {"RST_B": "IQ2"})
    sync.cell.figures.leakage = [("CLK&RESET_B", 1.0)]
    sync.fit = (0.05e-9, 4e3)
    sync.run = fake_run({"clock": 4e3, "clear": 4e3}, high)
    sync.stored = {"clear0": {}, "clear1": {}}
    sync.delay_tables([0.005, 0.01])
    assert set(sync.result.delays) == {("clock", "RST_B", "rise"), ("clock", "energy", "RST_B", "rise"),
                                       ("clear", "RST_B", "fall")}
    clock_delay, _ = sync.result.delays[("clock", "RST_B", "rise")][0][0]
    clear_delay, _ = sync.result.delays[("clear", "RST_B", "fall")][0][0]
    assert clear_delay - clock_delay == pytest.approx(max(high, 0) * 1e9, abs=1e-3)


# early stop of the constraint transients
def flop_at_typ(tmp_path):
    flop = cell_at_typ(tmp_path, "dfrbp_hv_1")
    return flop, flop.cell.runner, flop.cell


def committed_constraint(kind):
    timing_type, table = {"setup_rise": ("setup_rising", "rise_constraint"),
                          "hold_fall": ("hold_rising", "fall_constraint")}[kind]
    flop = liberty.cells(liberty.read(ROOT / "lib/yarrow_hv_typ.lib"))["dfrbp_hv_1"]
    timing = next(item for item in liberty.timings(liberty.pins(flop)["D"]) if item.type == timing_type)
    return liberty.table(timing.group, table).values[0][0] * 1e-9


@pytest.mark.parametrize("kind", ["setup_rise", "hold_fall"])
def test_early_stop_gives_the_verdict_of_the_full_window(tmp_path, kind):
    flop, runner, cell = flop_at_typ(tmp_path)
    slew = flop.values["constraint_slews"][0] * 1e-9
    boundary = committed_constraint(kind)
    with runner.session(cell.key, "early", cell.deck("early", flop.deck_sources(), [])) as session:

        def ask(trial):
            names = stimulus.measure_names(trial.measures)
            return session.ask(trial.control("t", flop.vdd, names, flop.outputs), 1)["t"]

        generous = flop.constraint(kind, 1e-9, slew, slew)
        time, _ = ask(generous)
        settled = time - generous.times["edge"]
        verdicts = []
        for shift in (-3 * PS, 3 * PS):
            early = flop.constraint(kind, boundary + shift, slew, slew, settled)
            full = replace(early, stop=early.stop + 3e-9, tail=2,
                           measures=early.measures + [f"qend find v(Q) at={early.stop + 3e-9:.6g}"])
            check, end = ask(full)
            rail = end > 0.9 * flop.vdd if full.stored else end < 0.1 * flop.vdd
            verdict = flop.judge(early, ask(early))
            assert verdict == (flop.judge(early, [check]) and rail)
            verdicts.append(verdict)
    assert verdicts == [False, True]


def test_a_transient_that_ends_before_its_check_fails(tmp_path):
    flop, runner, cell = flop_at_typ(tmp_path)
    slew = flop.values["constraint_slews"][0] * 1e-9
    with runner.session(cell.key, "short", cell.deck("short", flop.deck_sources(), [])) as session:
        trial = flop.constraint("setup_rise", 0.2e-9, slew, slew, 0.3e-9)
        short = replace(trial, stop=trial.times["edge"])
        with pytest.raises(CheckFailed, match="qcheck"):
            session.ask(short.control("t", flop.vdd, stimulus.measure_names(short.measures), flop.outputs), 1)


# clear tables started from the stored state
def cell_at_typ(tmp_path, name):
    values = settings.settings(ROOT / "cells/characterisation.toml")
    corner = settings.corners(ROOT / "signoff/yarrow_hv.limits.toml")[0]
    spec = next(item for item in cells.library(ROOT / "cells/library.toml") if item.name == name)
    runner = ngspice.Runner(tmp_path / "runs", 1, 10)
    cell = combinational.Cell(spec, corner, values, runner, ROOT / "build/extracted", ROOT / "cdl", ROOT / "build/lef")
    return sequential.Sequential(cell)


def stored_state(flop, high):
    reference = flop.clear_edge(0.025e-9, 0.006e-12, high)
    ramp = reference.waves[flop.clear].slew / stimulus.RAMP
    return flop.stored_state(reference, reference.times["clear"] - ramp, "stored")


@pytest.mark.parametrize("name", ["dfrbp_hv_1", "rstsync_hv"])
@pytest.mark.parametrize("high", [False, True])
def test_stored_state_clear_agrees_with_a_clocked_one(tmp_path, name, high):
    flop = cell_at_typ(tmp_path, name)
    slew, load = 0.1e-9, 0.02e-12
    clocked = flop.clear_edge(slew, load, high)
    expected = flop.clear_figures(clocked, flop.run("clocked", {"c": clocked})["c"])
    stored = flop.stored_clear(slew, load, high)
    found = flop.clear_figures(stored, flop.run("from_state", {"s": stored}, state=stored_state(flop, high))["s"])
    assert found.keys() == expected.keys()
    for key in expected:
        for mine, theirs in zip(found[key], expected[key]):
            assert abs(mine - theirs) <= 1e-3 and abs(mine - theirs) <= 0.01 * abs(theirs), key


@pytest.mark.parametrize("name, lost", [("dfrbp_hv_1", False), ("rstsync_hv", True)])
def test_a_nodeset_on_the_outputs_alone_is_caught_or_still_agrees(tmp_path, name, lost):
    """RST_B alone does not set rstsync_hv's first flip-flop, so the loss must be caught; Q and Q_N of
    dfrbp_hv_1 set its slave through qi, so the figures must agree with a clocked clear."""
    flop = cell_at_typ(tmp_path, name)
    state = stored_state(flop, False)
    outputs = {node: volts for node, volts in state.items() if "." not in node}
    assert outputs and len(outputs) < len(state)
    slew, load = 0.1e-9, 0.02e-12
    stored = flop.stored_clear(slew, load)
    if lost:
        with pytest.raises(CheckFailed, match="stored state was lost|cq|failed"):
            flop.clear_figures(stored, flop.run("outputs_only", {"s": stored}, state=outputs)["s"])
        return
    clocked = flop.clear_edge(slew, load)
    expected = flop.clear_figures(clocked, flop.run("clocked", {"c": clocked})["c"])
    found = flop.clear_figures(stored, flop.run("outputs_only", {"s": stored}, state=outputs)["s"])
    for key in expected:
        assert found[key][0] == pytest.approx(expected[key][0], abs=1e-3, rel=0.01)


@pytest.mark.parametrize("node", ["x1.sa", "x1.ma"])
def test_a_nodeset_short_of_one_net_is_caught_or_still_agrees(tmp_path, node):
    flop = cell_at_typ(tmp_path, "dfrbp_hv_1")
    state = stored_state(flop, False)
    del state[node]
    slew, load = 0.1e-9, 0.02e-12
    clocked = flop.clear_edge(slew, load)
    expected = flop.clear_figures(clocked, flop.run("clocked", {"c": clocked})["c"])
    stored = flop.stored_clear(slew, load)
    try:
        found = flop.clear_figures(stored, flop.run("short", {"s": stored}, state=state)["s"])
    except CheckFailed:
        return
    for key in expected:
        assert found[key][0] == pytest.approx(expected[key][0], abs=1e-3, rel=0.01)


def test_nets_of_a_subcircuit(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt other A Y VDD VSS\nX0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends\n"
                       ".subckt cell A Y VDD VSS\nX0 n1 A VSS VSS sg13_hv_nmos w=1u l=0.45u\n"
                       "X1 Y n1 VDD VDD sg13_hv_pmos w=1u l=0.4u\nC0 n1 Y 1f\n.ends\n")
    assert stimulus.subckt_nets(netlist, "cell") == {"n1", "A", "VSS", "Y", "VDD"}
    with pytest.raises(InputError, match="no devices"):
        stimulus.subckt_nets(netlist, "nokit_cell")


def test_a_start_from_an_operating_point_the_static_run_did_not_take_fails():
    flop = offline(FLOP, {"Q": "IQ", "Q_N": "!IQ"}, ("CLK", "D", "RESET_B"))
    trial = flop.constraint("setup_rise", 1e-9, 0.05e-9, 0.05e-9)
    with pytest.raises(InputError, match=r"no operating point of the input levels \(0, 0, 0\)"):
        flop.start_state(trial)
    flop.operating = {(0, 0, 0): {"q": 0.0, "x1.m": 3.3}, (0, 1, 0): {"q": 0.0, "x1.m": 0.0}}
    assert flop.start_state(trial) == {"q": 0.0, "x1.m": 3.3}
    assert stimulus.nodeset_lines(flop.start_state(trial)) == [".nodeset v(q)=0", ".nodeset v(x1.m)=3.3"]


# overrun of a slow cell's outputs past the stimulus spacing

NS = 1e-9


def test_overrun_is_none_for_an_output_inside_the_spacing():
    # 0.45 ns at no load and a 0.1 ns slew: 0.55 ns, inside 0.5 ns and four slews
    assert sequential.overrun({0: [(1e-12, 0.46 * NS), (2e-12, 0.47 * NS)]}, 0.1 * NS) == 0.0


def test_overrun_just_past_the_spacing():
    # the line through the two least loads meets no load at 0.801 ns; with a 0.1 ns slew that is 1 ps late
    late = sequential.overrun({0: [(1e-12, 0.811 * NS), (2e-12, 0.821 * NS), (9e-12, 5 * NS)]}, 0.1 * NS)
    assert late == pytest.approx(1e-12, abs=1e-15)


@pytest.mark.parametrize("order", [1, -1])
def test_overrun_takes_the_latest_curve_in_either_order(order):
    curves = [[(1e-12, 0.9 * NS), (2e-12, 1.0 * NS)], [(1e-12, 1.4 * NS), (2e-12, 1.5 * NS)]][::order]
    late = sequential.overrun(dict(enumerate(curves)), 0.1 * NS)
    assert late == pytest.approx((1.3 + 0.1 - 0.5 - 0.4) * NS)


def test_overrun_needs_two_loads():
    with pytest.raises(CheckFailed, match="two loads"):
        sequential.overrun({0: [(1e-12, 0.9 * NS), (1e-12, 1.0 * NS)]}, 0.1 * NS)


def test_data_changes_early_in_a_low_phase_of_twice_the_quiet_spacing():
    assert sequential.data_time(3 * NS, 1 * NS) == pytest.approx(3.25 * NS)
    assert sequential.next_rise(3 * NS, 1 * NS) == pytest.approx(5 * NS)
