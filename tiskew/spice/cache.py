import hashlib
import json
import os
import re
from pathlib import Path

from .. import __version__

INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)(.*)$", re.I | re.M)

_trees: dict = {}


class CacheError(Exception):
    pass


def _digest(data: bytes) -> str:
    return hashlib.sha256(data).hexdigest()


def tree_hash(path: Path, seen: tuple = ()) -> str:
    """Hash of a file and of every file it pulls in, resolved as ngspice resolves them (relative to the including file)."""
    path = Path(path).resolve()
    if path in seen:
        raise CacheError(f"{path} includes itself")
    stamp = path.stat()
    memo = (path, stamp.st_mtime_ns, stamp.st_size)
    if memo in _trees:
        return _trees[memo]
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise CacheError(f"cannot read {path}: {error}") from error
    parts = [_digest(text.encode())]
    for match in INCLUDE.finditer(text):
        if _section_start(match):
            continue
        name = match[2].strip("\"'")
        included = path.parent / name
        if not included.exists():
            raise CacheError(f"{path} includes {name}, which does not exist")
        parts.append(tree_hash(included, seen + (path,)))
    value = _digest("\n".join(parts).encode())
    _trees[memo] = value
    return value


def _section_start(match) -> bool:
    return match[1].lower() == "lib" and not match[3].strip()


def deck_key(deck: str, folder: Path, executable: Path, command: tuple) -> str:
    """Key of a deck: its text with every include replaced by the hash of its tree, ngspice, the command line and tiskew."""
    def replace(match):
        if _section_start(match):
            return match[0]
        name = match[2].strip("\"'")
        included = (folder / name) if not os.path.isabs(name) else Path(name)
        if not included.exists():
            raise CacheError(f"the deck includes {name}, which does not exist")
        return f".{match[1].lower()} tree:{tree_hash(included)}{match[3]}"

    text = INCLUDE.sub(replace, deck)
    parts = [_digest(text.encode()), _executable_hash(executable), " ".join(command), __version__]
    return _digest("\n".join(parts).encode())


_executables: dict = {}


def _executable_hash(path: Path) -> str:
    path = Path(path).resolve()
    if path not in _executables:
        _executables[path] = _digest(path.read_bytes())
    return _executables[path]


class Cache:
    def __init__(self, folder: Path):
        self.folder = Path(folder)

    def path(self, key):
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key):
        path = self.path(key)
        if not path.exists():
            return None
        try:
            return json.loads(path.read_text())
        except json.JSONDecodeError:
            path.unlink()
            return None

    def put(self, key, value):
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(f".{os.getpid()}.tmp")
        temporary.write_text(json.dumps(value))
        temporary.replace(path)
