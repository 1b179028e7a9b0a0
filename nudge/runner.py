"""ngspice through spicelib: one run folder a worker, one thread a run, results cached by content."""

import queue
import re
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from .cache import Cache, deck_key

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

# lines of a log that mean the run itself broke, as against a measure that found no crossing
CRASH = re.compile(r"(timestep too small|simulation\(s\) aborted|fatal error|no convergence|"
                   r"singular matrix|could not find|unknown subckt|error on line|too few parameters)",
                   re.IGNORECASE)

WATCHDOG_FACTOR = 20
WATCHDOG_FLOOR = 60.0

_version_lock = threading.Lock()
_version: list[str] = []


class SimulationError(Exception):
    pass


def ngspice_version() -> str:
    with _version_lock:
        if not _version:
            executable = shutil.which("ngspice")
            if executable is None:
                raise SimulationError("ngspice is not on PATH")
            result = subprocess.run([executable, "-v"], capture_output=True, text=True)
            lines = [line.strip("* ").strip() for line in result.stdout.splitlines() if "ngspice-" in line]
            if not lines:
                raise SimulationError(f"ngspice -v printed no version line: {result.stdout!r}")
            _version.append(lines[0])
        return _version[0]


@dataclass
class Job:
    name: str
    deck: str
    estimate_seconds: float


class Runner:
    """A pool of workers, each owning build/runs/wN and running one ngspice at a time."""

    def __init__(self, build: Path, workers: int = 1, use_cache: bool = True, simulator=NGspiceSimulator):
        if workers < 1:
            raise ValueError(f"worker count must be at least 1, got {workers}")
        self.build = Path(build)
        self.workers = workers
        self.cache = Cache(self.build / "cache") if use_cache else None
        self.simulator = simulator
        self.simulator.set_compatibility_mode(None)
        self.folders: queue.Queue[Path] = queue.Queue()
        for index in range(workers):
            folder = self.build / "runs" / f"w{index}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / ".spiceinit").write_text(SPICEINIT)
            self.folders.put(folder)
        self.simulated = 0
        self.cached = 0
        self._count_lock = threading.Lock()

    def run(self, job: Job) -> list[str]:
        """The lines the deck printed that start with 'row '."""
        folder = self.folders.get()
        try:
            return self._run_in(folder, job)
        finally:
            self.folders.put(folder)

    def run_all(self, jobs: list[Job]) -> list[list[str]]:
        if self.workers == 1 or len(jobs) <= 1:
            return [self.run(job) for job in jobs]
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            return list(pool.map(self.run, jobs))

    def _run_in(self, folder: Path, job: Job) -> list[str]:
        key = None
        if self.cache is not None:
            key = deck_key(job.deck, folder, ngspice_version())
            hit = self.cache.get(key)
            if hit is not None:
                with self._count_lock:
                    self.cached += 1
                return hit.splitlines()

        deck = folder / "deck.sp"
        log = folder / "deck.log"
        deck.write_text(job.deck)
        log.unlink(missing_ok=True)
        watchdog = max(WATCHDOG_FLOOR, WATCHDOG_FACTOR * job.estimate_seconds)
        try:
            code = self.simulator.run(deck, timeout=watchdog, cwd=folder, exe_log=True)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{job.name}: ngspice ran past the watchdog of {watchdog:.0f} s "
                                  f"(20 times the estimated {job.estimate_seconds:.1f} s); the run stops")
        except Exception as error:
            raise SimulationError(f"{job.name}: ngspice could not be started: {error}") from error
        if not log.is_file():
            raise SimulationError(f"{job.name}: ngspice wrote no log (exit code {code})")
        text = log.read_text(errors="replace")
        crash = CRASH.search(text)
        if code != 0 or crash:
            reason = crash.group(0) if crash else f"exit code {code}"
            raise SimulationError(f"{job.name}: ngspice failed ({reason}); deck kept in {deck}")

        rows = [line.strip() for line in text.splitlines() if line.startswith("row ")]
        with self._count_lock:
            self.simulated += 1
        if self.cache is not None:
            self.cache.put(key, "\n".join(rows) + "\n")
        return rows
