import math
import os
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

import pytest

from yarrow_deck import fo4, liberty
from yarrow_deck.errors import CheckFailed, InputError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/fo4"
LINEAR = CASES / "linear_inv.lib"
DELAY_BOUND = 0.12
ENERGY_BOUND = 0.05

EDGES = Template("""library (edges) {
  nom_voltage : 1.5;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.0");
    index_2 ("0.001, 0.1");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.0");
    index_2 ("0.001, 0.1");
  }
  cell ($cell) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin ($output) {
      direction : output;
      function : "$function";
      timing () {
        related_pin : "A";
        timing_sense : $sense;
        cell_rise (delay_2x2) {
          values ($cell_rise);
        }
        rise_transition (delay_2x2) {
          values ($rise_transition);
        }
        cell_fall (delay_2x2) {
          values ($cell_fall);
        }
        fall_transition (delay_2x2) {
          values ($fall_transition);
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ($rise_power);
        }
        fall_power (energy_2x2) {
          values ($fall_power);
        }
      }
    }
  }
}
""")

# planes a + b slew + c load, laid on the grid of the templates above
TRANSITION = (0.02, 0.25, 5.0)
DELAY = (0.01, 0.2, 6.0)
ENERGY = (0.001, 0.004, 0.5)


def plane(coefficients, scale) -> str:
    a, b, c = coefficients
    rows = [", ".join(f"{scale * (a + b * slew + c * load):.10g}" for load in (0.001, 0.1)) for slew in (0.01, 1.0)]
    return ", ".join(f'"{row}"' for row in rows)


def edge_liberty(rise_scale, fall_scale, cell="inv", output="Y", function="!A", sense="negative_unate") -> str:
    return EDGES.substitute(
        cell=cell, output=output, function=function, sense=sense,
        cell_rise=plane(DELAY, rise_scale), rise_transition=plane(TRANSITION, rise_scale),
        rise_power=plane(ENERGY, rise_scale), cell_fall=plane(DELAY, fall_scale),
        fall_transition=plane(TRANSITION, fall_scale), fall_power=plane(ENERGY, fall_scale))


def rise_table():
    cell = liberty.cells(liberty.read(LINEAR))["inv"]
    (timing,) = liberty.timings(liberty.pins(cell)["Y"])
    return liberty.table(timing.group, "cell_rise")


def test_lookup_on_the_grid_between_and_beyond():
    table = rise_table()
    assert fo4.lookup(table, 0.01, 0.001) == pytest.approx(0.016)
    assert fo4.lookup(table, 1.0, 0.1) == pytest.approx(1.105)
    # cell_rise = 0.005 + 0.3 slew + 8 load
    assert fo4.lookup(table, 0.5, 0.05) == pytest.approx(0.005 + 0.15 + 0.4)
    assert fo4.lookup(table, 2.0, 0.2) == pytest.approx(0.005 + 0.6 + 1.6)
    assert fo4.lookup(table, 0.0, 0.0) == pytest.approx(0.005)


def test_fo4_by_hand():
    """Slews meet where rise = 0.09 + slew_fall / 2 and fall = 0.11 + slew_rise / 2 (load 0.008 pF)."""
    found = fo4.fo4(LINEAR, "inv")
    assert found.load == pytest.approx(0.008)
    assert found.rise_slew == pytest.approx(0.145 / 0.75, abs=1e-6)
    assert found.fall_slew == pytest.approx(0.11 + 0.145 / 1.5, abs=1e-6)
    assert found.rise == pytest.approx(0.131, abs=1e-6)
    assert found.fall == pytest.approx(0.0936667, abs=1e-6)
    assert found.internal == pytest.approx(0.0113333, abs=1e-6)
    assert found.total == pytest.approx(0.0193333, abs=1e-6)


