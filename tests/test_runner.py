import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from nudge import runner
from nudge.runner import Job, Runner, SimulationError

LOG = "\n".join([
    "Note: probe deck",
    "row 0 1.5e-11 2.5e-11",
    "measure found",
    "row 1 1.6e-11 2.6e-11",
    "",
])


def simulator(log=LOG, code=0, error=None):
    class Fake:
        calls = []

        @classmethod
        def set_compatibility_mode(cls, mode):
            cls.mode = mode

        @classmethod
        def run(cls, deck, timeout, cwd, exe_log):
            cls.calls.append({"deck": deck, "timeout": timeout, "cwd": cwd, "exe_log": exe_log})
            if error is not None:
                raise error
            if log is not None:
                (cwd / "deck.log").write_text(log)
            return code

    return Fake


@pytest.fixture(autouse=True)
def fixed_version(monkeypatch):
    monkeypatch.setattr(runner, "ngspice_version", lambda: "ngspice-44.2")


DECK = """\
* probe
vin in 0 1
.control
echo "row 0 $&delay $&slew"
echo "row 1 $&delay $&slew"
.endc
.end
"""

# the lines ngspice 45 prints for a meas whose TARG level is never reached, and the echo after it
NO_CROSSING = "\n".join([
    "Note: probe deck",
    "row 0 1.5e-11 2.5e-11",
    "",
    "Error: measure  delay  trig(TARG) : out of interval",
    " meas tran delay trig v(in) val=0.9 rise=1 targ v(out) val=2.5 rise=1 failed!",
    "",
    "slew                =  2.600000e-11 targ=  3.000000e-11 trig=  4.000000e-12",
    "Error: &delay: no such variable.",
    "row 1  2.6e-11",
    "",
])


def job(name="probe job", estimate=1.0, deck=DECK, netlist=None):
    return Job(name, deck, estimate, netlist)


def entries(build):
    return list((build / "cache").rglob("*.out"))


# worker folders

def test_every_worker_folder_has_spiceinit(tmp_path):
    pool = Runner(tmp_path, workers=3, simulator=simulator())
    pool.run_all([job(f"probe {n}", deck=DECK + f"* {n}\n") for n in range(12)])
    folders = sorted((tmp_path / "runs").iterdir())
    assert 1 <= len(folders) <= 3
    for folder in folders:
        assert "set num_threads=1" in (folder / ".spiceinit").read_text().splitlines()


def test_run_folders_are_made_only_as_workers_start(tmp_path):
    pool = Runner(tmp_path, workers=1_000_000, simulator=simulator())
    assert not (tmp_path / "runs").exists()
    pool.run(job())
    pool.run(job("second probe", deck=DECK + "* second\n"))
    assert [folder.name for folder in (tmp_path / "runs").iterdir()] == ["w0"]


class Counting:
    """A simulator that keeps the largest number of runs in progress at once."""
    lock = threading.Lock()
    running = 0
    most = 0

    @classmethod
    def set_compatibility_mode(cls, mode):
        pass

    @classmethod
    def run(cls, deck, timeout, cwd, exe_log):
        with cls.lock:
            cls.running += 1
            cls.most = max(cls.most, cls.running)
        time.sleep(0.1)
        (cwd / "deck.log").write_text(LOG)
        with cls.lock:
            cls.running -= 1
        return 0


def test_no_more_runs_at_once_than_workers(tmp_path):
    # run_all's own pool has one thread a worker, so the callers here outnumber the workers
    pool = Runner(tmp_path, workers=2, use_cache=False, simulator=Counting)
    callers = [threading.Thread(target=pool.run, args=(job(f"probe {n}"),)) for n in range(6)]
    for caller in callers:
        caller.start()
    for caller in callers:
        caller.join()

    assert Counting.most <= 2
    assert sorted(folder.name for folder in (tmp_path / "runs").iterdir()) == ["w0", "w1"]
    assert pool.simulated == 6


def test_no_workers(tmp_path):
    with pytest.raises(ValueError):
        Runner(tmp_path, workers=0, simulator=simulator())


# rows and cache

def test_rows_come_back(tmp_path):
    pool = Runner(tmp_path, simulator=simulator())
    assert pool.run(job()) == ["row 0 1.5e-11 2.5e-11", "row 1 1.6e-11 2.6e-11"]


