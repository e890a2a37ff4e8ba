import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests/cases/block/counter_bench.v"
ROUTED = ROOT / "build/block/results/yarrow_hv/yarrow_block/base/6_final.v"

# rising edges of CLK since the release, RST_B, then Q0 to Q3, then QS of the DICE flop, which samples
# S as it toggles 5 ns after each edge, then QP of the flop that samples S and is never reset, so it is
# unknown until the first edge
EXPECTED = """\
chain 0 0
reset 0 0 0000 0 x
chain 1 1
edge 1 0 0000 0 1
edge 2 1 0000 0 0
edge 3 1 1000 1 1
edge 4 1 1100 0 0
edge 5 1 1110 1 1
edge 6 1 1111 0 0
edge 7 1 0111 1 1
edge 8 1 0011 0 0
edge 9 1 0001 1 1
edge 10 1 0000 0 0
edge 11 1 1000 1 1
edge 12 1 1100 0 0
edge 13 1 1110 1 1
edge 14 1 1111 0 0
clear 14 0 0000 0 0
edge 1 0 0000 0 1
edge 2 1 0000 0 0
edge 3 1 1000 1 1
edge 4 1 1100 0 0
""".splitlines()


def simulate(tmp_path: Path, netlist: Path, models: list, *options) -> list:
    # iverilog missing is an error here, never a skip
    program = tmp_path / "bench"
    compiled = subprocess.run(["iverilog", *options, "-o", str(program), str(BENCH), *map(str, models), str(netlist)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return [line for line in result.stdout.splitlines() if line.split(" ")[0] in ("chain", "reset", "edge", "clear")]


@pytest.mark.parametrize("netlist, options", [
    (ROOT / "flow/block/yarrow_block.v", ()),
    (ROUTED, ()),
    (ROUTED, ("-gspecify",)),
], ids=["structural", "routed", "routed-specify"])
def test_counter_sequence(tmp_path, netlist, options):
    assert netlist.is_file(), f"no netlist {netlist}; make block writes the routed one"
    assert simulate(tmp_path, netlist, sorted((ROOT / "verilog").glob("*.v")), *options) == EXPECTED


def test_one_stage_synchroniser_is_caught(tmp_path):
    models = [path for path in sorted((ROOT / "verilog").glob("*.v")) if path.name != "rstsync_hv.v"]
    single = tmp_path / "rstsync_hv.v"
    single.write_text((ROOT / "verilog/rstsync_hv.v").read_text().replace("assign RST_B = IQ2;", "assign RST_B = IQ1;"))
    assert "IQ1;\n  specify" in single.read_text()
    lines = simulate(tmp_path, ROOT / "flow/block/yarrow_block.v", models + [single])
    assert lines[3] == "edge 1 1 0000 0 1" and lines != EXPECTED