@pytest.mark.parametrize("rise_scale, fall_scale", [(2, 1), (1, 2)], ids=["rise_slower", "fall_slower"])
def test_fo4_takes_each_edge_after_the_other(tmp_path, rise_scale, fall_scale):
    """At the FO4 load of 0.008 pF the planes read transition 0.06 + s/4, delay 0.058 + s/5 and energy
    0.005 + s/250. The rising tables are rise_scale times them and the falling ones fall_scale times."""
    path = tmp_path / "edges.lib"
    path.write_text(edge_liberty(rise_scale, fall_scale))
    found = fo4.fo4(path, "inv")

    # the rising output's input falls, so it takes the falling slew, and the other way round
    rise_slew = rise_scale * 0.06 * (1 + fall_scale / 4) / (1 - rise_scale * fall_scale / 16)
    fall_slew = fall_scale * (0.06 + rise_slew / 4)
    rise = rise_scale * (0.058 + fall_slew / 5)
    fall = fall_scale * (0.058 + rise_slew / 5)
    internal = rise_scale * (0.005 + fall_slew / 250) + fall_scale * (0.005 + rise_slew / 250)

    assert found.load == pytest.approx(0.008)
    assert found.voltage == 1.5
    assert found.rise_slew == pytest.approx(rise_slew, abs=1e-6)
    assert found.fall_slew == pytest.approx(fall_slew, abs=1e-6)
    assert found.rise == pytest.approx(rise, abs=1e-6)
    assert found.fall == pytest.approx(fall, abs=1e-6)
    assert found.internal == pytest.approx(internal, abs=1e-6)
    assert found.total == pytest.approx(internal + 0.008 * 1.5 ** 2, abs=1e-6)


def buffer_liberty(tmp_path, rise_scale, fall_scale, sense="positive_unate"):
    path = tmp_path / "buffer.lib"
    path.write_text(edge_liberty(rise_scale, fall_scale, cell="buf", output="X", function="A", sense=sense))
    return path


def test_fo4_of_a_buffer_by_hand(tmp_path):
    """Rising tables twice the planes, falling ones equal to them: at 0.008 pF the rising slew meets
    0.12 + s/2 at 0.24 ns and the falling one 0.06 + s/4 at 0.08 ns."""
    found = fo4.fo4(buffer_liberty(tmp_path, 2, 1), "buf")
    assert found.sense == "positive_unate"
    assert found.capacitance == 0.002
    assert found.load == pytest.approx(0.008)
    assert found.rise_slew == pytest.approx(0.24, abs=1e-6)
    assert found.fall_slew == pytest.approx(0.08, abs=1e-6)
    # 2 (0.058 + 0.24 / 5) and 0.058 + 0.08 / 5
    assert found.rise == pytest.approx(0.212, abs=1e-6)
    assert found.fall == pytest.approx(0.074, abs=1e-6)
    assert found.delay == pytest.approx(0.143, abs=1e-6)
    # 2 (0.005 + 0.24 / 250) + 0.005 + 0.08 / 250, and 0.008 pF at 1.5 V
    assert found.internal == pytest.approx(0.01724, abs=1e-7)
    assert found.total == pytest.approx(0.01724 + 0.018, abs=1e-7)


@pytest.mark.parametrize("rise_scale, fall_scale", [(2, 1), (1, 2)], ids=["rise_slower", "fall_slower"])
def test_fo4_of_a_buffer_takes_each_edge_after_its_own(tmp_path, rise_scale, fall_scale):
    """The inverter's planes as above; a buffer's rising output follows a rising input, so each slew settles
    on its own edge's transition table alone."""
    found = fo4.fo4(buffer_liberty(tmp_path, rise_scale, fall_scale), "buf")

    rise_slew = rise_scale * 0.06 / (1 - rise_scale / 4)
    fall_slew = fall_scale * 0.06 / (1 - fall_scale / 4)
    rise = rise_scale * (0.058 + rise_slew / 5)
    fall = fall_scale * (0.058 + fall_slew / 5)
    internal = rise_scale * (0.005 + rise_slew / 250) + fall_scale * (0.005 + fall_slew / 250)

    # the crossed edges of an inverter would give numbers well apart from these
    crossed_rise_slew = rise_scale * 0.06 * (1 + fall_scale / 4) / (1 - rise_scale * fall_scale / 16)
    crossed_fall_slew = fall_scale * (0.06 + crossed_rise_slew / 4)
    assert abs(crossed_rise_slew - rise_slew) > 0.1 * rise_slew
    assert abs(crossed_fall_slew - fall_slew) > 0.1 * fall_slew
    assert abs(rise_scale * (0.058 + crossed_fall_slew / 5) - rise) > 0.01 * rise

    assert found.rise_slew == pytest.approx(rise_slew, abs=1e-6)
    assert found.fall_slew == pytest.approx(fall_slew, abs=1e-6)
    assert found.rise == pytest.approx(rise, abs=1e-6)
    assert found.fall == pytest.approx(fall, abs=1e-6)
    assert found.internal == pytest.approx(internal, abs=1e-6)
    assert found.total == pytest.approx(internal + 0.008 * 1.5 ** 2, abs=1e-6)


def second_arc(text: str) -> str:
    start = text.index("      timing () {")
    end = text.index("      internal_power () {")
    return text[:end] + text[start:end] + text[end:]


