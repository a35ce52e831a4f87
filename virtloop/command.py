import argparse
import sys
from contextlib import contextmanager

DEBUG = "show the traceback of an error instead of its one line"


class Parser(argparse.ArgumentParser):
    """An argument parser whose usage errors take one line, as the commands' other errors do."""

    def error(self, message):
        self.exit(2, f"{self.prog}: {message}; --help describes the arguments\n")


def message(error):
    """An error in one line: the project's own as worded, a file error with its file, others with their kind."""
    if isinstance(error, OSError) and error.filename is not None:
        return f"{error.filename}: {error.strerror or error}"
    text = " / ".join(line.strip() for line in str(error).splitlines() if line.strip())
    # a command's own errors belong to __main__ when it runs with python -m
    if type(error).__module__.split(".")[0] in ("virtloop", "__main__") and text:
        return text
    kind = type(error).__name__
    return f"{kind}: {text} (--debug shows where)" if text else f"{kind} (--debug shows where)"


@contextmanager
def reported(name, debug=False):
    """Prints an error that leaves the block as the line NAME: message and drops it, or raises it under debug.

    The caller returns its failing exit status after the block, which is reached only after an error.
    """
    try:
        yield
    except Exception as error:
        if debug:
            raise
        print(f"{name}: {message(error)}", file=sys.stderr)
