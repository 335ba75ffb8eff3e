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
