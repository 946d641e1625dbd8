# ---------------------------------------------------------------------------
# workloads.py  Named workloads: input probabilities and clock duty
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, field
from pathlib import Path

from .errors import FlowError
from .files import read_toml
from .kit import full_name, project_path

SECTIONS = {"inputs", "clocks", "pins", "cell"}


@dataclass
class Workload:
    name: str
    default: float
    duty: float
    pins: dict = field(default_factory=dict)
    cells: dict = field(default_factory=dict)

    def probability(self, cell, pin, clocks=()):
        """Probability of logic 1 on PIN of CELL; a clock's is its duty."""
        cell = full_name(cell)
        if pin in self.cells.get(cell, {}):
            return self.cells[cell][pin]
        if pin in self.pins:
            return self.pins[pin]
        if pin in clocks:
            return self.duty
        return self.default


def workload_path(name):
    return project_path("workloads", f"{name}.toml")


def check_probability(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{where}: '{value}' is not a probability")
    if not math.isfinite(value) or not 0.0 <= value <= 1.0:
        raise FlowError(f"{where}: probability {value} lies outside 0 to 1")
    return float(value)


def read_workload(name_or_path, inputs):
    """A workload file, checked against INPUTS, a map of full cell name to input pins."""
    path = Path(name_or_path) if str(name_or_path).endswith(".toml") else workload_path(name_or_path)
    table = read_toml(path, "workload")
    unknown = sorted(set(table) - SECTIONS)
    if unknown:
        raise FlowError(f"workload {path}: unknown section {', '.join(unknown)}")

    # Defaults
    if "default" not in table.get("inputs", {}):
        raise FlowError(f"workload {path}: [inputs] has no default")
    if "duty" not in table.get("clocks", {}):
        raise FlowError(f"workload {path}: [clocks] has no duty")
    extra = sorted(set(table["inputs"]) - {"default"}) + sorted(set(table["clocks"]) - {"duty"})
    if extra:
        raise FlowError(f"workload {path}: unknown key {', '.join(extra)}")
    default = check_probability(table["inputs"]["default"], f"workload {path} [inputs] default")
    duty = check_probability(table["clocks"]["duty"], f"workload {path} [clocks] duty")

    # Pins of any cell
    every_pin = {pin for pins in inputs.values() for pin in pins}
    pins = {}
    for pin, value in table.get("pins", {}).items():
        if pin not in every_pin:
            raise FlowError(f"workload {path} [pins]: unknown pin {pin}")
        pins[pin] = check_probability(value, f"workload {path} [pins] {pin}")

    # Pins of one cell
    cells = {}
    for cell, values in table.get("cell", {}).items():
        if cell not in inputs:
            raise FlowError(f"workload {path}: unknown cell {cell}")
        for pin, value in values.items():
            if pin not in inputs[cell]:
                raise FlowError(f"workload {path} [cell.{cell}]: unknown pin {pin}")
            cells.setdefault(cell, {})[pin] = check_probability(
                value, f"workload {path} [cell.{cell}] {pin}")
    return Workload(path.stem, default, duty, pins, cells)
