# ---------------------------------------------------------------------------
# files.py  Project data files read with errors that name them
# ---------------------------------------------------------------------------

import json
import tomllib
from pathlib import Path

from .errors import FlowError


def read_json(path, what):
    """The JSON document at PATH; WHAT names it in an error."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{what} {path} not found")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FlowError(f"{what} {path} is not JSON: {error}") from None


def write_json(data, path):
    """DATA as indented JSON at PATH, its folder made first."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1))
    return path


def read_record(path, what, needed):
    """The JSON object at PATH, which must hold every key of NEEDED."""
    data = read_json(path, what)
    missing = [key for key in needed if not isinstance(data, dict) or key not in data]
    if missing:
        raise FlowError(f"{what} {path} lacks {', '.join(missing)}")
    return data


def read_toml(path, what):
    """The TOML document at PATH; WHAT names it in an error."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{what} {path} not found")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise FlowError(f"{what} {path} can't be read: {error}") from None
