import pytest

from nudge import cache
from nudge.cache import Cache, CacheError, deck_key

VERSION = "ngspice-44.2"


def model(folder, name="model.spice", text=".param vth=0.45\n"):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(text)
    return path


def deck(*paths):
    lines = ["* probe deck"] + [f'.include "{path}"' for path in paths] + ["vin in 0 1", ".end"]
    return "\n".join(lines) + "\n"


# changed files

def test_changed_include_misses(tmp_path):
    path = model(tmp_path)
    before = deck_key(deck(path), tmp_path, VERSION)
    path.write_text(".param vth=0.46\n")
    assert deck_key(deck(path), tmp_path, VERSION) != before


def test_changed_nested_include_misses(tmp_path):
    inner = model(tmp_path, "inner.spice")
    outer = model(tmp_path, "outer.spice", ".include inner.spice\n")
    before = deck_key(deck(outer), tmp_path, VERSION)
    inner.write_text(".param vth=0.46\n")
    assert deck_key(deck(outer), tmp_path, VERSION) != before


def test_unchanged_include_hits(tmp_path):
    path = model(tmp_path)
    assert deck_key(deck(path), tmp_path, VERSION) == deck_key(deck(path), tmp_path, VERSION)


# same content elsewhere

def test_same_deck_from_two_folders(tmp_path):
    path = model(tmp_path / "models")
    first = deck_key(deck(path), tmp_path / "w0", VERSION)
    second = deck_key(deck(path), tmp_path / "w1", VERSION)
    assert first == second


def test_equal_copies_give_equal_keys(tmp_path):
    first = model(tmp_path / "one")
    second = model(tmp_path / "two")
    assert deck(first) != deck(second)
    assert deck_key(deck(first), tmp_path, VERSION) == deck_key(deck(second), tmp_path, VERSION)


def test_relative_include_resolves_from_folder(tmp_path):
    model(tmp_path / "w0")
    model(tmp_path / "w1")
    text = ".include model.spice\n"
    assert deck_key(text, tmp_path / "w0", VERSION) == deck_key(text, tmp_path / "w1", VERSION)


# broken includes

def test_missing_include(tmp_path):
    with pytest.raises(CacheError, match="not found"):
        deck_key(deck(tmp_path / "absent.spice"), tmp_path, VERSION)


def test_include_loop(tmp_path):
    model(tmp_path, "first.spice", ".include second.spice\n")
    model(tmp_path, "second.spice", ".include first.spice\n")
    with pytest.raises(CacheError, match="loop"):
        deck_key(deck(tmp_path / "first.spice"), tmp_path, VERSION)


def test_self_include(tmp_path):
    model(tmp_path, "self.spice", ".include self.spice\n")
    with pytest.raises(CacheError, match="loop"):
        deck_key(deck(tmp_path / "self.spice"), tmp_path, VERSION)


# version

def test_other_version_misses(tmp_path):
    path = model(tmp_path)
    assert deck_key(deck(path), tmp_path, "ngspice-44.2") != deck_key(deck(path), tmp_path, "ngspice-45")


# store

def test_put_then_get(tmp_path):
    store = Cache(tmp_path)
    store.put("ab" * 32, "row 0 1.0\n")
    assert store.get("ab" * 32) == "row 0 1.0\n"
    assert store.get("cd" * 32) is None


def test_interrupted_replace_leaves_no_entry(tmp_path, monkeypatch):
    def interrupt(*args):
        raise KeyboardInterrupt

    monkeypatch.setattr(cache.os, "replace", interrupt)
    store = Cache(tmp_path)
    with pytest.raises(KeyboardInterrupt):
        store.put("ab" * 32, "row 0 1.0\n")
    assert store.get("ab" * 32) is None
    assert not list(tmp_path.rglob(".part-*"))


def test_interrupted_write_leaves_no_entry(tmp_path, monkeypatch):
    opened = cache.os.fdopen

    class Broken:
        def __init__(self, stream):
            self.stream = stream

        def __enter__(self):
            return self

        def __exit__(self, *exc):
            self.stream.close()

        def write(self, text):
            self.stream.write(text[:3])
            raise KeyboardInterrupt

    monkeypatch.setattr(cache.os, "fdopen", lambda *args: Broken(opened(*args)))
    store = Cache(tmp_path)
    with pytest.raises(KeyboardInterrupt):
        store.put("ab" * 32, "row 0 1.0\n")
    assert store.get("ab" * 32) is None
    assert not list(tmp_path.rglob(".part-*"))


# entries that cannot be read or written

DECK = '* probe\nvin in 0 1\n.control\necho "row 0 $&delay"\n.endc\n.end\n'


class Simulator:
    calls = 0

    @classmethod
    def set_compatibility_mode(cls, mode):
        pass

    @classmethod
    def run(cls, deck, timeout, cwd, exe_log):
        cls.calls += 1
        (cwd / "deck.log").write_text("row 0 1.5e-11\n")
        return 0


def probe_runner(tmp_path, monkeypatch):
    from nudge import runner
    monkeypatch.setattr(runner, "ngspice_version", lambda: VERSION)
    Simulator.calls = 0
    pool = runner.Runner(tmp_path, simulator=Simulator)
    job = runner.Job("probe job", DECK, 1.0, None)
    entry = pool.cache._path(deck_key(DECK, tmp_path / "runs" / "w0", VERSION))
    entry.parent.mkdir(parents=True)
    return pool, job, entry


def test_an_entry_that_is_not_text_is_simulated_again_and_rewritten(tmp_path, monkeypatch):
    pool, job, entry = probe_runner(tmp_path, monkeypatch)
    entry.write_bytes(b"row 0 \xff\xfe\n")
    assert pool.run(job) == ["row 0 1.5e-11"]
    assert (Simulator.calls, pool.simulated, pool.cached) == (1, 1, 0)
    assert entry.read_text() == "row 0 1.5e-11\n"


def test_an_entry_that_is_a_folder_stops_the_run_before_its_deck_is_simulated(tmp_path, monkeypatch):
    pool, job, entry = probe_runner(tmp_path, monkeypatch)
    entry.mkdir()
    with pytest.raises(CacheError, match=f"the cache entry {entry} is not a file"):
        pool.run(job)
    assert Simulator.calls == 0 and entry.is_dir()


def test_a_cache_folder_that_is_a_file_stops_the_run_before_its_deck_is_simulated(tmp_path, monkeypatch):
    pool, job, entry = probe_runner(tmp_path, monkeypatch)
    entry.parent.rmdir()
    entry.parent.write_text("kept\n")
    with pytest.raises(CacheError, match="is a file, so no result could be stored"):
        pool.run(job)
    assert Simulator.calls == 0 and entry.parent.read_text() == "kept\n"


def test_an_unreadable_entry_is_an_error(tmp_path, monkeypatch):
    pool, job, entry = probe_runner(tmp_path, monkeypatch)
    entry.write_text("row 0 1.5e-11\n")

    def denied(self, *args, **kwargs):
        raise PermissionError(13, "Permission denied")

    monkeypatch.setattr(cache.Path, "read_text", denied)
    with pytest.raises(CacheError, match="cannot be read \\(Permission denied\\)"):
        pool.run(job)
    assert Simulator.calls == 0
