from isecap import kits
from isecap.circuits.cascode_inverter import PORTS, STACK, check_kit, coerce
from isecap.layout import rows
from isecap.layout.draw import Painter


def draw(kit_name, params=None):
    kit = kits.get(kit_name)
    params = coerce(params)
    check_kit(kit, params)
    painter = Painter.new(kit, "cascode_inverter")
    stack = []
    for name, kind, drain, gate, source in STACK:
        size = getattr(params, name)
        stack.append(rows.Row(name, kind, size.width_nm, size.length_nm, size.fingers, drain, gate, source))
    rows.draw(painter, stack, PORTS)
    return painter
