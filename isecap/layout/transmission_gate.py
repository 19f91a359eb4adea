import klayout.db as kdb

from isecap import kits
from isecap.circuits.transmission_gate import body_nets, check_kit, coerce
from isecap.layout import mos_sky130 as mos
from isecap.layout.draw import Painter, via_array
from isecap.layout.mos_sky130 import Box

RING = mos.TAP_WIDTH
MIDDLE = mos.NWELL_NDIFF_SPACE + mos.NWELL_DIFF_ENCLOSURE  # NMOS to PMOS diffusion
# Ring to PMOS diffusion, for the two psdm layers to keep psdm.1 apart
PSDM_MARGIN = 2 * mos.IMPLANT_ENCLOSURE + mos.IMPLANT_SPACE


def _centre(box, grid=5):
    return ((box.x1 + box.x2) // 2 // grid * grid, (box.y1 + box.y2) // 2 // grid * grid)


def _tap_strip(painter, box, layer_implant):
    """A contacted tap strip from diffusion to met1. Contacts keep licon.7 from the strip's ends."""
    painter.rect("tap", *box.tuple())
    painter.rect(layer_implant, *box.grow(mos.IMPLANT_ENCLOSURE).tuple())
    painter.rect("li", *box.tuple())
    painter.rect("met1", *box.tuple())
    _tap_cuts(painter, box, mos.LICON_TAP_END, mos.MCON_MET1_END)


def _tap_cuts(painter, box, licon_end, mcon_end):
    horizontal = box.width >= box.height
    across = (mos.TAP_WIDTH - mos.LICON) // 2
    if horizontal:
        licons = Box(box.x1 + licon_end, box.y1 + across, box.x2 - licon_end, box.y2 - across)
        mcons = Box(box.x1 + mcon_end, box.y1 + across, box.x2 - mcon_end, box.y2 - across)
    else:
        licons = Box(box.x1 + across, box.y1 + licon_end, box.x2 - across, box.y2 - licon_end)
        mcons = Box(box.x1 + across, box.y1 + mcon_end, box.x2 - across, box.y2 - mcon_end)
    via_array(painter, "licon", *licons.tuple(), mos.LICON, mos.LICON_SPACE)
    via_array(painter, "mcon", *mcons.tuple(), mos.MCON, mos.MCON_SPACE)


def _ring(painter, outer):
    """Closed p+ substrate ring. The side strips take contacts only between the corner rows."""
    width = RING
    strips = [
        Box(outer.x1, outer.y1, outer.x2, outer.y1 + width),
        Box(outer.x1, outer.y2 - width, outer.x2, outer.y2),
        Box(outer.x1, outer.y1, outer.x1 + width, outer.y2),
        Box(outer.x2 - width, outer.y1, outer.x2, outer.y2),
    ]
    for strip in strips:
        painter.rect("tap", *strip.tuple())
        painter.rect("psdm", *strip.grow(mos.IMPLANT_ENCLOSURE).tuple())
        painter.rect("li", *strip.tuple())
        painter.rect("met1", *strip.tuple())

    for strip in strips[:2]:
        _tap_cuts(painter, strip, mos.LICON_TAP_END, mos.MCON_MET1_END)

    # Side contacts start a full cut space past the corner rows.
    for strip in strips[2:]:
        inner = Box(strip.x1, strip.y1 + width, strip.x2, strip.y2 - width)
        _tap_cuts(painter, inner, mos.MCON_SPACE, mos.MCON_SPACE)
    return strips[0]


def draw(kit_name, params=None):
    kit = kits.get(kit_name)
    params = coerce(params)
    check_kit(kit, params)
    painter = Painter.new(kit, "transmission_gate")
    vias = mos.Vias(painter)
    met1_space = kit.rule("met1.space")
    met2_space = kit.rule("met2.space")

    wn, wp, length, fingers = params.wn_nm, params.wp_nm, params.l_nm, params.fingers
    node = params.dummies
    wells = params.body == "wells"
    nbody, pbody = body_nets(params)
    span = mos.diff_length(length, fingers)

    # FLOORPLAN
    # With isolated wells the NMOS sits in a hole of the n-well ring over the deep n-well,
    # and its own p+ tap runs below its gate row in place of the substrate ring.
    column_overhang = mos.column_x(length, 0) - (vias.wire - mos.LICON) // 2
    left = RING + PSDM_MARGIN
    if wells:
        hole_edge = RING + mos.NWELL_PTAP_SPACE + mos.DNWELL_NWELL_OUTSIDE + mos.DNWELL_NWELL_INSIDE
        left = max(left, hole_edge + mos.NWELL_NDIFF_SPACE)
    if node:
        side_route = RING + met1_space + vias.overhang
        left = max(left, side_route + vias.wire + met2_space + vias.overhang - column_overhang)
    n_bottom = RING + mos.TAP_NEAR
    if wells:
        body_tap_bottom = hole_edge + mos.NWELL_PTAP_SPACE
        n_bottom = body_tap_bottom + mos.TAP_WIDTH + mos.TAP_NEAR
    n_top = n_bottom + wn
    p_bottom = n_top + MIDDLE
    p_top = p_bottom + wp
    dummy_left = left + span + mos.DIFF_SPACE

    # DEVICES
    nmos = mos.draw(painter, "n", wn, length, fingers, left, n_bottom, "bottom")
    pmos = mos.draw(painter, "p", wp, length, fingers, left, p_bottom, "top")
    switch_columns = list(zip(nmos.columns, pmos.columns))
    dummy_columns = []
    if node:
        nmos_dummy = mos.draw(painter, "n", wn // 2, length, fingers, dummy_left, n_top - wn // 2, "bottom")
        pmos_dummy = mos.draw(painter, "p", wp // 2, length, fingers, dummy_left, p_bottom, "top")
        dummy_columns = list(zip(nmos_dummy.columns, pmos_dummy.columns))

        # Switch and dummy implants are closer than nsd.2 allows, so they are merged.
        for switch, dummy, layer in ((nmos, nmos_dummy, "nsdm"), (pmos, pmos_dummy, "psdm")):
            painter.rect(layer, switch.implant.x2, dummy.implant.y1, dummy.implant.x1, dummy.implant.y2)

    # SOURCE AND DRAIN STRAPS
    for lower, upper in switch_columns + dummy_columns:
        painter.rect("met1", lower.x1, lower.y1, upper.x2, upper.y2)

    middle = n_top + MIDDLE // 2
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
        painter.label("met2.label", name, *_centre(strap))

    # CLOCK ROUTING
    # CK joins the NMOS switch to the PMOS dummy and CKB the PMOS switch to the NMOS dummy,
    # so the two cross once: CK climbs on the left and over the top, CKB on the right.
    n_tap_bottom = p_top + mos.TAP_NEAR
    right_route = None
    if node:
        bar = nmos.gate
        painter.rect("met1", side_route - vias.overhang, bar.y1, bar.x1, bar.y2)
        vias.place(side_route + vias.side, bar.y1 + vias.side, "h", "v")

        over_top = p_top + mos.GATE_MET1_FAR + met2_space
        stub_x = _centre(pmos_dummy.gate)[0] - vias.wire // 2
        stub_x -= stub_x % 5
        stub_via_y = over_top + vias.side
        painter.rect("met1", stub_x, pmos_dummy.gate.y1, stub_x + vias.wire, stub_via_y + vias.size + vias.end)
        vias.place(stub_x + vias.side, stub_via_y, "v", "h")
        top_wire = Box(side_route, over_top, stub_x + vias.wire + vias.overhang, over_top + vias.wire)
        painter.rect("met2", *top_wire.tuple())
        painter.rect("met2", side_route, bar.y1 - vias.overhang, side_route + vias.wire, top_wire.y2)
        n_tap_bottom = stub_via_y + vias.size + vias.end + met1_space

        right_route = straps[node].x2 + met2_space
        bar = pmos.gate
        jumper_x = bar.x2 - vias.end - vias.size
        vias.place(jumper_x, bar.y1 + vias.side, "h", "h")
        painter.rect("met2", jumper_x - vias.end, bar.y1, right_route + vias.wire, bar.y2)
        target = nmos_dummy.gate
        painter.rect("met1", target.x2 - vias.side, target.y1, right_route + vias.wire + vias.overhang, target.y2)
        vias.place(right_route + vias.side, target.y1 + vias.side, "h", "v")
        painter.rect("met2", right_route, target.y1 - vias.overhang, right_route + vias.wire, bar.y2)

    painter.label("met1.label", "CK", *_centre(nmos.gate))
    painter.label("met1.label", "CKB", *_centre(pmos.gate))

    # N-WELL AND ITS TAP
    p_right = (pmos_dummy if node else pmos).diff.x2
    n_tap = Box(left, n_tap_bottom, p_right, n_tap_bottom + mos.TAP_WIDTH)
    _tap_strip(painter, n_tap, "nsdm")
    well = Box(left, p_bottom, p_right, n_tap.y2).grow(mos.NWELL_DIFF_ENCLOSURE)
    painter.rect("nwell", *well.tuple())
    painter.label("met1.label", pbody, *_centre(n_tap))

    # ISOLATED P-WELL
    if wells:
        n_right = (nmos_dummy if node else nmos).diff.x2
        hole = Box(hole_edge, hole_edge, n_right + mos.NWELL_NDIFF_SPACE, n_top + mos.NWELL_NDIFF_SPACE)
        outside = mos.DNWELL_NWELL_OUTSIDE + mos.DNWELL_NWELL_INSIDE
        ring = Box(hole.x1 - outside, hole.y1 - outside, max(hole.x2 + outside, well.x2), well.y2)
        painter.polygons("nwell", kdb.Region(kdb.Box(*ring.tuple())) - kdb.Region(kdb.Box(*hole.tuple())))
        painter.rect("dnwell", *ring.grow(-mos.DNWELL_NWELL_OUTSIDE).tuple())
        body_tap = Box(
            hole.x1 + mos.NWELL_PTAP_SPACE,
            body_tap_bottom,
            hole.x2 - mos.NWELL_PTAP_SPACE,
            body_tap_bottom + mos.TAP_WIDTH,
        )
        _tap_strip(painter, body_tap, "psdm")
        painter.label("met1.label", nbody, *_centre(body_tap))
        well = ring

    # SUBSTRATE RING
    right = p_right + PSDM_MARGIN
    if right_route is not None:
        right = max(right, right_route + vias.wire + vias.overhang + met1_space)
    if wells:
        right = max(right, well.x2 + mos.NWELL_PTAP_SPACE)
    top = well.y2 + mos.NWELL_PTAP_SPACE + RING
    bottom_strip = _ring(painter, Box(0, 0, right + RING, top))
    painter.label("met1.label", "VSS", *_centre(bottom_strip))
    return painter
