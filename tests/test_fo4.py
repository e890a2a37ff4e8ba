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
  cell (inv) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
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


def edge_liberty(rise_scale, fall_scale) -> str:
    return EDGES.substitute(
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


@pytest.mark.parametrize("cell, message", [
    ("buf", "negative_unate"),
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


def test_fo4_of_inv_hv_1_against_a_chain(tmp_path):
    """The Liberty FO4 point of inv_hv_1 at typ beside a chain of extracted inverters, each driving four."""
    found = fo4.fo4(ROOT / "lib/yarrow_hv_typ.lib", "inv_hv_1")
    netlist = ROOT / "build/extracted/inv_hv_1.spice"
    assert netlist.is_file(), "run make first: signoff extract writes the netlist"
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
    shutil.copy(models / ".spiceinit", tmp_path / ".spiceinit")
    (tmp_path / "chain.sp").write_text((CASES / "inv_hv_1_chain.sp").read_text().replace("{netlist}", str(netlist)))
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
