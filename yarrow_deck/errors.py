class InputError(Exception):
    """An input that the command could not read or use. The command exits 2."""


class CheckFailed(Exception):
    """Something judged failed. The command exits 1."""
