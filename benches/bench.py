import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from yarrow_deck.errors import InputError

MEASURED = re.compile(r"^measured (\w+) (\S+)$", re.M)
FLOAT = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
TIMEOUT = 600
# share of a straight ramp that lies between 20% and 80%
RAMP = 0.6
ROOT = Path(__file__).resolve().parent.parent


class SimulationFailed(Exception):
    """ngspice did not run, or its output lacks what the bench needs."""


def environment():
    """Corner, vdd, header, netlist and run folder that signoff sets; KeyError or ValueError when one is
    missing or garbled."""
    return (os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]))


def simulate(name: str, text: str, folder: Path) -> str:
    """ngspice's output of one deck, run on one thread in the folder beside the kit's .spiceinit."""
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not kit.is_file():
        raise SimulationFailed(f"no kit .spiceinit at {kit}")
    shutil.copy(kit, folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(text)
    try:
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                             env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}, timeout=TIMEOUT)
    except FileNotFoundError:
        raise SimulationFailed("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationFailed(f"ngspice ran past {TIMEOUT} s on {name}.sp") from None
    (folder / f"{name}.out").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SimulationFailed(f"ngspice exited with {run.returncode} on {folder / name}.sp")
    return run.stdout


def pwl(events, vdd: float, start: int = 0) -> str:
    """The points of a PWL source from a level through straight ramps, each (time of its 50% point, new
    level, 20% to 80% slew)."""
    points = [(0.0, start * vdd)]
    level = start
    for time, new, slew in events:
        ramp = slew / RAMP
        first, last = time - ramp / 2, time + ramp / 2
        if first <= points[-1][0]:
            raise InputError(f"the edge at {time * 1e9:g} ns overlaps the one before it")
        if new == level:
            raise InputError(f"the edge at {time * 1e9:g} ns does not change the level")
        points += [(first, level * vdd), (last, new * vdd)]
        level = new
    return " ".join(f"{time:.12g} {value:g}" for time, value in points)

def measures(text: str) -> dict:
    """Every measure that the deck echoed as a number, by name."""
    return {key: float(value) for key, value in MEASURED.findall(text) if FLOAT.fullmatch(value)}


def time_unit(library) -> float:
    """The Liberty's time_unit in seconds."""
    text = library.value("time_unit")
    match = re.fullmatch(r"(1|10|100)(ps|ns|us)", text or "")
    if not match:
        raise InputError(f"{library.where}: time_unit {text!r} is not read")
    return int(match.group(1)) * {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}[match.group(2)]


def command(name: str, description: str, measure, argv=None) -> int:
    """A bench as signoff starts it. measure(liberty, vdd, header, netlist, folder) gives the figures as
    (name, value) pairs and notes for the log; exit 2 for a missing or garbled input, 1 for a failed
    simulation."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--liberty", default="lib/yarrow_hv_{corner}.lib",
                        help="Liberty file, {corner} standing for the corner's name (default %(default)s)")
    args = parser.parse_args(argv)
    try:
        corner, vdd, header, netlist, folder = environment()
    except (KeyError, ValueError) as error:
        print(f"{name} bench: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 2
    try:
        for path in (header, netlist):
            if not Path(path).is_file():
                raise InputError(f"no file {path}")
        figures, notes = measure(ROOT / args.liberty.replace("{corner}", corner), vdd, header, netlist, folder)
    except InputError as error:
        print(f"{name} bench: {error}", file=sys.stderr)
        return 2
    except SimulationFailed as error:
        print(f"{name} bench: {error}", file=sys.stderr)
        return 1

    for figure, value in figures:
        print(f"{figure} = {value:.6g}")
    for note in notes:
        print(f"{name} bench: {note}", file=sys.stderr)
    return 0