def test_second_run_comes_from_cache(tmp_path):
    fake = simulator()
    pool = Runner(tmp_path, simulator=fake)
    first = pool.run(job())
    second = pool.run(job())
    assert second == first
    assert len(fake.calls) == 1
    assert (pool.simulated, pool.cached) == (1, 1)


def test_rows_are_counted_only_when_simulated(tmp_path):
    pool = Runner(tmp_path, simulator=simulator())
    pool.run(job())
    pool.run(job())
    pool.run(job("third probe", deck=DECK + "* third\n"))
    assert (pool.simulated, pool.rows, pool.cached) == (2, 4, 1)


def test_cache_survives_new_runner(tmp_path):
    fake = simulator()
    first = Runner(tmp_path, simulator=fake).run(job())
    assert Runner(tmp_path, simulator=fake).run(job()) == first
    assert len(fake.calls) == 1


def test_no_cache_runs_again(tmp_path):
    fake = simulator()
    pool = Runner(tmp_path, use_cache=False, simulator=fake)
    pool.run(job())
    pool.run(job())
    assert len(fake.calls) == 2


# watchdog

def test_timeout_names_job(tmp_path):
    fake = simulator(error=subprocess.TimeoutExpired("ngspice", 60))
    pool = Runner(tmp_path, simulator=fake)
    with pytest.raises(SimulationError, match="stuck arc"):
        pool.run(job("stuck arc"))
    assert not entries(tmp_path)


# interruption

@pytest.mark.parametrize("code", [130, -2, -15])
def test_interrupted_ngspice_is_not_filed_as_a_failure(tmp_path, code):
    pool = Runner(tmp_path, simulator=simulator(log="Note: probe deck\n", code=code))
    with pytest.raises(runner.Interrupted, match="interrupted"):
        pool.run(job("cut arc"))
    assert not (tmp_path / "failed").exists()
    assert not entries(tmp_path)
    with pytest.raises(runner.Interrupted, match="not started"):
        pool.run(job("next arc"))


def test_exit_code_one_is_still_a_failure(tmp_path):
    pool = Runner(tmp_path, simulator=simulator(log="Note: probe deck\n", code=1))
    with pytest.raises(SimulationError, match="exit code 1"):
        pool.run(job("broken arc"))
    assert list((tmp_path / "failed").glob("broken_arc-*.sp"))


def test_stopped_runner_files_a_failed_deck_as_interrupted(tmp_path):
    pool = Runner(tmp_path, simulator=simulator(log="Note: probe deck\n", code=1))
    runner.stop_all()
    with pytest.raises(runner.Interrupted):
        pool.run(job("cut arc"))
    assert not (tmp_path / "failed").exists()


def test_deck_that_finished_before_the_stop_is_cached(tmp_path):
    fake = simulator()
    pool = Runner(tmp_path, simulator=fake)
    original = fake.run

    def finish_then_stop(deck, timeout, cwd, exe_log):
        code = original(deck, timeout, cwd, exe_log)
        pool.stopped.set()
        return code

    fake.run = finish_then_stop
    assert pool.run(job()) == ["row 0 1.5e-11 2.5e-11", "row 1 1.6e-11 2.6e-11"]
    assert len(entries(tmp_path)) == 1


class Hanging:
    """A simulator that never returns: a child process that sleeps until the watchdog ends it."""
    started = []

    @classmethod
    def set_compatibility_mode(cls, mode):
        pass

    @classmethod
    def run(cls, deck, timeout, cwd, exe_log):
        cls.started.append(timeout)
        return subprocess.run(["sleep", "600"], timeout=timeout, cwd=cwd).returncode


def test_hanging_simulator_stops_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "WATCHDOG_FLOOR", 0.5)
    monkeypatch.setattr(runner, "WATCHDOG_FACTOR", 1)
    pool = Runner(tmp_path, simulator=Hanging)
    message = r"hung arc: ngspice ran past the watchdog of 0.5 s \(1 times the estimated 0.1 s\)"
    with pytest.raises(SimulationError, match=message):
        pool.run(job("hung arc", estimate=0.1))
    assert Hanging.started == [0.5]
    assert not entries(tmp_path)
    assert pool.simulated == 0


@pytest.mark.parametrize("estimate, watchdog", [(1.0, 60.0), (10.0, 200.0)])
def test_watchdog_value(tmp_path, estimate, watchdog):
    fake = simulator()
    Runner(tmp_path, simulator=fake).run(job(estimate=estimate))
    assert fake.calls[0]["timeout"] == pytest.approx(watchdog)


