import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "miller.limits.toml"


def read_toml(path, error, what):
    """The tables of a TOML file, or `error` naming the file when it is missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: {what} file not found")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error_found:
        raise error(f"{path}: not readable as TOML: {error_found}") from None


class LimitsError(ValueError):
    """Locked limits that are missing or can't be read."""


def locked_corners(limits=LIMITS):
    """The sign-off corners of the locked limits, by name."""
    data = read_toml(limits, LimitsError, "locked limits")
    return {corner["name"]: corner for corner in data.get("corner", [])}
