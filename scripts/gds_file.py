from pathlib import Path

import klayout.db as db


class CheckError(Exception):
    pass


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} is not a readable layout ({error})") from None
    return layout


def top_cell(layout, name=None):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise CheckError(f"no cell {name} in the layout")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"the layout has {len(tops)} top cells; name one with --top")
    return tops[0]
