import os
from pathlib import Path

NAME = "ihp-sg13g2"
DEFAULT_ROOT = Path("/opt/pdk")


class KitError(ValueError):
    pass


def root():
    """The kit's folder, ihp-sg13g2 in the folder that PDK_ROOT names, or in /opt/pdk when it is unset.

    A PDK_ROOT that names the kit's folder itself is taken as the kit, unless that folder holds
    an ihp-sg13g2 of its own.
    """
    given = Path(os.environ.get("PDK_ROOT", "").strip() or DEFAULT_ROOT)
    if given.name == NAME and not (given / NAME).is_dir():
        return given
    return given / NAME


def path(*parts):
    """A file or folder of the kit, which must exist."""
    folder = root()
    found = folder.joinpath(*parts)
    if found.exists():
        return found
    if folder.is_dir():
        raise KitError(f"{found}: missing from the kit {NAME}")
    given = os.environ.get("PDK_ROOT", "").strip()
    setting = f"it is {given}" if given else f"it is unset, so {DEFAULT_ROOT} is taken"
    raise KitError(f"{folder}: no such kit folder; PDK_ROOT must name the folder that holds {NAME}, and {setting}")


def environment(**extra):
    """The environment of a tool that reads the kit, with PDK_ROOT the folder that holds it."""
    return dict(os.environ, PDK_ROOT=str(root().parent), **extra)
