import os
from pathlib import Path

NAME = "ihp-sg13g2"


def folder(error, needed_for):
    """The kit's folder under PDK_ROOT, read at each call; error(one line) is raised when PDK_ROOT is unset
    or empty, because no default folder is right on another machine."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise error(f"PDK_ROOT is not set, so {needed_for} can't be read")
    return Path(root) / NAME
