# ---------------------------------------------------------------------------
# errors.py  Exceptions raised by the flow
# ---------------------------------------------------------------------------


class FlowError(RuntimeError):
    """A stage cannot go on; the message names the file or deck at fault."""


class KitError(FlowError):
    """A kit file is missing or does not hold what the flow needs."""


class ExtractionError(FlowError):
    """Magic failed, or its netlist disagrees with the kit schematic."""


class SimulationError(FlowError):
    """An ngspice job failed, was killed, or a measure did not resolve."""


class NetlistError(FlowError):
    """A SPICE netlist cannot be read."""