# failures

def test_crash_line(tmp_path):
    fake = simulator(log=LOG + "doAnalyses: TRAN:  Timestep too small; time = 1e-09\n")
    pool = Runner(tmp_path, simulator=fake)
    with pytest.raises(SimulationError, match="(?i)timestep too small"):
        pool.run(job("broken arc"))
    assert not entries(tmp_path)


def test_nonzero_exit(tmp_path):
    pool = Runner(tmp_path, simulator=simulator(code=1))
    with pytest.raises(SimulationError, match="exit code 1"):
        pool.run(job())
    assert not entries(tmp_path)


def test_missing_log(tmp_path):
    pool = Runner(tmp_path, simulator=simulator(log=None))
    with pytest.raises(SimulationError, match="no log"):
        pool.run(job("silent arc"))
    assert not entries(tmp_path)


def test_stale_log_is_not_read(tmp_path):
    Runner(tmp_path, use_cache=False, simulator=simulator()).run(job())
    pool = Runner(tmp_path, use_cache=False, simulator=simulator(log=None))
    with pytest.raises(SimulationError, match="no log"):
        pool.run(job())


def test_empty_output_is_not_cached(tmp_path):
    fake = simulator(log="Note: probe deck\n")
    messages = []
    for _ in range(2):
        with pytest.raises(SimulationError, match=r"no line printed for rows \[0, 1\]") as error:
            Runner(tmp_path, simulator=fake).run(job("quiet arc"))
        messages.append(str(error.value))
        assert not entries(tmp_path)
    assert len(fake.calls) == 2
    assert messages[0] == messages[1]


def test_unreadable_cache_entry_is_simulated_again(tmp_path):
    fake = simulator()
    pool = Runner(tmp_path, simulator=fake)
    pool.run(job())
    entries(tmp_path)[0].write_text("row 0\nrow 1 1.6e-11 2.6e-11\n")
    assert pool.run(job()) == ["row 0 1.5e-11 2.5e-11", "row 1 1.6e-11 2.6e-11"]
    assert len(fake.calls) == 2


def test_failed_run_is_simulated_again(tmp_path):
    with pytest.raises(SimulationError):
        Runner(tmp_path, simulator=simulator(code=1)).run(job())
    fake = simulator()
    assert Runner(tmp_path, simulator=fake).run(job())
    assert len(fake.calls) == 1


# error lines

def test_unknown_device_fails(tmp_path):
    fake = simulator(log=LOG + "Error: no such device or model name vnosuch\n")
    pool = Runner(tmp_path, simulator=fake)
    with pytest.raises(SimulationError, match="'Error: no such device or model name vnosuch'"):
        pool.run(job("altered arc"))
    assert not entries(tmp_path)


def test_failed_measure_leaves_an_empty_value(tmp_path):
    pool = Runner(tmp_path, simulator=simulator(log=NO_CROSSING))
    assert pool.run(job()) == ["row 0 1.5e-11 2.5e-11", "row 1  2.6e-11"]
    assert entries(tmp_path)


@pytest.mark.parametrize("line", [
    "Error: no such parameter nosuch.",
    "Error: &v(nosuch): no such variable.",
    "Error: measure  delay  trig(TARG) : out of interval, twice",
    "ERROR: model sky130_fd_pr__nfet_01v8 not found",
    "Warning: device xdut.m1: error: l out of range",
    "altr: no such command available in ngspice",
    "Warning: Could not set temperature to 25x",
])
def test_other_error_lines_fail(tmp_path, line):
    pool = Runner(tmp_path, simulator=simulator(log=LOG + line + "\n"))
    with pytest.raises(SimulationError, match="quoted arc"):
        pool.run(job("quoted arc"))
    assert not entries(tmp_path)


def test_failed_measure_excuses_only_its_own_value(tmp_path):
    log = NO_CROSSING.replace("measure  delay", "measure  slew").replace("&delay", "&slew")
    pool = Runner(tmp_path, simulator=simulator(log=log))
    with pytest.raises(SimulationError, match="no value for delay"):
        pool.run(job())
    assert not entries(tmp_path)


def test_empty_value_without_failed_measure_fails(tmp_path):
    log = LOG.replace("row 1 1.6e-11 2.6e-11", "row 1  2.6e-11")
    pool = Runner(tmp_path, simulator=simulator(log=log))
    with pytest.raises(SimulationError, match=r"no value for delay .* 'row 1  2.6e-11'"):
        pool.run(job())
    assert not entries(tmp_path)


