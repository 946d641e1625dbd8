# ---------------------------------------------------------------------------
# gates.py  CI checks of pending accuracy rows and cell medians
# ---------------------------------------------------------------------------

import os
import re
import string
from fnmatch import fnmatchcase
from pathlib import Path

from .errors import FlowError
from .files import read_toml
from .kit import full_name, project_path
from .pending import left_out, read_pending
from .study import cell_medians, read_reference

# An accuracy figure is either met or its part is left out of the library, so
# no row of these checks may stand in the pending list.
ACCURACY_CHECKS = {
    "figures":     "figures of the signoff report, such as a class median",
    "reference":   "signoff's median against the kit's tables",
    "median":      "median error of a cell or an arc class",
    "arcs":        "delays and slews against ngspice",
    "offgrid":     "points between the grid of a table",
    "constraints": "setup, hold, recovery, removal and pulse width",
    "setup":       "setup times",
    "hold":        "hold times",
    "idvg":        "Id-Vg bench of the aged devices",
    "paths":       "whole paths against ngspice",
}

CELL_MEDIAN_LIMIT_PCT = 10.0
TOOL_REASON           = "tool:"
LEFT_OUT_FOLDER       = "left_out"
CELL_GROUP            = re.compile(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)', re.MULTILINE)
LEFT_OUT_TABLE        = re.compile(r"^flow:left_out:([^/]+)/([^/]+)/([^/]+)/([^/]+)/([^/]+)$")


# ---------------------------------------------------------------------------
# Written libraries
# ---------------------------------------------------------------------------

def require_library(library):
    library = Path(library)
    if not library.is_dir():
        raise FlowError(f"library folder {library} not found; build the library first")
    return library


def written_corners(library):
    """Corners with a per-cell folder or a merged file under library."""
    folders = {path.name for path in library.iterdir()
               if path.is_dir() and path.name != LEFT_OUT_FOLDER}
    merged = {path.stem for path in library.glob("*.lib")}
    return sorted(folders | merged)


def written_places(library, corner):
    """Files that hold each cell of one corner's written library, or None without one."""
    folder = library / corner
    merged = library / f"{corner}.lib"
    if not folder.is_dir() and not merged.is_file():
        return None
    places = {path.stem: [path] for path in sorted(folder.glob("*.lib"))}
    if merged.is_file():
        for cell in CELL_GROUP.findall(merged.read_text(errors="replace")):
            places.setdefault(cell, []).append(merged)
    return places


def corner_written(library, corner):
    return any((library / corner).glob("*.lib")) or (library / f"{corner}.lib").is_file()


# ---------------------------------------------------------------------------
# Pending rows
# ---------------------------------------------------------------------------

def pending_problems(rows, library):
    """Problems of pending rows that hold an accuracy figure or a part still written."""
    library = require_library(library)
    problems = []
    for key, reason in rows:
        if reason.startswith(TOOL_REASON):
            continue
        parts = key.split(":", 2)
        check = parts[1].lower()
        item = parts[2] if len(parts) == 3 else ""

        if check in ACCURACY_CHECKS:
            problems.append(f"{key}: an accuracy row ({ACCURACY_CHECKS[check]}) can't be "
                            "pending; meet it, or leave the part out of the library and list "
                            "it as NAME:liberty:CELL/CORNER/present")
        elif check == "liberty" and item.endswith("/present"):
            problems += present_problems(key, item, library)
    return problems


def present_problems(key, item, library):
    names = item.split("/")[:-1]
    corners = written_corners(library)

    # Whole corner left out
    if len(names) == 1:
        return [f"{key}: corner {corner} is left out, yet its library is still written under "
                f"{library}" for corner in corners
                if fnmatchcase(corner, names[0]) and corner_written(library, corner)]

    # One cell left out of a corner
    if len(names) == 2:
        cell, pattern = names
        matched = [corner for corner in corners if fnmatchcase(corner, pattern)]
        if not matched:
            raise FlowError(f"{key}: no written library of corner {pattern} under {library}")
        problems = []
        for corner in matched:
            for name, places in sorted(written_places(library, corner).items()):
                if fnmatchcase(name, cell):
                    where = " and ".join(str(place) for place in places)
                    problems.append(f"{key}: {name} is left out of {corner}, yet still in {where}")
        return problems

    return [f"{key}: '{item}' is neither CELL/CORNER/present nor CORNER/present"]


def read_rows(path):
    try:
        return read_pending(path)
    except UnicodeDecodeError as error:
        raise FlowError(f"pending list {path or 'signoff/pending'} is not text: {error}") from error


# ---------------------------------------------------------------------------
# Per-cell kit medians
# ---------------------------------------------------------------------------

