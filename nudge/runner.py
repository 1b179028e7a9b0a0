"""ngspice through spicelib: one run folder a worker, one thread a run, results cached by content."""

import hashlib
import queue
import re
import resource
import shutil
import signal
import subprocess
import threading
import weakref
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from . import decks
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

# A meas that finds no crossing prints its own error line and leaves its value unset, so the
# echo after it prints an empty word and a second error line. Both are expected, exactly as
# ngspice 45 words them; every other error line fails the deck.
FAILED_MEASURE = re.compile(r"Error: measure  (\S+)  trig\((?:TRIG|TARG)\) : out of interval")
UNSET = re.compile(r"Error: &(\S+): no such variable\.")
ERROR = re.compile(r"^\s*error|error:|no such command|could not set", re.IGNORECASE)

WATCHDOG_FACTOR = 20
WATCHDOG_FLOOR = 60.0

# ngspice 45 exits 130 on SIGINT or dies of the signal, depending on when it comes
INTERRUPTED_CODES = {130, -signal.SIGINT, -signal.SIGTERM}

_runners: "weakref.WeakSet[Runner]" = weakref.WeakSet()

_version_lock = threading.Lock()
_version: list[str] = []


class SimulationError(Exception):
    pass


class Interrupted(KeyboardInterrupt):
    """A run stopped by Ctrl-C or a signal: no ngspice failure, and nothing is filed under failed/."""


def stop_all() -> None:
    """Start no further deck in any runner; called from the SIGINT handler."""
    for runner in list(_runners):
        runner.stopped.set()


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
    netlist: Path | None = None


def read_log(text: str) -> tuple[list[str], list[set[str]], str | None]:
    """Row lines, the measures reported failed before each, and the first unexpected error line."""
    rows, reports, failed = [], [], set()
    for line in text.splitlines():
        measure = FAILED_MEASURE.fullmatch(line)
        unset = UNSET.fullmatch(line)
        if measure:
            failed.add(measure.group(1))
        elif unset and unset.group(1) in failed:
            continue
        elif ERROR.search(line):
            return rows, reports, line.strip()
        elif line.startswith("row "):
            rows.append(line)
            reports.append(failed)
            failed = set()
    return rows, reports, None


def check_rows(rows: list[str], reports: list[set[str]] | None, job: Job) -> None:
    """Rows against the deck's echo lines: each once, full, and empty only where the log
    reported that measure failed. Without reports, as for a cache entry, the form alone."""
    layout = decks.echoed(job.deck, job.name)
    widths = {len(names) for names in layout}
    if len(widths) > 1:
        raise decks.DeckError(f"{job.name}: echo lines of {sorted(widths)} values")
    decks.parse_rows(rows, len(layout), widths.pop() if widths else 0, job.name, allow_missing=True)
    for line, failed in zip(rows, reports or []):
        index, values = decks.row_values(line)
        for measure, value in zip(layout[index], values):
            if value is None and measure not in failed:
                raise decks.DeckError(f"{job.name}: no value for {measure} and no failed measure "
                                      f"reported in {line!r}")


def _cpu_seconds(who: int) -> float:
    usage = resource.getrusage(who)
    return usage.ru_utime + usage.ru_stime


class CpuMeter:
    """CPU seconds of the child processes (the ngspice runs) and of this process between start() and stop().

    A child counts only once it has been waited for, so stop() comes after the last run has returned."""

    def __init__(self):
        self.ngspice = 0.0
        self.python = 0.0
        self._began: tuple[float, float] | None = None

    def start(self) -> "CpuMeter":
        self._began = (_cpu_seconds(resource.RUSAGE_CHILDREN), _cpu_seconds(resource.RUSAGE_SELF))
        return self

    def stop(self) -> "CpuMeter":
        if self._began is None:
            raise RuntimeError("the CPU meter was stopped before it was started")
        children, own = self._began
        self.ngspice = _cpu_seconds(resource.RUSAGE_CHILDREN) - children
        self.python = _cpu_seconds(resource.RUSAGE_SELF) - own
        return self

    def __enter__(self) -> "CpuMeter":
        return self.start()

    def __exit__(self, *exception) -> None:
        self.stop()

    def figures(self, states: int) -> dict:
        """The cost keys of the characterise summary, for a run of this many side states."""
        return {"cpu_seconds": {"ngspice": round(self.ngspice, 3), "python": round(self.python, 3)},
                "side_states": states,
                "cpu_seconds_per_state": round((self.ngspice + self.python) / states, 3)}


