import tomllib
from pathlib import Path


class InputError(ValueError):
    """A design input, sizing file or model file that can't be used, with the reason."""


class ToolError(RuntimeError):
    """A tool (ngspice, xschem, Magic) that is missing, failed or gave output that can't be read."""


def read_sizing_file(path):
    """The table of a sizing file, or an InputError that says why it can't be read."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise InputError(f"{path}: sizing file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: can't read the sizing file: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: not valid TOML: {error}") from None
