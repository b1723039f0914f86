"""Reading the project's TOML files with errors that name the file."""

import tomllib
from pathlib import Path


def read(path, error, what):
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: {what} not found")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as reason:
        raise error(f"{path}: not valid TOML ({reason})") from None
