import json
from pathlib import Path


def read_json(path, error, hint=""):
    """A JSON file, or `error` raised with what is wrong with it."""
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except OSError as problem:
        raise error(f"{path} can't be read: {problem.strerror}{hint}") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as problem:
        raise error(f"{path} is not JSON: {problem}") from None


# committed records stay short: the largest a file under reports/ or libs/ may be, in bytes, by
# the first pattern its name matches
SIZES = (("*.figures.json", 250_000), ("criteria_*.md", 100_000), ("*", 250_000))


def oversized(paths):
    """The files that are larger than their size, as (path, bytes, limit)."""
    found = []
    for path in map(Path, paths):
        limit = next(size for pattern, size in SIZES if path.match(pattern))
        size = path.stat().st_size
        if size > limit:
            found.append((path, size, limit))
    return found
