"""Liberty files at awkward paths or with awkward first bytes."""

import codecs
import re
import tempfile
from pathlib import Path

import pytest

from nudge import cli, mapping, reference
from nudge.liberty import LibertyError, read_library

REPO = Path(__file__).resolve().parents[1]
SAMPLE = REPO / "libs" / "effort_tt_sample.lib"

MARK = "the file starts with a UTF-8 byte-order mark (bytes EF BB BF)"


def marked_copy(folder: Path) -> Path:
    path = folder / "effort_tt.lib"
    path.write_bytes(codecs.BOM_UTF8 + SAMPLE.read_bytes())
    return path


# paths with a space

@pytest.mark.tools
def test_map_reads_liberty_at_path_with_space(tmp_path, capsys):
    folder = tmp_path / "a b"
    folder.mkdir()
    liberty = folder / "effort_tt.lib"
    liberty.write_bytes(SAMPLE.read_bytes())

    code = cli.main(["--build", str(tmp_path / "build"), "map", str(liberty)])

    captured = capsys.readouterr()
    assert code == 0, captured.err
    assert captured.err == ""
    assert captured.out.startswith(f"{liberty}: mapped with ")
    assert captured.out.rstrip("\n").endswith(f"; {mapping.PROVED}")
    assert (tmp_path / "build" / "map" / "a b" / "adder_mux.v").is_file()


def test_temporary_folder_with_space_is_named(tmp_path, monkeypatch):
    started = []
    monkeypatch.setattr(mapping.subprocess, "run", lambda *arguments, **options: started.append(arguments))
    monkeypatch.setattr(mapping.shutil, "which", lambda name: f"/usr/bin/{name}")
    temporary = tmp_path / "temp dir"
    temporary.mkdir()
    monkeypatch.setattr(tempfile, "tempdir", str(temporary))
    folder = tmp_path / "a b"
    folder.mkdir()
    liberty = folder / "effort_tt.lib"
    liberty.write_bytes(SAMPLE.read_bytes())

    expected = rf"^{re.escape(str(liberty.resolve()))}: abc cannot read a Liberty whose path holds whitespace, .*TMPDIR"
    with pytest.raises(mapping.MappingError, match=expected):
        mapping.map_library(liberty, tmp_path / "map")
    assert not started


# byte-order mark

def test_map_refuses_marked_liberty_in_one_line(tmp_path, capsys, monkeypatch):
    started = []
    monkeypatch.setattr(mapping.subprocess, "run", lambda *arguments, **options: started.append(arguments))
    liberty = marked_copy(tmp_path)

    code = cli.main(["--build", str(tmp_path / "build"), "map", str(liberty)])

    lines = capsys.readouterr().err.splitlines()
    assert code != 0
    assert len(lines) == 1
    assert lines[0].startswith(f"nudge: {liberty.resolve()}: {MARK}")
    assert not started


@pytest.mark.parametrize("read", [read_library, reference.read_liberty, mapping.read_functions],
                         ids=["read_library", "reference_read_liberty", "mapping_read_functions"])
def test_reader_refuses_marked_liberty(tmp_path, read):
    liberty = marked_copy(tmp_path)
    with pytest.raises(LibertyError, match=rf"^{re.escape(f'{liberty}: {MARK}')}; save it without the mark$"):
        read(liberty)


def test_kit_header_with_a_byte_order_mark_is_refused(tmp_path):
    from nudge import kit
    path = marked_copy(tmp_path)
    with pytest.raises(kit.KitError, match=re.escape(MARK)):
        kit.read_conventions("tt", path=path)
