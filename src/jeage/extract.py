# ---------------------------------------------------------------------------
# extract.py  Magic RC extraction of kit cells
# ---------------------------------------------------------------------------

import platform
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

from .errors import ExtractionError
from .kit import full_name, project_path
from .netlist import compare_devices, device_summary, read_subckt, reorder_ports
from .parasitics import (capacitance_problems, net_checks, net_totals, read_ext,
                         restore_capacitance, worst_net)

# Supply treatments of the resistance extraction (datasheet section 3)
MODES = {
    "signal": {"resistance": "extresist tolerance 10\n{ignore}extresist all",
               "extresist": "on"},
    "every":  {"resistance": "extresist tolerance 10\nextresist all",
               "extresist": "on"},
    "c":      {"resistance": "", "extresist": "off"},
}
DEFAULT_MODE = "signal"

# Source and drain resistance from the model cards alone, or from both the
# cards and Magic (the netlist before the repair, for the studies)
SOURCE_DRAIN = ("model", "twice")
DEVICE_TOLERANCE = 0.01


def magic_version(executable="magic"):
    if shutil.which(executable) is None:
        raise ExtractionError(f"Magic ({executable}) is not on PATH")
    result = subprocess.run([executable, "--version"], capture_output=True, text=True)
    match = re.search(r"(\d+\.\d+)(\.\d+)?", result.stdout + result.stderr)
    if match is None:
        raise ExtractionError(f"cannot read the Magic version from '{result.stdout.strip()}'")
    return match.group(0)


def check_magic_version(kit, executable="magic"):
    version = magic_version(executable)
    wanted = kit.settings["kit"]["magic_version"]
    if not (version == wanted or version.startswith(wanted + ".")):
        raise ExtractionError(f"Magic {version} found, the flow needs Magic {wanted}")
    return version


def check_devices(kit, cell, netlist_text, tolerance=DEVICE_TOLERANCE):
    name = full_name(cell)
    extracted = device_summary(read_subckt(netlist_text, name, "extracted netlist"))
    schematic = device_summary(read_subckt(kit.schematic_text(cell), name, "kit schematic"))
    problems = compare_devices(extracted, schematic, tolerance)
    if problems:
        raise ExtractionError(f"{name}: extracted devices differ from the kit schematic: "
                              + "; ".join(problems))
    return extracted


# ---------------------------------------------------------------------------
# Technology with source and drain resistance left to the models
# ---------------------------------------------------------------------------

def zeroed_lines(text, keyword, layers):
    """TEXT with the resistance of each of LAYERS' KEYWORD lines set to zero,
    in every extraction style; a layer that no line names is an error."""
    for layer in layers:
        pattern = re.compile(rf"^(\s*{keyword}\s+{re.escape(layer)}\s+)\d+(\.\d*)?",
                             re.MULTILINE)
        text, count = pattern.subn(r"\g<1>0", text)
        if count == 0:
            raise ExtractionError(f"the technology file has no '{keyword} {layer}' line")
    return text


def derived_technology(kit, folder):
    """A magicrc that loads the kit's technology with the extracted source and
    drain resistance zeroed (tech/kit.toml [extraction])."""
    shorted = kit.settings["extraction"]
    text = kit.path("technology").read_text()
    text = zeroed_lines(text, "resist", shorted["shorted_resist"])
    text = zeroed_lines(text, "contact", shorted["shorted_contact"])
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    technology = folder / kit.path("technology").name
    technology.write_text(text)

    rc = kit.path("magicrc").read_text()
    load = re.compile(r"^tech load .*\b" + re.escape(technology.name) + r"\s*$", re.MULTILINE)
    rc, count = load.subn(lambda _: f"tech load {technology.resolve()}", rc)
    if count != 1:
        raise ExtractionError(f"{kit.path('magicrc')}: {count} lines load {technology.name}, "
                              "where one is needed")
    magicrc = folder / kit.path("magicrc").name
    magicrc.write_text(rc)
    return magicrc.resolve()


# ---------------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------------

