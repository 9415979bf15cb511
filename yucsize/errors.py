"""Input errors."""


class InputError(Exception):
    """A missing or garbled input, named by its file."""

    def __init__(self, path, problem):
        self.path = str(path)
        self.problem = problem
        super().__init__(f"{path}: {problem}")
