"""Errors the engine raises for bad inputs; each names the file and the key at fault."""


class SizingError(ValueError):
    """A sizing or specification file is missing, garbled, or holds a value past its bound."""

    def __init__(self, path, key, message):
        self.path = str(path)
        self.key = key
        where = f"{self.path}: {key}" if key else self.path
        super().__init__(f"{where}: {message}")
