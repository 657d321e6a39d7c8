from pathlib import Path

import klayout.db as db


def read_cell(path, name, error):
    """The layout of a GDS file and its cell of this name; a missing file, a file that does not read
    or a missing cell raises error in one line."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise error(f"{path} does not read as GDS: {str(failure).splitlines()[0]}") from None
    if not layout.has_cell(name):
        raise error(f"{path} has no cell named {name}")
    return layout, layout.cell(name)
