import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from yarrow_deck import cells as cell_list
from yarrow_deck.characterise import liberty, specify
from yarrow_deck.characterise.combinational import Cell
from yarrow_deck.characterise.ngspice import Runner
from yarrow_deck.characterise.settings import corners, settings
from yarrow_deck.errors import CheckFailed, InputError


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m yarrow_deck.characterise")
    parser.add_argument("--library", default="cells/library.toml")
    parser.add_argument("--settings", default="cells/characterisation.toml")
    parser.add_argument("--limits", default="signoff/yarrow_hv.limits.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--cdl", default="cdl")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--out", default="build")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("cells", nargs="*", help="only these cells (default: all of the library)")
    args = parser.parse_args(argv)
    try:
        return _main(args)
    except InputError as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 2
    except CheckFailed as error:
        print(f"characterise: failed: {error}", file=sys.stderr)
        return 1


def _main(args) -> int:
    values = settings(Path(args.settings))
    found_corners = corners(Path(args.limits))
    specs = cell_list.library(Path(args.library))
    left_out = []
    if args.cells:
        unknown = sorted(set(args.cells) - {spec.name for spec in specs})
        if unknown:
            raise InputError(f"{unknown[0]} is not in {args.library}")
        left_out = [spec.name for spec in specs if spec.name not in args.cells]
        specs = [spec for spec in specs if spec.name in args.cells]
    if args.workers < 1:
        raise InputError("--workers must be at least 1")
    out = Path(args.out)
    runner = Runner(out / "characterise", args.workers, values["runs_per_cell"])
    jobs = [Cell(spec, corner, values, runner, Path(args.extracted), Path(args.cdl), Path(args.lef))
            for corner in found_corners for spec in specs]

    def work(job):
        try:
            return job.characterise(), None
        except CheckFailed as error:
            return None, str(error)

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        outcomes = list(pool.map(work, jobs))
    wall = time.monotonic() - start

    failed = [message for _, message in outcomes if message]
    failed_cells = {job.spec.name for job, (_, message) in zip(jobs, outcomes) if message}
    (out / "lib").mkdir(parents=True, exist_ok=True)
    source = f"{args.library}, {args.settings}, {args.limits} and {args.extracted}/"
    for corner in found_corners:
        figures = [result for job, (result, _) in zip(jobs, outcomes)
                   if result and job.corner == corner and job.spec.name not in failed_cells]
        (out / "lib" / f"yarrow_hv_{corner.name}.lib").write_text(liberty.text(corner, values, figures, source))

    typical = next((corner for corner in found_corners if corner.process == "tt"), None)
    if typical is None:
        raise InputError(f"{args.limits}: no corner of process tt for the specify blocks")
    if not failed:
        # models of cells left out of a partial run keep their specify blocks as they are
        counts = specify.add_specify(out / "verilog", out / "lib" / f"yarrow_hv_{typical.name}.lib", left_out)
        print(f"specify blocks from yarrow_hv_{typical.name}.lib: "
              + ", ".join(f"{name} {count}" for name, count in sorted(counts.items())))

    print(f"{'cell':14s} {'corner':6s} {'runs':>4s} {'seconds':>8s}")
    for corner in found_corners:
        for spec in specs:
            key = (spec.name, corner.name)
            print(f"{spec.name:14s} {corner.name:6s} {runner.counts[key]:4d} {runner.seconds[key]:8.1f}")
    for job, (result, _) in zip(jobs, outcomes):
        if result and result.sequential:
            line = (f"{job.spec.name} at {job.corner.name}: {result.sequential.trials} constraint and pulse width "
                    "transients")
            counts = list(result.sequential.points.values())
            if counts:
                line += (f"; per constraint point {sum(counts) / len(counts):.1f} judged on average, "
                         f"{max(counts)} at most")
            print(line)
    for corner in found_corners:
        runs = sum(count for (_, name), count in runner.counts.items() if name == corner.name)
        seconds = sum(value for (_, name), value in runner.seconds.items() if name == corner.name)
        print(f"{corner.name}: {runs} ngspice runs, {seconds:.1f} s of ngspice time")
    print(f"{sum(runner.counts.values())} ngspice runs on {args.workers} workers in {wall:.1f} s; "
          f"wrote {out}/lib/" + ", ".join(f"yarrow_hv_{corner.name}.lib" for corner in found_corners))
    for message in failed:
        print(f"characterise: failed: {message}", file=sys.stderr)
    return 1 if failed else 0