# failed decks

def test_failure_names_netlist_and_reason_and_keeps_deck(tmp_path):
    log = LOG + "Error: no such device or model name vnosuch\nError: no such parameter nosuch.\n"
    pool = Runner(tmp_path, simulator=simulator(log=log))
    with pytest.raises(SimulationError) as error:
        pool.run(job("inv_1/tt A->Y round 1", netlist=Path("/cells/inv_1.spice")))
    message = str(error.value)
    assert "/cells/inv_1.spice" in message
    assert "'Error: no such device or model name vnosuch'" in message
    assert "nosuch." not in message
    kept = list((tmp_path / "failed").glob("*.sp"))
    assert len(kept) == 1
    assert kept[0].name.startswith("inv_1_tt_A-_Y_round_1-")
    assert str(kept[0]) in message
    assert kept[0].read_text() == DECK
    assert kept[0].with_suffix(".log").read_text() == log


def test_kept_decks_are_not_overwritten(tmp_path):
    pool = Runner(tmp_path, simulator=simulator(code=1))
    for deck in (DECK, DECK.replace("vin in 0 1", "vin in 0 2")):
        with pytest.raises(SimulationError):
            pool.run(job("same name", deck=deck))
    kept = sorted((tmp_path / "failed").glob("*.sp"))
    assert [path.read_text() for path in kept] == sorted([DECK, DECK.replace("vin in 0 1", "vin in 0 2")])


# ngspice itself

RC = """\
* rc probe
vin in 0 pulse(0 1.8 0 1p 1p 1 2)
r1 in out 1k
c1 out 0 1p
.control
tran 0.01n 5n 0 0.01n
meas tran delay trig v(in) val=0.9 rise=1 targ v(out) val={target} rise=1
meas tran slew trig v(out) val=0.36 rise=1 targ v(out) val=1.44 rise=1
{alter}
echo "row 0 $&delay $&slew"
.endc
.end
"""


@pytest.mark.tools
def test_ngspice_no_crossing_and_unknown_device(tmp_path):
    pool = Runner(tmp_path, use_cache=False)
    rows = pool.run(job("rc", deck=RC.format(target=2.5, alter="")))
    assert len(rows) == 1 and rows[0].startswith("row 0  ")
    with pytest.raises(SimulationError, match="'Error: no such device or model name vnosuch'"):
        pool.run(job("rc", deck=RC.format(target=0.9, alter="alter @vnosuch[dc] = 1")))


# CPU cost

BURN = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.3:\n    pass\n"


class Burning:
    """A simulator whose every run is a child process that spends 0.3 s of CPU."""

    @classmethod
    def set_compatibility_mode(cls, mode):
        pass

    @classmethod
    def run(cls, deck, timeout, cwd, exe_log):
        subprocess.run([sys.executable, "-S", "-c", BURN], check=True)
        (cwd / "deck.log").write_text(LOG)
        return 0


def test_cpu_of_the_simulator_runs(tmp_path):
    pool = Runner(tmp_path, workers=2, simulator=Burning)
    with runner.CpuMeter() as meter:
        pool.run_all([job(f"probe {n}", deck=DECK + f"* {n}\n") for n in range(4)])
    assert pool.simulated == 4

    # four runs of 0.3 s, and the start-up of four interpreters
    assert 1.0 < meter.ngspice < 1.8
    assert 0 <= meter.python < meter.ngspice

    figures = meter.figures(5)
    assert figures["side_states"] == 5
    assert figures["cpu_seconds"] == {"ngspice": round(meter.ngspice, 3), "python": round(meter.python, 3)}
    assert figures["cpu_seconds_per_state"] == pytest.approx((meter.ngspice + meter.python) / 5, abs=1e-3)


def test_cached_decks_cost_no_simulator_cpu(tmp_path):
    decks = [job(f"probe {n}", deck=DECK + f"* {n}\n") for n in range(2)]
    Runner(tmp_path, simulator=Burning).run_all(decks)
    pool = Runner(tmp_path, workers=2, simulator=Burning)
    with runner.CpuMeter() as meter:
        pool.run_all(decks)
    assert (pool.simulated, pool.cached) == (0, 2)
    assert meter.ngspice < 0.05


def test_meter_stopped_before_start():
    with pytest.raises(RuntimeError, match="before it was started"):
        runner.CpuMeter().stop()
