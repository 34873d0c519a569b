class InputError(ValueError):
    """An input file is missing, garbled, or holds a value past its bound."""

    def __init__(self, path, key, message, label=""):
        self.path = str(path)
        self.key = key
        where = f"{self.path}: {label}{key}" if key else self.path
        super().__init__(f"{where}: {message}")


class SizingError(InputError):
    """A sizing file's fault; key is the dotted key (devices.q1.nx)."""


class SpecError(InputError):
    """A specification file's fault; key is the row's name."""

    def __init__(self, path, row, message):
        super().__init__(path, row, message, label="row ")
        self.row = row


class RunnerError(ValueError):
    """A call the runner can't carry out: an unknown bench or point, or a bench deck it can't
    split."""
