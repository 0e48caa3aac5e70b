"""Errors a user can act on. Each names the field, what is wrong and what is allowed."""


class RetapError(Exception):
    exit_status = 1


class InputError(RetapError):
    """Bad input: exit status 2, one line naming the field and the allowed values."""

    exit_status = 2

    def __init__(self, field: str, problem: str, allowed: str = ""):
        self.field, self.problem, self.allowed = field, problem, allowed
        msg = f"{field}: {problem}"
        if allowed:
            msg += f" (allowed: {allowed})"
        super().__init__(msg)


class ToolMissing(RetapError):
    exit_status = 2

    def __init__(self, tool: str, why: str = ""):
        super().__init__(f"tool {tool!r} not found on PATH{': ' + why if why else ''}")


class SimulationError(RetapError):
    """ngspice did not converge, lacked a model or could not take a measurement."""

    def __init__(self, deck: str, corner: str, line: str):
        self.deck, self.corner, self.line = deck, corner, line
        super().__init__(f"simulation failed: deck {deck}, corner {corner}: {line}")


class SignoffFailed(RetapError):
    """A block is not clean in DRC, LVS or extraction; it must not be simulated."""

    def __init__(self, block: str, reasons: list, path):
        self.reasons, self.path = reasons, path
        super().__init__(f"sign-off of {block} failed: {'; '.join(reasons)} (see {path})")
