from pathlib import Path

import klayout.db as db


class GdsError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise GdsError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(" in Layout.read")[0]
        raise GdsError(f"{path} cannot be read as GDS ({reason})") from None
    return layout
