import shutil

import pytest

from nudge import heldout


@pytest.fixture(autouse=True)
def held_out_cases_in_a_copy(monkeypatch, tmp_path_factory):
    # a test whose run finds a held-out miss appends it to the case file, never to the committed one
    folder = tmp_path_factory.mktemp("heldout")
    for path in heldout.folder().glob("*.toml"):
        shutil.copy(path, folder / path.name)
    monkeypatch.setattr(heldout, "folder", lambda: folder)
