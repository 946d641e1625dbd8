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

# Supply treatments of the resistance extraction (datasheet section 3)
MODES = {
    "signal": {"resistance": "extresist tolerance 10\n{ignore}extresist all",
               "extresist": "on"},
    "every":  {"resistance": "extresist tolerance 10\nextresist all",
               "extresist": "on"},
    "c":      {"resistance": "", "extresist": "off"},
}
DEFAULT_MODE = "signal"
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


def extract_cell(kit, cell, output, mode=DEFAULT_MODE, workdir=None):
    """Extract CELL from the kit GDS into OUTPUT, ports in schematic order."""
    if mode not in MODES:
        raise ExtractionError(f"unknown extraction mode '{mode}'")
    check_magic_version(kit)
    name = full_name(cell)
    output = Path(output)
    workdir = Path(workdir or output.parent / f"magic_{mode}_{name}")
    shutil.rmtree(workdir, ignore_errors=True)
    workdir.mkdir(parents=True)

    # Render the script
    template = Template(project_path("decks", "magic", "extract.tcl").read_text())
    settings = MODES[mode]
    script = template.substitute(
        gds=kit.path("gds"), cell=name, workdir=".",
        resistance=settings["resistance"].format(
            ignore="".join(f"extresist ignore {net}\n" for net in kit.supplies)),
        extresist=settings["extresist"], output=f"{name}.spice")
    (workdir / "extract.tcl").write_text(script)

    # Run Magic in its folder with relative paths and address randomisation off.
    # Its hash tables follow pointer values, so either would otherwise change the
    # order and numbering of the parasitics, and with them every cache key.
    if shutil.which("setarch") is None:
        raise ExtractionError("setarch (util-linux) is not on PATH")
    command = ["setarch", platform.machine(), "-R", "magic", "-dnull", "-noconsole",
               "-rcfile", str(kit.path("magicrc")), "extract.tcl"]
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    (workdir / "magic.log").write_text(result.stdout + result.stderr)
    raw = workdir / f"{name}.spice"
    if result.returncode != 0 or not raw.is_file():
        raise ExtractionError(f"Magic failed on {name} (see {workdir / 'magic.log'})")

    # Schematic port order and device check
    schematic_ports = read_subckt(kit.schematic_text(cell), name, "kit schematic").ports
    text = reorder_ports(raw.read_text(), name, schematic_ports)
    check_devices(kit, cell, text)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(f"* {name}: Magic extraction, supply mode '{mode}'\n" + text)
    return output
