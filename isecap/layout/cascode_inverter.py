from isecap.circuits import cascode_inverter
from isecap.layout import rows


def draw(kit_name, params=None):
    return rows.draw_cell(kit_name, "cascode_inverter", cascode_inverter, params)
