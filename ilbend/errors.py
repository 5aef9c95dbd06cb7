"""Errors that Ilbend raises. Every error names what is wrong and how to fix it."""


class IlbendError(Exception):
    """Base class of every error that Ilbend raises on purpose.

    `bad_input`: the error is in what the user gave (description, spec, --out, kit, tools): the
    command line exits 2. Otherwise a run or a gate failed: it exits 1."""
    bad_input = True


class DescriptionError(IlbendError):
    """A macro description field is invalid. `field` is the dotted path of the field."""

    def __init__(self, field: str, problem: str, fix: str):
        self.field = field
        super().__init__(f"{field}: {problem}. Fix: {fix}")


class SpecError(IlbendError):
    """A timing spec field is invalid. `field` is the dotted path of the field in the spec."""

    def __init__(self, field: str, problem: str, fix: str):
        self.field = field
        super().__init__(f"timing spec: {field}: {problem}. Fix: {fix}")


class KitError(IlbendError):
    """The process kit is unknown or not installed. The message starts with the word `nokit`."""

    def __init__(self, message: str):
        super().__init__(f"nokit: {message}")


class RunError(IlbendError):
    """An external run (ngspice, Magic, netgen, OpenSTA, Yosys) failed or produced no measurement."""
    bad_input = False


class MeasureError(RunError):
    """A check cannot measure the cell or macro under test: its output does not toggle or settle, a pin
    never crosses a threshold, a sweep does not resolve. A finding about that item, which then misses
    the check (it is left out of the files and listed), not a failed run."""


class GateError(IlbendError):
    """A sign-off gate failed: a value is outside its tolerance."""
    bad_input = False


class GeometryError(IlbendError):
    """A polygon or its terminals (the squares solver's input) are invalid. `field` names the part
    (`polygon`, `polygon[3]`, `terminals[1]`, ...)."""

    def __init__(self, field: str, problem: str, fix: str):
        self.field = field
        super().__init__(f"{field}: {problem}. Fix: {fix}")
