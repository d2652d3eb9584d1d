class InputError(Exception):
    """Unusable input: the command exits 2 with this message."""


class UnitError(Exception):
    """A simulation unit failed: the command exits 1."""
