import os
import queue
import re
import shutil
import subprocess
import threading
import time
from collections import defaultdict
from contextlib import contextmanager
from pathlib import Path

from yarrow_deck.characterise.settings import Corner
from yarrow_deck.errors import CheckFailed, InputError

MODELS = (("cornerMOSlv.lib", "mos_{process}"), ("cornerMOShv.lib", "mos_{process}"),
          ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"),
          ("cornerDIO.lib", "dio_{process}"))
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def spice(value: float) -> str:
    return f"{value:.6g}"


class Runner:
    """ngspice in batch, one single-threaded run at a time in each worker folder."""

    def __init__(self, folder: Path, workers: int, limit: int):
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise InputError("PDK_ROOT is not set")
        self.models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
        if not (self.models / ".spiceinit").is_file():
            raise InputError(f"no ngspice set-up in {self.models}")
        if not shutil.which("ngspice"):
            raise InputError("ngspice is not on PATH")
        self.environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
        self.limit = limit
        self.lock = threading.Lock()
        self.counts = defaultdict(int)
        self.seconds = defaultdict(float)
        self.free = queue.Queue()
        shutil.rmtree(folder, ignore_errors=True)
        for index in range(workers):
            worker = folder / f"worker{index}"
            worker.mkdir(parents=True)
            shutil.copy(self.models / ".spiceinit", worker / ".spiceinit")
            self.free.put(worker)

    def header(self, title: str, corner: Corner, netlist: Path) -> list:
        lines = [f"* {title}"]
        for file, section in MODELS:
            lines.append(f".lib {self.models / 'models' / file} {section.format(process=corner.process)}")
        lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", f'.include "{netlist.resolve()}"']
        return lines

    def run(self, key: tuple, name: str, deck: str, expected: int) -> dict:
        with self.lock:
            if self.counts[key] >= self.limit:
                raise CheckFailed(f"{key[0]} at {key[1]}: more than {self.limit} ngspice runs")
            self.counts[key] += 1
        worker = self.free.get()
        try:
            (worker / f"{name}.sp").write_text(deck)
            start = time.monotonic()
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=worker, env=self.environment,
                                    capture_output=True, text=True)
            elapsed = time.monotonic() - start
            log = worker / f"{name}.log"
            log.write_text(result.stdout + result.stderr)
        finally:
            self.free.put(worker)
        with self.lock:
            self.seconds[key] += elapsed
        return parse(result.returncode, result.stdout + result.stderr, expected, f"{name} ({log})")


    @contextmanager
    def session(self, key: tuple, name: str, deck: str):
        """One ngspice process in pipe mode, asked for one trial after another (a bisection)."""
        with self.lock:
            if self.counts[key] >= self.limit:
                raise CheckFailed(f"{key[0]} at {key[1]}: more than {self.limit} ngspice runs")
            self.counts[key] += 1
        worker = self.free.get()
        start = time.monotonic()
        (worker / f"{name}.sp").write_text(deck)
        log = (worker / f"{name}.log").open("w")
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", f"{name}.sp"], cwd=worker,
                                   env=self.environment, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, bufsize=1)
        try:
            session = Session(process, log, f"{name} ({worker / f'{name}.log'})")
            session.ask(["set num_threads=1"], 0)
            yield session
        finally:
            if process.poll() is None:
                process.stdin.write("quit\n")
                process.stdin.close()
                process.wait()
            log.close()
            self.free.put(worker)
            with self.lock:
                self.seconds[key] += time.monotonic() - start


class Session:
    def __init__(self, process, log, where: str):
        self.process = process
        self.log = log
        self.where = where
        self.asked = 0

    def ask(self, control: list, expected: int) -> dict:
        """Run control lines and read their results, to a marker echoed after them."""
        self.asked += 1
        marker = f"yd_done_{self.asked}"
        try:
            self.process.stdin.write("\n".join(control + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise CheckFailed(f"{self.where}: ngspice stopped") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise CheckFailed(f"{self.where}: ngspice stopped before trial {self.asked} ended")
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        return parse(0, "".join(lines), expected, self.where)


def parse(returncode: int, text: str, expected: int, where: str) -> dict:
    """Result lines 'yd KEY number ...'; any error, failed measure or short line fails the run."""
    if returncode:
        raise CheckFailed(f"{where}: ngspice exited {returncode}")
    for line in text.splitlines():
        if re.search(r"\berror\b|\bfailed\b|\bnan\b|\binf\b", line, re.IGNORECASE):
            raise CheckFailed(f"{where}: {line.strip()}")
    results = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "yd":
            continue
        if len(words) < 3 or not all(NUMBER.match(word) for word in words[2:]):
            raise CheckFailed(f"{where}: cannot read result {line.strip()!r}")
        if words[1] in results:
            raise CheckFailed(f"{where}: result {words[1]} given twice")
        results[words[1]] = [float(word) for word in words[2:]]
    if len(results) != expected:
        raise CheckFailed(f"{where}: {len(results)} results, {expected} expected")
    return results