def check_capacitance(name, resistive, reference):
    """Per-net total capacitance of the resistance extraction against the
    capacitance-only one, within 1 %."""
    checks = net_checks(net_totals(resistive, name, "resistance extraction"),
                        net_totals(reference, name, "capacitance-only extraction"))
    problems = capacitance_problems(checks)
    if problems:
        raise ExtractionError(f"{name}: per-net capacitance differs from the capacitance-only "
                              "extraction by over 1 %: " + "; ".join(problems))
    return checks


def extract_cell(kit, cell, output, mode=DEFAULT_MODE, workdir=None, log=print,
                 source_drain="model", restore=True):
    """Extract CELL from the kit GDS into OUTPUT, ports in schematic order.

    The flow's netlist leaves source and drain resistance to the model cards and
    restores the capacitance. The extraction studies also ask for the kit's own
    technology file (SOURCE_DRAIN "twice") and for ext2spice's capacitance as it
    comes (RESTORE false), which is the netlist before the repairs.
    """
    if mode not in MODES:
        raise ExtractionError(f"unknown extraction mode '{mode}'")
    if source_drain not in SOURCE_DRAIN:
        raise ExtractionError(f"unknown source and drain treatment '{source_drain}'")
    check_magic_version(kit)
    name = full_name(cell)
    output = Path(output)
    workdir = Path(workdir or output.parent / f"magic_{mode}_{name}")
    shutil.rmtree(workdir, ignore_errors=True)
    workdir.mkdir(parents=True)
    magicrc = (derived_technology(kit, workdir / "technology") if source_drain == "model"
               else kit.path("magicrc"))

    # Render the script
    template = Template(project_path("decks", "magic", "extract.tcl").read_text())
    settings = MODES[mode]
    script = template.substitute(
        gds=kit.path("gds"), cell=name, workdir=".",
        resistance=settings["resistance"].format(
            ignore="".join(f"extresist ignore {net}\n" for net in kit.supplies)),
        extresist=settings["extresist"], output=f"{name}.spice",
        reference=f"{name}.c.spice")
    (workdir / "extract.tcl").write_text(script)

    # Run Magic in its folder with relative paths and address randomisation off.
    # Its hash tables follow pointer values, so either would otherwise change the
    # order and numbering of the parasitics, and with them every cache key.
    if shutil.which("setarch") is None:
        raise ExtractionError("setarch (util-linux) is not on PATH")
    command = ["setarch", platform.machine(), "-R", "magic", "-dnull", "-noconsole",
               "-rcfile", str(magicrc), "extract.tcl"]
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    (workdir / "magic.log").write_text(result.stdout + result.stderr)
    raw, reference, ext = (workdir / f"{name}{suffix}" for suffix in (".spice", ".c.spice", ".ext"))
    if result.returncode != 0 or not all(path.is_file() for path in (raw, reference, ext)):
        raise ExtractionError(f"Magic failed on {name} (see {workdir / 'magic.log'})")

    # Capacitance as the .ext file holds it, checked net by net
    text = raw.read_text()
    if settings["extresist"] == "on" and restore:
        text = restore_capacitance(text, name, read_ext(ext.read_text(), str(ext)))
        (workdir / f"{name}.restored.spice").write_text(text)
        worst = worst_net(check_capacitance(name, text, reference.read_text()))
        log(f"{name}: per-net capacitance within {100 * worst.error:.3f} % of the "
            f"capacitance-only extraction (worst {worst.net})")

    # Schematic port order and device check
    schematic_ports = read_subckt(kit.schematic_text(cell), name, "kit schematic").ports
    text = reorder_ports(text, name, schematic_ports)
    check_devices(kit, cell, text)
    output.parent.mkdir(parents=True, exist_ok=True)
    variant = "" if (source_drain, restore) == ("model", True) else (
        f", source and drain {source_drain}, capacitance {'restored' if restore else 'as written'}")
    output.write_text(f"* {name}: Magic extraction, supply mode '{mode}'{variant}\n" + text)
    return output
