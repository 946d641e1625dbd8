# ---------------------------------------------------------------------------
# pending.py  Rows of the signoff pending list
# ---------------------------------------------------------------------------

import re
from fnmatch import fnmatchcase
from pathlib import Path

from .errors import FlowError
from .kit import full_name, project_path

ROW = re.compile(r"^(\S+:\S+)\s+(\S.*)$")


def read_pending(path=None):
    """Rows of signoff/pending as (key, reason); a line without both is an error."""
    path = Path(path or project_path("signoff", "pending"))
    if not path.is_file():
        raise FlowError(f"pending list {path} not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = ROW.match(line.strip())
        if match is None:
            raise FlowError(f"{path} line {number}: '{line.strip()}' is not a key and a reason")
        rows.append((match.group(1), match.group(2)))
    return rows


def left_out(cell, corner, rows):
    """The reason a cell is left out of a corner's library, or None; the row's
    corner may be a pattern (CELL/*/present)."""
    for key, reason in rows:
        parts = key.split(":")
        if len(parts) != 3 or parts[1] != "liberty":
            continue
        names = parts[2].split("/")
        if (len(names) == 3 and names[2] == "present" and names[0] == full_name(cell)
                and fnmatchcase(corner, names[1])):
            return reason
    return None
