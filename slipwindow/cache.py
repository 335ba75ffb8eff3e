import hashlib
import os
import re
import tempfile
from pathlib import Path

import numpy as np

# increase when the stored layout or the reading of vectors changes
FORMAT = 1

INCLUDE_DEPTH = 64

_sources = {}
_digests = {}

# directive lines that read another file or bound a library section
_DIRECTIVE = re.compile(rb"^[ \t]*\.(inc|lib|endl)[^\n]*", re.IGNORECASE | re.MULTILINE)


class SourceError(RuntimeError):
    pass


def _signature(path):
    status = os.stat(path)
    return status.st_ino, status.st_size, status.st_mtime_ns, status.st_ctime_ns


def _source(path):
    """Bytes and directive lines of a file, read once per process while its size and times stay the same."""
    real = os.path.realpath(path)
    try:
        signature = _signature(real)
        known = _sources.get(real)
        if known is None or known[0] != signature:
            data = Path(real).read_bytes()
            known = (signature, data, _directives(data))
            _sources[real] = known
    except OSError as error:
        raise SourceError(f"cannot read {path}: {error}") from error
    return known[1], known[2]


def _directives(data):
    return [(match.start(), match.end(), match.group(1).lower().decode()) for match in _DIRECTIVE.finditer(data)]


def file_digest(path):
    """Content hash of a file, computed once per process."""
    real = os.path.realpath(path)
    signature = _signature(real)
    known = _digests.get(real)
    if known is None or known[0] != signature:
        digest = hashlib.sha256()
        with open(real, "rb") as stream:
            for block in iter(lambda: stream.read(1 << 20), b""):
                digest.update(block)
        known = (signature, digest.hexdigest())
        _digests[real] = known
    return known[1]


def _words(line):
    """Words after the directive, split as ngspice splits .lib lines: quotes end a word."""
    parts = line.strip().split(None, 1)
    return re.findall(r"[^\s\"']+", parts[1]) if len(parts) > 1 else []


def _include_name(line):
    parts = line.strip().split(None, 1)
    if len(parts) < 2:
        raise SourceError(f"no file name in '{line.strip()}'")
    rest = parts[1]
    if rest[0] in "\"'":
        end = rest.find(rest[0], 1)
        return rest[1:end] if end > 0 else rest[1:].split()[0]
    return rest.split()[0]


def resolve(name, directory, cwd):
    """The file ngspice opens for name: a relative name is tried in the working folder first, then in
    the folder of the file that names it."""
    if name.startswith("~/"):
        name = os.path.expanduser(name)
    if os.path.isabs(name):
        candidates = [name]
    else:
        candidates = [os.path.join(cwd, name)]
        if directory:
            candidates.append(os.path.join(directory, name))
    for candidate in candidates:
        if os.path.isfile(candidate):
            return candidate
    raise SourceError(f"{name} was not found (looked in {', '.join(candidates)})")


def _pieces(data, directives, directory, cwd, depth=0):
    """A file as ngspice reads it, with every .include replaced by the included file: stretches of
    (None, data, start, end) and directive lines (kind, line)."""
    if depth > INCLUDE_DEPTH:
        raise SourceError(f"includes nested deeper than {INCLUDE_DEPTH} below {directory}")
    position = 0
    for start, end, kind in directives:
        yield None, data, position, start
        line = data[start:end].decode("utf-8", errors="surrogateescape")
        yield kind, line
        if kind == "inc":
            path = resolve(_include_name(line), directory, cwd)
            yield from _pieces(*_source(path), os.path.dirname(path), cwd, depth + 1)
        position = end
    yield None, data, position, len(data)


def _feed(digest, piece):
    """Directive lines are hashed without their file names: what they read is hashed instead, so
    a copy of the project in another folder keeps its keys."""
    kind = piece[0]
    if kind is None:
        digest.update(memoryview(piece[1])[piece[2]:piece[3]])
    elif kind == "lib":
        words = _words(piece[1])[:2]
        digest.update(f"\0lib {words[-1].lower() if words else ''}\0".encode())
    else:
        digest.update(f"\0{kind}\0".encode())


def _section_digest(library, section, directory, cwd, depth):
    """Hash of the lines ngspice takes for `.lib library section`, with their includes in place, and of
    the sections they take in turn."""
    if depth > INCLUDE_DEPTH:
        raise SourceError(f"library sections nested deeper than {INCLUDE_DEPTH} at {library} {section}")
    path = resolve(library, directory, cwd)
    habitat = os.path.dirname(os.path.realpath(path))
    digest = hashlib.sha256()
    inside, closed, nested = False, False, []
    for piece in _pieces(*_source(path), habitat, cwd):
        kind = piece[0]
        if not inside:
            if kind == "lib" and [word.lower() for word in _words(piece[1])] == [section.lower()]:
                inside = True
                _feed(digest, piece)
            continue
        _feed(digest, piece)
        if kind == "lib" and len(_words(piece[1])) >= 2:
            nested.append(_words(piece[1])[:2])
        elif kind == "endl":
            closed = True
            break
    if not inside:
        raise SourceError(f"{path} has no section {section}")
    if not closed:
        raise SourceError(f"section {section} of {path} has no .endl")
    for name, part in nested:
        digest.update(_section_digest(name, part, habitat, cwd, depth + 1).encode())
    return digest.hexdigest()


def deck_digest(text, cwd):
    """Hash of a deck as loaded, of every file it includes and of every library section it takes.
    ngspice resolves the deck's own names from the working folder, since a deck sent line by line
    has no folder of its own."""
    cwd = str(cwd)
    data = text.encode("utf-8", errors="surrogateescape")
    digest = hashlib.sha256()
    references = []
    for piece in _pieces(data, _directives(data), None, cwd):
        _feed(digest, piece)
        if piece[0] == "lib" and len(_words(piece[1])) >= 2:
            references.append(_words(piece[1])[:2])
    for library, section in references:
        digest.update(_section_digest(library, section, None, cwd, 1).encode())
    return digest.hexdigest()


class TransientCache:
    """Transients stored one file per key, shared by worker processes through atomic renames."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.discarded = 0

    def path(self, key):
        return self.folder / key[:2] / f"{key}.npz"

    def read(self, key, names):
        """The stored vectors, or None when the file is missing or cannot be trusted."""
        try:
            with np.load(self.path(key), allow_pickle=False) as stored:
                if str(stored["key"]) != key or stored["names"].tolist() != list(names):
                    raise ValueError("the file holds another transient")
                waves = {name: stored[f"vector_{number}"] for number, name in enumerate(names)}
        except FileNotFoundError:
            return None
        # a torn or garbled file can fail in zipfile, zlib or numpy's own reader
        except Exception:
            self.discarded += 1
            return None
        first = waves[names[0]]
        if first.ndim != 1 or not len(first) or any(
                wave.dtype != np.float64 or wave.shape != first.shape for wave in waves.values()):
            self.discarded += 1
            return None
        return waves

    def write(self, key, waves):
        target = self.path(key)
        target.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=target.parent, prefix=f".{key[:8]}-", suffix=".part")
        try:
            with os.fdopen(handle, "wb") as stream:
                vectors = {f"vector_{number}": wave for number, wave in enumerate(waves.values())}
                np.savez_compressed(stream, key=np.array(key), names=np.array(list(waves)), **vectors)
            os.replace(temporary, target)
        except BaseException:
            Path(temporary).unlink(missing_ok=True)
            raise
