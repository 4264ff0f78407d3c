"""Input files are read with errors that name them, and output files are written whole or not at all."""

import os
import tomllib
import tempfile
from pathlib import Path


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def read_text(path, error, hint=""):
    """The text of an input file, or error (an exception class) naming the file."""
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise error(f"{path}: file not found{hint}") from None
    except OSError as failure:
        raise error(f"{path}: can't be read ({failure.strerror})") from None


def read_toml(path, error):
    """The tables of a TOML input file, or error naming the file."""
    text = read_text(path, error)
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{path}: not valid TOML ({failure})") from None
