"""Content-keyed cache of ngspice results.

A key covers the deck text with every include path replaced by the hash of the
file it names (followed recursively), and the ngspice version line. The same
deck in another folder therefore hits, and a changed model file misses.
"""

import hashlib
import os
import re
import tempfile
from pathlib import Path

INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)(\"[^\"]+\"|'[^']+'|\S+)(.*)$", re.IGNORECASE)

_file_texts: dict[tuple[str, int, int], str] = {}


class CacheError(Exception):
    pass


def _unquote(path: str) -> str:
    if path[:1] in "\"'" and path[-1:] == path[:1]:
        return path[1:-1]
    return path


def _read(path: Path) -> str:
    stat = path.stat()
    memo = (str(path), stat.st_mtime_ns, stat.st_size)
    if memo not in _file_texts:
        _file_texts[memo] = path.read_text(errors="replace")
    return _file_texts[memo]


def _replace_includes(text: str, folder: Path, stack: tuple[str, ...], seen: dict) -> str:
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            target = Path(_unquote(match.group(2)))
            if not target.is_absolute():
                target = folder / target
            line = f"{match.group(1)}sha256:{_hash(target, stack, seen)}{match.group(3)}"
        lines.append(line)
    return "\n".join(lines)


def _hash(path: Path, stack: tuple[str, ...], seen: dict) -> str:
    path = Path(path).resolve()
    if not path.is_file():
        raise CacheError(f"included file not found: {path}")
    if str(path) in stack:
        raise CacheError(f"include loop through {path}")
    if str(path) not in seen:
        body = _replace_includes(_read(path), path.parent, stack + (str(path),), seen)
        seen[str(path)] = hashlib.sha256(body.encode()).hexdigest()
    return seen[str(path)]


def file_hash(path: Path) -> str:
    """Hash of a file's text with its own includes replaced by their hashes, followed afresh
    on every call so that a change anywhere below it counts."""
    return _hash(Path(path), (), {})


def deck_key(deck_text: str, folder: Path, version: str) -> str:
    body = _replace_includes(deck_text, Path(folder), (), {})
    return hashlib.sha256(f"{version}\n{body}".encode()).hexdigest()


class Cache:
    def __init__(self, root: Path):
        self.root = Path(root)

    def _path(self, key: str) -> Path:
        return self.root / key[:2] / f"{key}.out"

    def get(self, key: str) -> str | None:
        """The entry's text, or None when there is none or it is not text (then it is simulated
        again and written afresh). An entry that can never be written is an error now, before
        its deck is simulated."""
        path = self._path(key)
        if path.parent.exists() and not path.parent.is_dir():
            raise CacheError(f"the cache folder {path.parent} is a file, so no result could be stored there; "
                             f"remove it")
        if path.exists() and not path.is_file():
            raise CacheError(f"the cache entry {path} is not a file, so its result could not be stored; remove it")
        if not path.is_file():
            return None
        try:
            return path.read_text()
        except UnicodeDecodeError:
            return None
        except OSError as error:
            raise CacheError(f"the cache entry {path} cannot be read ({error.strerror or error}); remove it") from None

    def put(self, key: str, text: str) -> None:
        path = self._path(key)
        path.parent.mkdir(parents=True, exist_ok=True)

        # write aside and rename, so an interrupted run leaves no half entry
        handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=".part-")
        try:
            with os.fdopen(handle, "w") as stream:
                stream.write(text)
            os.replace(temporary, path)
        except BaseException:
            Path(temporary).unlink(missing_ok=True)
            raise
