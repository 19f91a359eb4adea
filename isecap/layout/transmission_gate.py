from isecap import kits
from isecap.circuits.transmission_gate import body_nets, check_kit, coerce
from isecap.layout import devices
from isecap.layout.draw import Box, Painter, bounding

NETS = ("A", "B", "CK", "CKB")  # trunks, left to right


def draw(kit_name, params=None):
    kit = kits.get(kit_name)
    params = coerce(kit, params)
    check_kit(kit, params)
    device = devices.for_kit(kit)
    painter = Painter.new(kit, "transmission_gate")
    metal1, metal2, metal3 = device.METALS
    wire, space, grid = device.WIRE, device.WIRE_SPACE, kit.grid_nm

    wn, wp, length, fingers = params.wn_nm, params.wp_nm, params.l_nm, params.fingers
    node = params.dummies
    wells = params.body == "wells"
    nbody, pbody = body_nets(params)
    for name, width in (("wn", wn), ("wp", wp)):
        if width // 2 < wire + space:
            raise ValueError(f"{name} = {width / 1000} um leaves no room for the A and B straps across it")

    # FLOORPLAN
    # The NMOS switch has its gate bar below and its dummy, top-aligned to its right, above,
    # so that the strap of the node without dummies passes under the dummy to the trunks. The PMOS group above is the
    # mirror image. metal3 trunks right of the devices carry A, B, CK and CKB between the
    # groups, and each group sits in a closed ring of its body.
    shapes = {
        "nmos": device.outline("n", wn, length, fingers, "bottom"),
        "pmos": device.outline("p", wp, length, fingers, "top"),
    }
    dummy_x = 0
    if node:
        offset = device.outline("n", wn // 2, length, fingers, "top").x1
        dummy_x = shapes["nmos"].x2 + device.DEVICE_SPACE - offset
        dummy_x += -dummy_x % grid
        shapes["nmos_dummy"] = device.outline("n", wn // 2, length, fingers, "top").shift(dummy_x, wn - wn // 2)
        shapes["pmos_dummy"] = device.outline("p", wp // 2, length, fingers, "bottom").shift(dummy_x, 0)
    trunk = {}
    x = max(box.x2 for box in shapes.values()) + space
    x += -x % grid
    for net in NETS:
        trunk[net] = x + wire // 2
        x += wire + space
    trunk_right = x - space
    left = min(box.x1 for box in shapes.values())
    margin = device.ring_margin()

    # NMOS GROUP, RING AND ISOLATION
    nmos = device.mos(painter, "n", wn, length, fingers, 0, 0, "bottom")
    n_devices = [nmos]
    if node:
        nmos_dummy = device.mos(painter, "n", wn // 2, length, fingers, dummy_x, wn - wn // 2, "top")
        device.fill_implants(painter, nmos, nmos_dummy)
        n_devices.append(nmos_dummy)
    n_extent = bounding(item.outline for item in n_devices)
    n_opening = Box(left, n_extent.y1, trunk_right, n_extent.y2).grow(margin)
    n_ring = device.ring(painter, "p", n_opening)
    ring_width = n_ring.tap.y2 - n_opening.y2
    painter.label(f"{metal1}.label", nbody, *n_ring.sides[0].centre())
    if wells:
        isolation = device.isolate(painter, n_ring, nbody)
        p_tap_bottom = isolation.y2 + device.n_ring_gap("isolation")
    else:
        p_tap_bottom = n_ring.tap.y2 + device.n_ring_gap("p_ring")

    # PMOS GROUP AND RING
    p_bottom = p_tap_bottom + ring_width
    reach = -min(box.y1 for name, box in shapes.items() if name.startswith("pmos"))
    p_y = p_bottom + margin + reach
    p_y += -p_y % grid
    pmos = device.mos(painter, "p", wp, length, fingers, 0, p_y, "top")
    p_devices = [pmos]
    if node:
        pmos_dummy = device.mos(painter, "p", wp // 2, length, fingers, dummy_x, p_y, "bottom")
        device.fill_implants(painter, pmos, pmos_dummy)
        p_devices.append(pmos_dummy)
    p_extent = bounding(item.outline for item in p_devices)
    p_opening = Box(n_opening.x1, p_bottom, n_opening.x2, p_extent.y2 + margin)
    p_ring = device.ring(painter, "n", p_opening)
    device.n_well(painter, p_ring)
    painter.label(f"{metal1}.label", pbody, *p_ring.sides[1].centre())
    if wells:
        device.join_wells(painter, isolation, p_ring)

    # SOURCE AND DRAIN STRAPS
    # A and B cross the fingers on metal2 at a quarter and three quarters of each switch. The
    # node of the dummies takes the level that runs over them, the other node passes by.
    straps = {}
    inner = node or "B"
    outer = "A" if inner == "B" else "B"
    levels = {
        ("n", outer): wn // 4,
        ("n", inner): wn - wn // 4,
        ("p", inner): p_y + wp // 4,
        ("p", outer): p_y + wp - wp // 4,
    }
    members = {
        ("n", "A"): list(nmos.columns[0::2]),
        ("n", "B"): list(nmos.columns[1::2]),
        ("p", "A"): list(pmos.columns[0::2]),
        ("p", "B"): list(pmos.columns[1::2]),
    }
    if node:
        members["n", node] += list(nmos_dummy.columns)
        members["p", node] += list(pmos_dummy.columns)
    for (kind, net), level in levels.items():
        level -= level % grid
        xs = [device.land(painter, column, level) for column in members[kind, net]]
        straps[kind, net] = strap(painter, device, min(xs), level, trunk[net])

    # GATE STRAPS
    # CK drives the NMOS switch and the PMOS dummy, CKB the PMOS switch and the NMOS dummy.
    gates = {("n", "CK"): nmos, ("p", "CKB"): pmos}
    if node:
        gates.update({("n", "CKB"): nmos_dummy, ("p", "CK"): pmos_dummy})
    for key, item in gates.items():
        x, level = device.gate_via(painter, item.gate)
        straps[key + ("gate",)] = strap(painter, device, x, level, trunk[key[1]])

    # TRUNKS
    # A clock that drives one group alone (no dummies) needs no trunk.
    for net, x in trunk.items():
        ends = [box for key, box in straps.items() if key[1] == net]
        if len({key[0] for key in straps if key[1] == net}) < 2:
            continue
        for box in ends:
            device.via2(painter, x, (box.y1 + box.y2) // 2)
        painter.rect(metal3, x - wire // 2, min(box.y1 for box in ends), x + wire // 2, max(box.y2 for box in ends))

    for net in ("A", "B"):
        painter.label(f"{metal2}.label", net, *straps["n", net].centre())
    painter.label(f"{metal2}.label", "CK", *straps["n", "CK", "gate"].centre())
    painter.label(f"{metal2}.label", "CKB", *straps["p", "CKB", "gate"].centre())

    # SUBSTRATE RING
    # With the bodies on the rails the p+ ring of the NMOS ties the substrate.
    if wells:
        substrate = device.substrate_ring(painter, isolation, p_ring)
        painter.label(f"{metal1}.label", "VSS", *substrate.sides[0].centre())
    return painter


def strap(painter, device, left, level, trunk_x):
    """A metal2 strap at level from left to the trunk at trunk_x."""
    half = device.WIRE // 2
    box = Box(left - half, level - half, trunk_x + half, level - half + device.WIRE)
    painter.rect(device.METALS[1], *box.tuple())
    return box
