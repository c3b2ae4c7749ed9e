import json
import os
import sys
from pathlib import Path


class KitError(RuntimeError):
    """The process kit is missing or incomplete."""


def root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    path = Path(pdk_root) / "ihp-sg13g2"
    if not path.is_dir():
        raise KitError(f"no ihp-sg13g2 kit under PDK_ROOT ({pdk_root})")
    return path


def release():
    """The first release heading of the kit's CHANGELOG.md, such as '[Unreleased] - 2024-10-14'."""
    path = root() / "CHANGELOG.md"
    if not path.is_file():
        raise KitError(f"the kit has no {path}, so its version is unknown")
    for line in path.read_text().splitlines():
        if line.startswith("## ["):
            return line[3:].strip()
    raise KitError(f"no release heading in {path}")


def klayout_python():
    return root() / "libs.tech" / "klayout" / "python"


def spiceinit():
    path = root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise KitError(f"the kit has no ngspice .spiceinit at {path}")
    return path


def pcell_library():
    """Register the kit's SG13_dev PCell library with klayout.db and return it."""
    import klayout.db as db

    library = db.Library.library_by_name("SG13_dev")
    if library is not None:
        return library
    python = klayout_python()
    for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
        if not folder.is_dir():
            raise KitError(f"the kit's KLayout python folder {folder} is missing")
        if str(folder) not in sys.path:
            sys.path.append(str(folder))
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise KitError("the kit's PCell library SG13_dev did not register")
    return library


class Rules(dict):
    """Rule values in nm by the names of the kit's DRC deck."""

    def __init__(self, values, blank):
        super().__init__(values)
        self.blank = blank     # names that the table lists with no number

    def __missing__(self, name):
        if name in self.blank:
            raise KitError(f"rule {name} has no value in the kit's DRC rule table ({self.blank[name]!r})")
        raise KitError(f"the kit's DRC rule table has no rule {name!r}")


def drc_rules():
    """The kit's DRC rule table (drc_rules in sg13g2_tech_default.json, in um), in nm."""
    path = root() / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    if not path.is_file():
        raise KitError(f"the kit has no DRC rule table at {path}")
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        raise KitError(f"{path} holds no drc_rules table: {error}") from None
    if not isinstance(table, dict) or not table:
        raise KitError(f"{path} holds no drc_rules table")
    values, blank = {}, {}
    for name, value in table.items():
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            values[name] = int(round(value * 1000))
        else:
            blank[name] = value
    return Rules(values, blank)