def second_input(text: str) -> str:
    pin = "    pin (A) {\n      direction : input;\n      capacitance : 0.002;\n    }\n"
    assert pin in text
    return text.replace(pin, pin + pin.replace("(A)", "(B)"), 1)


def no_sense(text: str) -> str:
    line = "        timing_sense : positive_unate;\n"
    assert line in text
    return text.replace(line, "", 1)


@pytest.mark.parametrize("sense, edit, message", [
    ("non_unate", None, "needs one negative_unate or positive_unate arc from A to X"),
    ("positive_unate", no_sense, "needs one negative_unate or positive_unate arc from A to X"),
    ("positive_unate", second_arc, "needs one negative_unate or positive_unate arc from A to X"),
    ("positive_unate", second_input, "buf has 2 input pins"),
], ids=["non_unate", "no_sense", "two_arcs", "two_inputs"])
def test_fo4_refuses_a_cell_that_is_no_inverter_or_buffer(tmp_path, sense, edit, message):
    path = buffer_liberty(tmp_path, 1, 1, sense)
    if edit:
        path.write_text(edit(path.read_text()))
    with pytest.raises(InputError, match=message):
        fo4.fo4(path, "buf")
    assert fo4.main([str(path), "buf"]) == 2


def test_fo4_takes_given_pins(tmp_path):
    path = buffer_liberty(tmp_path, 1, 1)
    path.write_text(second_input(path.read_text()))
    assert fo4.fo4(path, "buf", "A", "X").rise_slew == pytest.approx(0.08, abs=1e-6)
    with pytest.raises(InputError, match="buf has no pin Y"):
        fo4.fo4(path, "buf", "A", "Y")
    with pytest.raises(InputError, match="arc from B to X"):
        fo4.fo4(path, "buf", "B", "X")


def test_flop_refuses_a_buffer_for_its_inverter(tmp_path):
    with pytest.raises(InputError, match="buf is not an inverter"):
        fo4.flop(buffer_liberty(tmp_path, 1, 1), "dff", "buf")


