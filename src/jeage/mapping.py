# ---------------------------------------------------------------------------
# mapping.py  Yosys mapping of small designs, proved equivalent
# ---------------------------------------------------------------------------

import json
import os
import re
import shutil
import signal
import subprocess
import tempfile
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .errors import FlowError
from .kit import project_path
from .kitlib import TABLES, attribute
from .liberty import parse_library_file

DESIGNS = {
    "ripple_adder4": project_path("tests", "cases", "ripple_adder4.v"),
    "mux2_bank4":    project_path("tests", "cases", "mux2_bank4.v"),
}

YOSYS_TIMEOUT_S = 300

# The default script of Yosys 0.69 maps with ABC's &nf, which stops on a
# library without a buffer cell, and the CI sample's tt library holds none.
# ABC's older mapper 'map' takes such a library.
# Yosys turns the commas of a '+' script into blanks.
ABC_SCRIPT = "+strash;&get,-n;&fraig,-x;&put;scorr;dc2;dretime;strash;dch,-f;map"

# Yosys log lines
PROOF_PASSED   = "Equivalence successfully proven!"
PROOF_FAILED   = "unproven $equiv cells in 'equiv_status -assert'"
UNPROVEN       = re.compile(r"^\s*Unproven \$equiv \S+: \\?(\S+?)_gold(?: \[(\d+)\])?", re.MULTILINE)
MISSING_MODULE = re.compile(r"Module `\\?(\S+?)' referenced in module `\\?(\S+?)' in cell "
                            r"`\\?(\S+?)' is not part of the design")


@dataclass
class Library:
    path: Path
    group: object = field(repr=False)
    cells: frozenset
    sequential: frozenset


@dataclass
class Mapping:
    design: str
    library: Path
    netlist: Path
    cells: dict
    problems: list = field(default_factory=list)

    @property
    def verdict(self):
        return "fail" if self.problems else "pass"


# ---------------------------------------------------------------------------
# Library
# ---------------------------------------------------------------------------

def unquoted(value):
    return str(value).strip('"')


def read_library(path):
    """A Liberty file with its cell names, and which of them store state."""
    group = parse_library_file(path)
    cells, sequential = set(), set()
    for cell in group.get_groups("cell"):
        cells.add(unquoted(cell.args[0]))
        if cell.get_groups("ff") or cell.get_groups("latch"):
            sequential.add(unquoted(cell.args[0]))
    if not cells:
        raise FlowError(f"library {path} holds no cell")
    return Library(path, group, frozenset(cells), frozenset(sequential))


def index_count(group, name):
    for item in group.attributes:
        if item.name == name:
            return len(unquoted(item.value[0]).split(","))
    return None


def timing_tables(library):
    for cell in library.group.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for kind in TABLES:
                    for table in timing.get_groups(kind):
                        yield cell, pin, timing, kind, table


def check_table_shapes(library):
    """Raise if a timing table's index counts differ from its template's.

    ABC, as built into Yosys 0.69, stops on an assertion when they differ,
    although OpenSTA and liberty-parser read such a table.
    """
    templates = {unquoted(template.args[0]): template
                 for template in library.group.get_groups("lu_table_template")}
    for cell, pin, timing, kind, table in timing_tables(library):
        name = unquoted(table.args[0]) if table.args else ""
        if name not in templates:
            continue
        shape = [index_count(table, axis) for axis in ("index_1", "index_2")]
        wanted = [index_count(templates[name], axis) for axis in ("index_1", "index_2")]
        if any(have is not None and have != want for have, want in zip(shape, wanted)):
            raise FlowError(
                f"ABC cannot read library {library.path}: {kind} of {unquoted(cell.args[0])} "
                f"pin {unquoted(pin.args[0])}, related pin "
                f"{unquoted(attribute(timing, 'related_pin', ''))}, has {shape[0]} by "
                f"{shape[1]} index values against {wanted[0]} by {wanted[1]} in its "
                f"template {name}")


# ---------------------------------------------------------------------------
# Yosys runs
# ---------------------------------------------------------------------------

def quoted(path):
    return '"' + str(path) + '"'


def first_error(log):
    for line in log.splitlines():
        if line.startswith("ERROR:"):
            return line[len("ERROR:"):].strip()
    return None