def median_problems(table, cells, source):
    """Problems of cells over the median limit or absent from the table, and all medians."""
    medians = cell_medians(table)
    problems = []
    for cell in sorted(cells):
        if cell not in medians:
            problems.append(f"{source}: {cell} has no entry, so its kit median is not judged")
        elif not medians[cell] <= CELL_MEDIAN_LIMIT_PCT:
            problems.append(f"{source}: {cell} kit median {medians[cell]:.2f} % is over "
                            f"{CELL_MEDIAN_LIMIT_PCT:g} %")
    return problems, medians


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

def expand(text, variables, path):
    try:
        return string.Template(text).substitute({**os.environ, **variables})
    except (KeyError, ValueError) as error:
        raise FlowError(f"{path}: '{text}' names an unknown variable {error}") from error


def load_settings(path):
    return read_toml(path, "configuration")


def read_configuration(path, root=None):
    """Run name, corners and cells of a signoff configuration and its includes."""
    path = Path(path)
    root = Path(root or project_path())
    settings = load_settings(path)
    variables = {key: str(value) for key, value in settings.get("vars", {}).items()}
    name = expand(settings.get("name", path.stem), variables, path)

    # Included files add up
    includes = settings.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    corners, cells = [], []
    for part in [settings] + [load_settings(root / expand(include, variables, path))
                              for include in includes]:
        try:
            corners += [corner.get("name") for corner in part.get("corner", [])]
            cells += part.get("library", {}).get("cells", [])
        except (AttributeError, TypeError) as error:
            raise FlowError(f"{path}: [[corner]] or [library] is not a table ({error})") from error

    if not corners or not cells or not all(corners):
        raise FlowError(f"{path} names no cells, no corners, or a corner without a name")
    return name, corners, [full_name(cell) for cell in cells]


# ---------------------------------------------------------------------------
# Both gates
# ---------------------------------------------------------------------------

def unlike_kit_corners(path, root=None):
    """Corners of a configuration and its includes that set unlike_kit."""
    path = Path(path)
    root = Path(root or project_path())
    settings = load_settings(path)
    includes = settings.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    variables = {key: str(value) for key, value in settings.get("vars", {}).items()}
    found = []
    for part in [settings] + [load_settings(root / expand(include, variables, path))
                              for include in includes]:
        found += [corner["name"] for corner in part.get("corner", []) if "unlike_kit" in corner]
    return found


def sample_problems(rows, samples=None):
    """Constraint tables that a flow:left_out row of ROWS names and that still stand
    in the committed Liberty sample of their corner."""
    from .worst import constraint_tables

    samples = Path(samples or project_path("liberty"))
    problems = []
    for key, _ in rows:
        match = LEFT_OUT_TABLE.match(key)
        if match is None:
            if key.startswith("flow:left_out:"):
                raise FlowError(f"pending row {key} names no cell, corner, pin, timing type "
                                "and table")
            continue
        cell, corner, pin, timing_type, table = match.groups()
        sample = samples / corner / f"{cell}.lib"
        if not sample.is_file():
            continue
        held = {(found[0], found[2], found[3], found[4]) for found in constraint_tables(sample)}
        if (cell, pin, timing_type, table) in held:
            problems.append(f"{sample} holds {timing_type} of {pin} {table}, which {key} "
                            "leaves out")
    return problems


def check_accuracy(config, build=None, pending=None):
    """Problems of both accuracy gates and each corner's cell medians for one configuration.

    A corner that is unlike the kit by design (an aged one) has no kit median."""
    build = Path(build or project_path("build"))
    name, corners, cells = read_configuration(config)
    unlike = set(unlike_kit_corners(config))
    library = require_library(build / "lib")
    rows = read_rows(pending)
    problems = pending_problems(rows, library) + sample_problems(rows)

    run = build / "signoff" / name
    medians = {}
    for corner in corners:
        places = written_places(library, corner)
        if places is None:
            raise FlowError(f"no written library of corner {corner} under {library}")
        # The configuration's cells; others in the folder belong to another configuration
        judged = {cell for cell in cells if left_out(cell, corner, rows) is None}
        problems += [f"{cell} is in {config} and not left out, yet not in the written {corner} "
                     "library" for cell in sorted(judged - set(places))]
        if corner in unlike:
            continue
        source = run / "models" / f"reference.{corner}.csv"
        found, medians[corner] = median_problems(read_reference(run, corner), judged, source)
        problems += found
    return problems, medians


def summary(problems, medians):
    """Printable lines of a gate run, the medians first."""
    lines = [f"kit median {corner} {cell} {value:.2f} %"
             for corner, values in medians.items() for cell, value in sorted(values.items())]
    lines += [f"FAIL {problem}" for problem in problems]
    lines.append(f"accuracy gates: {len(problems)} problems" if problems
                 else "accuracy gates: pass")
    return lines
