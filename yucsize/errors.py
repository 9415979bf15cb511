"""Input errors."""

from pathlib import Path


class InputError(Exception):
    """A missing or garbled input, named by its file."""

    def __init__(self, path, problem):
        self.path = str(path)
        self.problem = problem
        super().__init__(f"{path}: {problem}")


def read_text(path, missing="is missing"):
    """The text of an input file, refused with missing when it does not exist or with the reason it cannot be read."""
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise InputError(path, missing) from None
    except OSError as error:
        raise InputError(path, f"cannot be read ({error.strerror})") from None