def abc_cause(log):
    """ABC's own account of a failed run, which Yosys does not repeat."""
    lines = [line.removeprefix("ABC:").strip() for line in log.splitlines()]
    library = [line for line in lines if "Assertion" in line or "cannot be used" in line]
    mapper = [line for line in lines if line.startswith("Error:")]
    causes = library + mapper
    return "; ".join(causes[:2]) if causes else None


def run_yosys(script, folder, name):
    """Run a Yosys script in FOLDER and return its exit status and log."""
    if shutil.which("yosys") is None:
        raise FlowError("Yosys (yosys) is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script_path = folder / f"{name}.ys"
    log_path = folder / f"{name}.log"
    script_path.write_text("\n".join(script) + "\n")
    log_path.unlink(missing_ok=True)

    # ABC hangs where TERM is unset and TMPDIR is long, so TMPDIR is a short
    # folder under /tmp. Yosys keeps its ABC copy of a library in TMPDIR, keyed
    # on the path and trusted by an mtime in whole seconds, so each run has its
    # own folder and never reads a copy of an earlier file at the same path.
    with tempfile.TemporaryDirectory(prefix="yosys-", dir="/tmp") as scratch:
        environment = dict(os.environ, TMPDIR=scratch)
        process = subprocess.Popen(["yosys", "-q", "-l", str(log_path), "-s", str(script_path)],
                                   stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                                   stdin=subprocess.DEVNULL, env=environment,
                                   start_new_session=True)
        try:
            _, errors = process.communicate(timeout=YOSYS_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            # yosys-abc runs as a child of Yosys, so the whole group is ended
            os.killpg(process.pid, signal.SIGKILL)
            process.communicate()
            raise FlowError(f"Yosys ran past {YOSYS_TIMEOUT_S} s on {script_path}") from None
    if not log_path.is_file():
        raise FlowError(f"Yosys wrote no log {log_path}: {errors.strip()[-400:]}")
    return process.returncode, log_path.read_text() + errors


def yosys_failure(what, log, log_path):
    error = first_error(log) or "no ERROR line"
    cause = abc_cause(log)
    detail = f"{error} ({cause})" if cause else error
    return FlowError(f"Yosys failed to {what}: {detail} (see {log_path})")


# ---------------------------------------------------------------------------
# Mapping
# ---------------------------------------------------------------------------

def mapping_script(library, design, top, netlist):
    lines = [f"read_liberty -lib {quoted(library.path)}",
             f"read_verilog {quoted(design)}",
             f"synth -top {top} -flatten"]

    # dfflibmap stops with an error on any flop when the library holds none,
    # so it runs only on a library with flops. A flop left generic is then
    # reported by the census.
    if library.sequential:
        lines.append(f"dfflibmap -liberty {quoted(library.path)}")

    lines += [f"abc -script {ABC_SCRIPT} -liberty {quoted(library.path)}",
              "opt_clean",
              f"stat -liberty {quoted(library.path)}",
              f"write_verilog -noexpr -noattr {quoted(netlist)}"]
    return lines


def map_design(library, design, top, folder):
    """Map DESIGN onto LIBRARY in FOLDER and check the netlist it gives."""
    design, folder = Path(design), Path(folder)
    if not design.is_file():
        raise FlowError(f"design {design} not found")
    library = read_library(library)
    check_table_shapes(library)

    # Map, with the cause named when the design needs a missing cell
    netlist = folder / f"{top}.v"
    netlist.unlink(missing_ok=True)
    status, log = run_yosys(mapping_script(library, design, top, netlist), folder, "map")
    if status != 0:
        missing = MISSING_MODULE.search(log)
        if missing:
            raise FlowError(f"design {design} instantiates {missing.group(1)} (cell "
                            f"{missing.group(3)} of {missing.group(2)}), which is not a cell "
                            f"of library {library.path}")
        raise yosys_failure(f"map {design} onto {library.path}", log, folder / "map.log")
    if not netlist.is_file():
        raise FlowError(f"Yosys wrote no netlist {netlist} (see {folder / 'map.log'})")
    return check_netlist(library, design, top, netlist, folder)


# ---------------------------------------------------------------------------
# Checks of a mapped netlist
# ---------------------------------------------------------------------------

def cell_census(netlist, top, folder):
    """Cell counts by type of module TOP, as Yosys reads the netlist."""
    netlist, folder = Path(netlist), Path(folder)
    if not netlist.is_file():
        raise FlowError(f"netlist {netlist} not found")
    output = folder / f"{top}_cells.json"
    output.unlink(missing_ok=True)
    status, log = run_yosys([f"read_verilog -icells {quoted(netlist)}",
                             f"write_json {quoted(output)}"], folder, "census")
    if status != 0:
        raise yosys_failure(f"read netlist {netlist}", log, folder / "census.log")
    try:
        module = json.loads(output.read_text())["modules"][top]
        return dict(Counter(cell["type"] for cell in module["cells"].values()))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FlowError(f"cannot read the cells of module {top} from {output}: {error}") from None


def proof_script(library, design, top, netlist):
    return [f"read_liberty {quoted(library.path)}",
            f"read_verilog {quoted(design)}",
            f"hierarchy -check -top {top}",
            "proc",
            "flatten",
            "opt_clean",
            f"rename {top} gold",
            "design -stash gold",
            "",
            f"read_liberty {quoted(library.path)}",
            f"read_verilog -icells {quoted(netlist)}",
            f"hierarchy -check -top {top}",
            "flatten",
            "opt_clean",
            f"rename {top} gate",
            "design -stash gate",
            "",
            "design -copy-from gold -as gold gold",
            "design -copy-from gate -as gate gate",
            "equiv_make gold gate equiv",
            "hierarchy -top equiv",
            "equiv_simple",
            "equiv_induct",
            "equiv_status -assert"]


def prove_equivalent(library, design, top, netlist, folder):
    """Signals of NETLIST that Yosys cannot prove equal to DESIGN's, none if all are.

    Reading the library without -lib makes each cell a module built from its
    Liberty function. Induction carries the proof across flops.
    """
    status, log = run_yosys(proof_script(library, design, top, netlist), folder, "proof")
    if status == 0 and PROOF_PASSED in log:
        return []
    unproven = [f"{name}[{index}]" if index else name for name, index in UNPROVEN.findall(log)]
    if PROOF_FAILED in log and unproven:
        return unproven
    raise yosys_failure(f"prove {netlist} equal to {design}", log, Path(folder) / "proof.log")


def check_netlist(library, design, top, netlist, folder):
    """Census and equivalence of a mapped netlist against its source."""
    if not isinstance(library, Library):
        library = read_library(library)
    design, netlist = Path(design), Path(netlist)
    if not design.is_file():
        raise FlowError(f"design {design} not found")

    # Cell census
    cells = cell_census(netlist, top, folder)
    result = Mapping(top, library.path, netlist, cells)

    # Generic gates and foreign cells
    generic = sorted(kind for kind in cells if kind.startswith("$"))
    foreign = sorted(kind for kind in cells if not kind.startswith("$")
                     and kind not in library.cells)
    if generic:
        result.problems.append("generic cells left: " +
                               ", ".join(f"{kind} ({cells[kind]})" for kind in generic))
    if foreign:
        result.problems.append(f"cells outside library {library.path}: " +
                               ", ".join(f"{kind} ({cells[kind]})" for kind in foreign))

    # Equivalence
    if foreign:
        result.problems.append("equivalence not proved, since Yosys has no function for "
                               "cells outside the library")
    else:
        unproven = prove_equivalent(library, design, top, netlist, folder)
        if unproven:
            result.problems.append(f"{netlist} differs from {design} on "
                                   f"{', '.join(sorted(unproven))} (see {Path(folder) / 'proof.log'})")
    return result


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def map_designs(library, folder):
    """Map each design of DESIGNS onto LIBRARY, one run folder each."""
    return [map_design(library, design, top, Path(folder) / top)
            for top, design in DESIGNS.items()]


def summary(results):
    """Printable lines of a mapping run, one per design and a verdict."""
    lines = []
    for result in results:
        counts = ", ".join(f"{kind} {count}" for kind, count in sorted(result.cells.items()))
        lines.append(f"{result.design:16s} {result.verdict:4s}  {counts}")
        lines += [f"FAIL {result.design}: {problem}" for problem in result.problems]
    failed = sum(result.verdict == "fail" for result in results)
    lines.append(f"mapping: {failed} of {len(results)} designs failed" if failed
                 else "mapping: pass")
    return lines
