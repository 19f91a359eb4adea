from isecap.circuits import cascode_inverter
from isecap.layout import rows


def right_trunks(params):
    # The boosted core keeps the trunk of G right of the devices and that of N left, so that no
    # strap of one net crosses the other's trunk. The limited core has every trunk on the left.
    return ("G",) if params.topology == "boosted" else ()


def draw(kit_name, params=None):
    return rows.draw_cell(kit_name, "cascode_inverter", cascode_inverter, params, right_trunks)
