from isecap import kits
from isecap.circuits.bias_mirror import PORTS, branches, check_kit, coerce
from isecap.layout import rows
from isecap.layout.draw import Painter


def draw(kit_name, params=None):
    kit = kits.get(kit_name)
    params = coerce(params)
    check_kit(kit, params)
    painter = Painter.new(kit, "bias_mirror")
    stack = [
        rows.Row(name, kind, size.width_nm, size.length_nm, size.fingers, drain, gate, source)
        for name, kind, drain, gate, source, size in branches(params)
    ]
    rows.draw(painter, stack, PORTS)
    return painter
