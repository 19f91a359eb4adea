import os
import pathlib
import sys

import klayout.db as kdb

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"


class KitMissing(RuntimeError):
    pass


def load_library():
    """Register the kit's SG13_dev PCells with klayout.db, once."""
    if kdb.Library.library_by_name(LIBRARY, TECHNOLOGY) is not None:
        return
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitMissing("PDK_ROOT is not set, so the SG13_dev PCells cannot be found")
    python = pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    paths = [python, python / "pycell4klayout-api" / "source" / "python"]
    missing = [str(path) for path in paths if not path.is_dir()]
    if missing:
        raise KitMissing(f"the SG13_dev PCells are not under {', '.join(missing)}")
    for path in paths:
        if str(path) not in sys.path:
            sys.path.append(str(path))
    import sg13g2_pycell_lib  # noqa: F401, registers the library

    if kdb.Library.library_by_name(LIBRARY, TECHNOLOGY) is None:
        raise KitMissing(f"importing sg13g2_pycell_lib did not register {LIBRARY}")


def micrometres(nm):
    return f"{nm / 1000:g}u"


def place(painter, name, parameters, x, y):
    """Place a PCell of the kit at (x, y) and flatten it into the painter's cell."""
    load_library()
    layout = painter.layout
    layout.technology_name = TECHNOLOGY
    variant = layout.create_cell(name, LIBRARY, parameters)
    if variant is None:
        raise KitMissing(f"{LIBRARY} has no PCell {name}")
    instance = painter.cell.insert(kdb.CellInstArray(variant.cell_index(), kdb.Trans(x, y)))
    instance.flatten(-1)
    return variant.bbox().moved(x, y)


# MIM UNIT
def mim_unit(painter, x, y, side):
    """A cmim of side nm with its plate's lower left corner at (x, y)."""
    return place(painter, "cmim", {"w": micrometres(side), "l": micrometres(side)}, x, y)
