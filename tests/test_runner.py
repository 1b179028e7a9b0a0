import subprocess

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


def job(name="probe job", estimate=1.0):
    return Job(name, "* probe\nvin in 0 1\n.end\n", estimate)


def entries(build):
    return list((build / "cache").rglob("*.out"))


# worker folders

def test_every_worker_folder_has_spiceinit(tmp_path):
    Runner(tmp_path, workers=3, simulator=simulator())
    for index in range(3):
        text = (tmp_path / "runs" / f"w{index}" / ".spiceinit").read_text()
        assert "set num_threads=1" in text.splitlines()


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


def test_failed_run_is_simulated_again(tmp_path):
    with pytest.raises(SimulationError):
        Runner(tmp_path, simulator=simulator(code=1)).run(job())
    fake = simulator()
    assert Runner(tmp_path, simulator=fake).run(job())
    assert len(fake.calls) == 1
