import klayout.db as kdb

from isecap import kits
from isecap.circuits.transmission_gate import body_nets, check_kit, coerce
from isecap.layout import guard_ring
from isecap.layout.devices import sky130 as mos
from isecap.layout.draw import Painter
from isecap.layout.devices.sky130 import Box

MARGIN = guard_ring.MARGIN


def draw(kit_name, params=None):
    kit = kits.get(kit_name)
    params = coerce(params)
    check_kit(kit, params)
    painter = Painter.new(kit, "transmission_gate")
    vias = mos.Vias(painter)
    met2_space = kit.rule("met2.space")

    wn, wp, length, fingers = params.wn_nm, params.wp_nm, params.l_nm, params.fingers
    node = params.dummies
    wells = params.body == "wells"
    nbody, pbody = body_nets(params)
    span = mos.diff_length(length, fingers)
    dummy_left = span + mos.DIFF_SPACE

    # NMOS AND ITS RING
    # The switch and its dummy sit in a p+ ring on the NMOS body, open on top where the
    # source and drain columns climb to the PMOS.
    nmos = mos.draw(painter, "n", wn, length, fingers, 0, 0, "bottom")
    n_devices = [nmos]
    if node:
        nmos_dummy = mos.draw(painter, "n", wn // 2, length, fingers, dummy_left, wn - wn // 2, "bottom")
        n_devices.append(nmos_dummy)
    n_extent = mos.bounding(device.outline for device in n_devices)
    n_ring = guard_ring.place(painter, "p", n_extent.grow(MARGIN), open_sides=("top",))
    painter.label("met1.label", nbody, *n_ring.sides[0].centre())

    # PMOS AND ITS RING
    # The n+ ring sits one ring gap above the p+ ring, open below for the same columns.
    p_opening_bottom = n_ring.tap.y2 + guard_ring.gap("p", "n") + guard_ring.WIDTH
    outline = mos.outline("p", wp, length, fingers, "top")
    p_bottom = p_opening_bottom + MARGIN - outline.y1
    pmos = mos.draw(painter, "p", wp, length, fingers, 0, p_bottom, "top")
    p_devices = [pmos]
    if node:
        pmos_dummy = mos.draw(painter, "p", wp // 2, length, fingers, dummy_left, p_bottom, "top")
        p_devices.append(pmos_dummy)
    p_extent = mos.bounding(device.outline for device in p_devices)
    p_opening = Box(p_extent.x1 - MARGIN, p_opening_bottom, p_extent.x2 + MARGIN, p_extent.y2 + MARGIN)
    p_ring = guard_ring.place(painter, "n", p_opening, open_sides=("bottom",))
    painter.rect("nwell", *p_ring.well.tuple())
    painter.label("met1.label", pbody, *p_ring.sides[1].centre())

    switch_columns = list(zip(nmos.columns, pmos.columns))
    dummy_columns = []
    if node:
        dummy_columns = list(zip(nmos_dummy.columns, pmos_dummy.columns))

        # Switch and dummy implants are closer than nsd.2 allows, so they are merged.
        for switch, dummy, layer in ((nmos, nmos_dummy, "nsdm"), (pmos, pmos_dummy, "psdm")):
            painter.rect(layer, switch.implant.x2, dummy.implant.y1, dummy.implant.x1, dummy.implant.y2)

    # SOURCE AND DRAIN STRAPS
    for lower, upper in switch_columns + dummy_columns:
        painter.rect("met1", lower.x1, lower.y1, upper.x2, upper.y2)

    n_top = nmos.diff.y2
    middle = (n_top + pmos.diff.y1) // 2
    middle -= middle % 5
    levels = {"A": middle - met2_space // 2 - vias.wire, "B": middle + met2_space // 2}
    members = {"A": [lower for lower, _ in switch_columns[0::2]], "B": [lower for lower, _ in switch_columns[1::2]]}
    if node:
        members[node] += [lower for lower, _ in dummy_columns]
    straps = {}
    for name, columns in members.items():
        bottom = levels[name]
        strap = Box(columns[0].x1 - vias.overhang, bottom, columns[-1].x2 + vias.overhang, bottom + vias.wire)
        straps[name] = strap
        painter.rect("met2", *strap.tuple())
        for column in columns:
            vias.place(column.x1 + vias.side, strap.y1 + vias.side, "v", "h")
        painter.label("met2.label", name, *strap.centre())

    # CLOCK ROUTING
    # CK joins the NMOS switch to the PMOS dummy and CKB the PMOS switch to the NMOS dummy,
    # so the two cross once: CK climbs on the left and over the top, CKB on the right.
    # Both stay inside the rings.
    if node:
        side_route = min(strap.x1 for strap in straps.values()) - met2_space - vias.wire
        side_route -= side_route % 5
        bar = nmos.gate
        painter.rect("met1", side_route - vias.overhang, bar.y1, bar.x1, bar.y2)
        vias.place(side_route + vias.side, bar.y1 + vias.side, "h", "v")

        over_top = pmos.diff.y2 + mos.GATE_MET1_FAR + met2_space
        stub_x = pmos_dummy.gate.centre()[0] - vias.wire // 2
        stub_x -= stub_x % 5
        stub_via_y = over_top + vias.side
        painter.rect("met1", stub_x, pmos_dummy.gate.y1, stub_x + vias.wire, stub_via_y + vias.size + vias.end)
        vias.place(stub_x + vias.side, stub_via_y, "v", "h")
        top_wire = Box(side_route, over_top, stub_x + vias.wire + vias.overhang, over_top + vias.wire)
        painter.rect("met2", *top_wire.tuple())
        painter.rect("met2", side_route, bar.y1 - vias.overhang, side_route + vias.wire, top_wire.y2)

        right_route = straps[node].x2 + met2_space
        bar = pmos.gate
        jumper_x = bar.x2 - vias.end - vias.size
        vias.place(jumper_x, bar.y1 + vias.side, "h", "h")
        painter.rect("met2", jumper_x - vias.end, bar.y1, right_route + vias.wire, bar.y2)
        target = nmos_dummy.gate
        painter.rect("met1", target.x2 - vias.side, target.y1, right_route + vias.wire + vias.overhang, target.y2)
        vias.place(right_route + vias.side, target.y1 + vias.side, "h", "v")
        painter.rect("met2", right_route, target.y1 - vias.overhang, right_route + vias.wire, bar.y2)

        routes = Box(side_route - vias.overhang, bar.y1, right_route + vias.wire + vias.overhang, top_wire.y2)
        inside = Box(n_ring.opening.x1, n_ring.opening.y1, n_ring.opening.x2, p_ring.opening.y2)
        if routes.union(inside) != inside:
            raise ValueError("the clock routes of the transmission gate leave its rings")

    painter.label("met1.label", "CK", *nmos.gate.centre())
    painter.label("met1.label", "CKB", *pmos.gate.centre())

    # ISOLATED P-WELL
    # The n-well around the hole over the deep n-well joins the PMOS well.
    outer = [n_ring.tap.grow(guard_ring.gap("p", "p")), p_ring.tap.grow(guard_ring.gap("n", "p"))]
    if wells:
        hole = n_ring.tap.grow(mos.NWELL_PTAP_SPACE)
        reach = mos.DNWELL_NWELL_OUTSIDE + mos.DNWELL_NWELL_INSIDE
        ring = hole.grow(reach).union(p_ring.well)
        painter.polygons("nwell", kdb.Region(kdb.Box(*ring.tuple())) - kdb.Region(kdb.Box(*hole.tuple())))
        painter.rect("dnwell", *ring.grow(-mos.DNWELL_NWELL_OUTSIDE).tuple())
        outer.append(ring.grow(mos.NWELL_PTAP_SPACE))

    # SUBSTRATE RING
    # With the bodies on the rails the p+ ring of the NMOS ties the substrate.
    if wells:
        substrate = guard_ring.place(painter, "p", mos.bounding(outer))
        painter.label("met1.label", "VSS", *substrate.sides[0].centre())
    return painter
