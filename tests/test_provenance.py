import pytest

from nudge import provenance


@pytest.fixture
def root(tmp_path, monkeypatch):
    (tmp_path / "nudge").mkdir()
    (tmp_path / "nudge" / "measure.py").write_text("STEP = 1\n")
    (tmp_path / "decks").mkdir()
    (tmp_path / "decks" / "arc.sp").write_text("* arc\n.end\n")
    (tmp_path / "decks" / "limits.toml").write_text("stop = 1\n")
    (tmp_path / "requirements.lock").write_text("spicelib==1.0\n")
    monkeypatch.setattr(provenance, "repository", lambda: tmp_path)
    return tmp_path


@pytest.mark.parametrize("name", ["nudge/measure.py", "decks/arc.sp", "decks/limits.toml", "requirements.lock"])
def test_code_digest_follows_every_code_file(root, name):
    before = provenance.code_digest()
    (root / name).write_text((root / name).read_text() + "* changed\n")
    assert provenance.code_digest() != before

