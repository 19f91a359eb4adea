from isecap.circuits import bias_mirror
from isecap.layout import rows


def draw(kit_name, params=None):
    return rows.draw_cell(kit_name, "bias_mirror", bias_mirror, params)