class Runner:
    """A pool of workers, each owning build/runs/wN and running one ngspice at a time."""

    def __init__(self, build: Path, workers: int = 1, use_cache: bool = True, simulator=NGspiceSimulator,
                 cache: Path | None = None):
        if workers < 1:
            raise ValueError(f"worker count must be at least 1, got {workers}")
        self.build = Path(build)
        self.workers = workers
        self.cache = Cache(Path(cache) if cache else self.build / "cache") if use_cache else None
        self.simulator = simulator
        self.simulator.set_compatibility_mode(None)
        self.folders: queue.Queue[Path] = queue.Queue()
        self.made = 0
        self.simulated = 0
        self.rows = 0
        self.cached = 0
        self.stopped = threading.Event()
        self._count_lock = threading.Lock()
        _runners.add(self)

    def _folder(self) -> Path:
        # run folders are made as workers first need them, never more than the worker count
        try:
            return self.folders.get_nowait()
        except queue.Empty:
            pass
        with self._count_lock:
            if self.made < self.workers:
                folder = self.build / "runs" / f"w{self.made}"
                folder.mkdir(parents=True, exist_ok=True)
                (folder / ".spiceinit").write_text(SPICEINIT)
                self.made += 1
                return folder
        return self.folders.get()

    def run(self, job: Job) -> list[str]:
        """The lines the deck printed that start with 'row '."""
        if self.stopped.is_set():
            raise Interrupted(f"{job.name}: not started, the run was interrupted")
        folder = self._folder()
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
            if hit is not None and self._readable(hit.splitlines(), job):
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
            if self.stopped.is_set():
                raise Interrupted(f"{job.name}: stopped by the interrupt") from None
            raise self._failure(folder, job, f"ran past the watchdog of {watchdog:.3g} s ({WATCHDOG_FACTOR} times the "
                                             f"estimated {job.estimate_seconds:.1f} s)")
        except Exception as error:
            raise self._failure(folder, job, f"could not be started: {error}") from error
        if code != 0 and (code in INTERRUPTED_CODES or self.stopped.is_set()):
            self.stopped.set()
            raise Interrupted(f"{job.name}: ngspice was interrupted (exit code {code})")
        if not log.is_file():
            raise self._failure(folder, job, f"wrote no log (exit code {code})")
        text = log.read_text(errors="replace")
        rows, reports, error = read_log(text)
        crash = CRASH.search(text)
        if code != 0 or crash or error:
            reasons = [f"exit code {code}"] if code != 0 else []
            if error:
                reasons.append(repr(error))
            if crash and crash.group(0).lower() not in (error or "").lower():
                reasons.append(repr(_line_of(text, crash.start())))
            raise self._failure(folder, job, f"failed ({'; '.join(reasons)})")
        try:
            check_rows(rows, reports, job)
        except decks.DeckError as problem:
            detail = str(problem).removeprefix(f"{job.name}: ")
            raise self._failure(folder, job, f"printed rows that do not parse ({detail})") from None

        with self._count_lock:
            self.simulated += 1
            self.rows += len(rows)
        if self.cache is not None:
            self.cache.put(key, "".join(f"{line}\n" for line in rows))
        return rows

    def _readable(self, rows: list[str], job: Job) -> bool:
        # an entry written before rows were checked on the way in may not parse; simulate afresh
        try:
            check_rows(rows, None, job)
        except decks.DeckError:
            return False
        return True

    def _failure(self, folder: Path, job: Job, reason: str) -> SimulationError:
        """The error for a failed deck, with the deck and its log copied where no later run writes."""
        failed = self.build / "failed"
        failed.mkdir(parents=True, exist_ok=True)
        digest = hashlib.sha256(job.deck.encode()).hexdigest()[:12]
        stem = f"{re.sub(r'[^A-Za-z0-9_.+=-]+', '_', job.name).strip('_')}-{digest}"
        (failed / f"{stem}.sp").write_text(job.deck)
        kept = f"deck kept as {failed / stem}.sp"
        log = folder / "deck.log"
        if log.is_file():
            shutil.copyfile(log, failed / f"{stem}.log")
            kept = f"deck and log kept as {failed / stem}.sp and .log"
        netlist = f" on netlist {job.netlist}" if job.netlist is not None else ""
        return SimulationError(f"{job.name}: ngspice {reason}{netlist}; {kept}")


def _line_of(text: str, position: int) -> str:
    start = text.rfind("\n", 0, position) + 1
    end = text.find("\n", position)
    return text[start:end if end >= 0 else len(text)].strip()