def test_fo4_command_prints_a_buffer(tmp_path, capsys):
    assert fo4.main([str(LINEAR), "inv", str(buffer_liberty(tmp_path, 2, 1)), "buf"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2].split() == ["buf", "1.50", "2.00", "212.0", "74.0", "143.0", "160.0", "17.24", "35.24"]


@pytest.mark.parametrize("cell, message", [
    ("buf", "internal_power"),
    ("swapped", "axes"),
    ("none", "no cell none"),
])
def test_fo4_refuses(cell, message):
    with pytest.raises(InputError, match=message):
        fo4.fo4(LINEAR, cell)


def test_fo4_refuses_a_garbled_or_missing_liberty(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(LINEAR.read_text().replace("capacitance : 0.002;", "capacitance : 0.002", 1))
    with pytest.raises(InputError):
        fo4.fo4(path, "inv")
    with pytest.raises(InputError):
        fo4.fo4(tmp_path / "none.lib", "inv")


def test_fo4_command_exit_codes(capsys):
    assert fo4.main([str(LINEAR), "inv"]) == 0
    assert "inv" in capsys.readouterr().out
    assert fo4.main([str(LINEAR)]) == 2
    assert fo4.main([str(LINEAR), "buf"]) == 2


@pytest.mark.parametrize("old, new, flop, message", [
    ("  nom_voltage : 1.0;\n", "", False, "library linear has no nom_voltage"),
    ("  nom_voltage : 1.0;", "  nom_voltage : 1.0V;", False, "nom_voltage is '1.0V', not a number"),
    ("  nom_voltage : 1.0;", "  nom_voltage : nan;", False, "nom_voltage is 'nan', not a number"),
    ("      capacitance : 0.002;\n", "", False, "pin A has no capacitance"),
    ("      capacitance : 0.002;", "      capacitance : abc;", False, "capacitance is 'abc', not a number"),
    ("    area : 42.0;\n", "", True, "cell dff has no area"),
    ("    area : 42.0;", "    area : 42..0;", True, "area is '42..0', not a number"),
    ("  nom_voltage : 1.0;", "  nom_voltage : 0;", False, "nom_voltage of library linear is 0, not positive"),
    ("      capacitance : 0.002;", "      capacitance : -0.002;", False,
     "capacitance of pin A is -0.002, not positive"),
], ids=["no_nom_voltage", "nom_voltage_1.0V", "nom_voltage_nan", "no_capacitance", "capacitance_abc", "no_area",
        "area_42..0", "nom_voltage_0", "capacitance_negative"])
def test_fo4_command_names_a_missing_or_garbled_entry(tmp_path, capsys, old, new, flop, message):
    text = LINEAR.read_text()
    assert old in text
    path = tmp_path / "entry.lib"
    path.write_text(text.replace(old, new, 1))
    argv = ["--flop", str(path), "dff", "inv"] if flop else [str(path), "inv"]
    assert fo4.main(argv) == 2
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("bound", [DELAY_BOUND, ENERGY_BOUND, 0.02])
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_agrees_inside_and_just_past_each_bound(bound, sign):
    reference = 0.1254
    assert fo4.agrees(reference * (1 + sign * (bound - 0.001)), reference, bound)
    assert not fo4.agrees(reference * (1 + sign * (bound + 0.001)), reference, bound)


def test_agrees_takes_the_share_of_the_reference():
    # 0.13 is 13% of 1.0 and 11.5% of 1.13
    assert not fo4.agrees(1.13, 1.0, 0.12)
    assert fo4.agrees(1.0, 1.13, 0.12)


@pytest.mark.parametrize("value, reference, bound", [
    (1.0, 0.0, 0.12), (1.0, -1.0, 0.12), (1.0, math.nan, 0.12), (1.0, math.inf, 0.12), (1.0, None, 0.12),
    (1.0, "1.0", 0.12), (math.nan, 1.0, 0.12), (-math.inf, 1.0, 0.12), (None, 1.0, 0.12),
    (1.0, 1.0, 0.0), (1.0, 1.0, -0.12), (1.0, 1.0, math.nan),
])
def test_agrees_refuses_a_broken_number(value, reference, bound):
    with pytest.raises(CheckFailed):
        fo4.agrees(value, reference, bound)


@pytest.mark.parametrize("cell, sense", [("inv_hv_1", "negative_unate"), ("buf_hv_1", "positive_unate")])
def test_fo4_against_a_chain(tmp_path, cell, sense):
    """The Liberty FO4 point at typ beside a chain of the extracted cell, each stage driving four."""
    found = fo4.fo4(ROOT / "lib/yarrow_hv_typ.lib", cell)
    assert found.sense == sense
    netlist = ROOT / f"build/extracted/{cell}.spice"
    assert netlist.is_file(), "run make first: signoff extract writes the netlist"
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
    shutil.copy(models / ".spiceinit", tmp_path / ".spiceinit")
    (tmp_path / "chain.sp").write_text((CASES / f"{cell}_chain.sp").read_text().replace("{netlist}", str(netlist)))
    result = subprocess.run(["ngspice", "-b", "chain.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    match = re.search(r"^fo4 (\S+) (\S+) (\S+)$", result.stdout, re.M)
    assert match, result.stdout[-2000:]
    rise, fall, charge = (float(value) for value in match.groups())
    # the chain's loads switch, so their charge differs a little from the lumped pin capacitance
    assert fo4.agrees(found.rise, rise * 1e9, DELAY_BOUND), f"Liberty {found.rise:.4g} ns, chain {rise * 1e9:.4g} ns"
    assert fo4.agrees(found.fall, fall * 1e9, DELAY_BOUND), f"Liberty {found.fall:.4g} ns, chain {fall * 1e9:.4g} ns"
    energy = -charge * 3.3 * 1e12
    assert fo4.agrees(found.total, energy, ENERGY_BOUND), f"Liberty {found.total:.4g} pJ, chain {energy:.4g} pJ"


def test_flop_figures_by_hand():
    """At the inverter's FO4 point (slew 0.2 ns, load 0.008 pF) the flop's tables give these values."""
    found = fo4.flop(LINEAR, "dff", "inv")
    assert found.slew == pytest.approx(0.2, abs=1e-6)
    assert found.rise == pytest.approx(0.28, abs=1e-6)
    assert found.fall == pytest.approx(0.29, abs=1e-6)
    # the greater of the rising and falling data constraints: falling for setup, rising for hold
    assert found.setup == pytest.approx(0.12, abs=1e-6)
    assert found.hold == pytest.approx(0.09, abs=1e-6)
    assert found.area == 42.0


def test_flop_figures_refused():
    with pytest.raises(InputError, match="no cell"):
        fo4.flop(LINEAR, "nodff", "inv")
    with pytest.raises(InputError, match="0 rising_edge arcs"):
        fo4.flop(LINEAR, "inv", "inv", clock="A", data="A", output="Y")
