import klayout.db as kdb

from isecap import kits
from isecap.layout.devices import Mos
from isecap.layout.draw import Box, Painter, via_array

KIT = kits.get("sky130")

# RULES
GATE_WIDTH_MIN = KIT.rule("mos.gate_width_min")
LENGTH_MIN = KIT.rule("mos.length_min")
POLY_ENDCAP = KIT.rule("mos.poly_endcap")
LICON = KIT.rule("mos.licon")
LICON_SPACE = KIT.rule("mos.licon_space")
LICON_GATE_SPACE = KIT.rule("mos.licon_gate_space")
LICON_DIFF_ENCLOSURE = KIT.rule("mos.licon_diff_enclosure")
LICON_DIFF_END = KIT.rule("mos.licon_diff_end")
LICON_POLY_ENCLOSURE = KIT.rule("mos.licon_poly_enclosure")
LICON_POLY_END = KIT.rule("mos.licon_poly_end")
LICON_TAP_END = KIT.rule("mos.licon_tap_end")
TAP_WIDTH = KIT.rule("mos.tap_width")
POLY_LICON_DIFF_SPACE = KIT.rule("mos.poly_licon_diff_space")
POLY_LICON_PSDM_SPACE = KIT.rule("mos.poly_licon_psdm_space")
NPC_ENCLOSURE = KIT.rule("mos.npc_enclosure")
LI_END = KIT.rule("mos.li_end")
MCON = KIT.rule("mos.mcon")
MCON_SPACE = KIT.rule("mos.mcon_space")
MCON_MET1_END = KIT.rule("mos.mcon_met1_end")
VIA1_MET_ENCLOSURE = KIT.rule("mos.via1_met_enclosure")
IMPLANT_ENCLOSURE = KIT.rule("mos.implant_enclosure")
IMPLANT_SPACE = KIT.rule("mos.implant_space")
NWELL_DIFF_ENCLOSURE = KIT.rule("mos.nwell_diff_enclosure")
NWELL_NDIFF_SPACE = KIT.rule("mos.nwell_ndiff_space")
NWELL_PTAP_SPACE = KIT.rule("mos.nwell_ptap_space")
NWELL_WIDTH = KIT.rule("mos.nwell_width")
NWELL_SPACE = KIT.rule("mos.nwell_space")
DIFF_SPACE = KIT.rule("mos.diff_space")
DNWELL_NWELL_OUTSIDE = KIT.rule("dnwell.nwell_outside")
DNWELL_NWELL_INSIDE = KIT.rule("dnwell.nwell_inside")

# Derived pitches
SD_CONTACT = LICON_GATE_SPACE + LICON + LICON_GATE_SPACE
DIFF_END = LICON_GATE_SPACE + LICON + LICON_DIFF_ENCLOSURE
VIA1_WIRE = KIT.rule("via1.size") + 2 * VIA1_MET_ENCLOSURE  # takes a via1 anywhere along it
COLUMN_MET1 = VIA1_WIRE
GATE_MET1 = VIA1_WIRE
LI_BAR_MIN = 340  # li.6, 0.0561 um2 on a row one contact high
GATE_MET1_MIN = 330  # m1.6, 0.083 um2 on the gate bar

# Gate contact row, measured from the diffusion edge on the gate side
GATE_LICON_NEAR = POLY_LICON_DIFF_SPACE
GATE_LICON_FAR = GATE_LICON_NEAR + LICON
GATE_POLY_NEAR = GATE_LICON_NEAR - LICON_POLY_ENCLOSURE
GATE_POLY_FAR = GATE_LICON_FAR + LICON_POLY_ENCLOSURE
GATE_MET1_NEAR = GATE_LICON_NEAR - (GATE_MET1 - LICON) // 2
GATE_MET1_FAR = GATE_MET1_NEAR + GATE_MET1

# Body tap beyond the gate row. Its implant keeps licon.9 to the poly contacts
# and a full implant space to the device implant.
TAP_NEAR = max(GATE_LICON_FAR + POLY_LICON_PSDM_SPACE, IMPLANT_ENCLOSURE + IMPLANT_SPACE) + IMPLANT_ENCLOSURE
TAP_FAR = TAP_NEAR + TAP_WIDTH


class Vias:
    """Via1 cuts with landing pads: 55 nm on two sides and 85 nm on the other two, per metal."""

    def __init__(self, painter):
        kit = painter.kit
        self.painter = painter
        self.size = kit.rule("via1.size")
        self.side = VIA1_MET_ENCLOSURE
        self.end = kit.rule("via1.met1_enclosure")
        self.wire = self.size + 2 * self.side
        self.overhang = self.end - self.side

    def pad(self, x, y, axis):
        cut = Box(x, y, x + self.size, y + self.size)
        if axis == "h":
            return cut.grow(self.end, self.side)
        return cut.grow(self.side, self.end)

    def place(self, x, y, met1_axis, met2_axis):
        self.painter.rect("via1", x, y, x + self.size, y + self.size)
        self.painter.rect("met1", *self.pad(x, y, met1_axis).tuple())
        self.painter.rect("met2", *self.pad(x, y, met2_axis).tuple())



def pitch(length):
    return length + SD_CONTACT


def diff_length(length, fingers):
    return 2 * DIFF_END + fingers * length + (fingers - 1) * SD_CONTACT


def column_x(length, index):
    """Left edge of the contacts of source or drain index, from the diffusion's left edge."""
    return DIFF_END - LICON_GATE_SPACE - LICON + index * pitch(length)


def check(kind, width, length, fingers):
    if kind not in ("n", "p"):
        raise ValueError(f"kind must be 'n' or 'p', not {kind!r}")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers must be a positive whole number, not {fingers!r}")
    for name, value, minimum in (("width", width, GATE_WIDTH_MIN), ("length", length, LENGTH_MIN)):
        if not isinstance(value, int) or value % 5:
            raise ValueError(f"{name} must be whole nm on the 5 nm grid, not {value!r}")
        if value < minimum:
            raise ValueError(f"{name} of {value} nm is below the {minimum} nm minimum")


class _Frame:
    """Local coordinates have the gate row below the diffusion. A top gate row mirrors them."""

    def __init__(self, x, y, width, flip):
        self.x, self.y, self.width, self.flip = x, y, width, flip

    def __call__(self, box):
        if self.flip:
            box = Box(box.x1, self.width - box.y2, box.x2, self.width - box.y1)
        return box.shift(self.x, self.y)


def mos(painter, kind, width, length, fingers, x=0, y=0, gate_side="bottom", tap=False, cell=None):
    """Draw the device with the lower left corner of its diffusion at (x, y), all in nm."""
    check(kind, width, length, fingers)
    if gate_side not in ("bottom", "top"):
        raise ValueError(f"gate_side must be 'bottom' or 'top', not {gate_side!r}")
    frame = _Frame(x, y, width, gate_side == "top")
    shapes = []

    def rect(layer, box):
        placed = frame(box)
        painter.rect(layer, *placed.tuple(), cell=cell)
        shapes.append(placed)
        return placed

    def cuts(layer, box, size, space):
        placed = frame(box)
        via_array(painter, layer, *placed.tuple(), size, space, cell=cell)

    implant_layer = "nsdm" if kind == "n" else "psdm"
    tap_implant_layer = "psdm" if kind == "n" else "nsdm"
    length_x = diff_length(length, fingers)

    # DIFFUSION AND IMPLANT
    diff = rect("diff", Box(0, 0, length_x, width))
    implant = rect(implant_layer, Box(0, 0, length_x, width).grow(IMPLANT_ENCLOSURE))

    # GATES
    gates = []
    for index in range(fingers):
        left = DIFF_END + index * pitch(length)
        rect("poly", Box(left, -GATE_POLY_NEAR, left + length, width + POLY_ENDCAP))
        gates.append(frame(Box(left, 0, left + length, width)))

    first_gate = DIFF_END
    last_gate = DIFF_END + (fingers - 1) * pitch(length) + length
    bar = Box(first_gate, -GATE_POLY_FAR, last_gate, -GATE_POLY_NEAR)
    bar = bar.widen(LICON + 2 * LICON_POLY_END)
    rect("poly", bar)
    licon_row = Box(bar.x1 + LICON_POLY_END, -GATE_LICON_FAR, bar.x2 - LICON_POLY_END, -GATE_LICON_NEAR)
    cuts("licon", licon_row, LICON, LICON_SPACE)
    rect("npc", licon_row.grow(NPC_ENCLOSURE))
    li_bar = licon_row.grow(LI_END, 0).widen(LI_BAR_MIN)
    rect("li", li_bar)
    cuts("mcon", li_bar, MCON, MCON_SPACE)
    gate_met1 = Box(li_bar.x1 - MCON_MET1_END, -GATE_MET1_FAR, li_bar.x2 + MCON_MET1_END, -GATE_MET1_NEAR)
    gate = rect("met1", gate_met1.widen(GATE_MET1_MIN))

    # SOURCES AND DRAINS
    columns = []
    for index in range(fingers + 1):
        left = column_x(length, index)
        cuts("licon", Box(left, LICON_DIFF_END, left + LICON, width - LICON_DIFF_END), LICON, LICON_SPACE)
        rect("li", Box(left, 0, left + LICON, width))
        margin = (COLUMN_MET1 - LICON) // 2
        cuts("mcon", Box(left, MCON_MET1_END, left + MCON, width - MCON_MET1_END), MCON, MCON_SPACE)
        columns.append(rect("met1", Box(left - margin, 0, left + LICON + margin, width)))

    # BODY TAP
    body = None
    if tap:
        strip = Box(0, -TAP_FAR, length_x, -TAP_NEAR)
        rect("tap", strip)
        rect(tap_implant_layer, strip.grow(IMPLANT_ENCLOSURE))
        row = strip.grow(0, -((TAP_WIDTH - LICON) // 2))
        cuts("licon", row.grow(-LICON_TAP_END, 0), LICON, LICON_SPACE)
        rect("li", strip)
        cuts("mcon", row.grow(-MCON_MET1_END, 0), MCON, MCON_SPACE)
        body = rect("met1", strip)

    # N-WELL
    well = None
    if kind == "p":
        reach = TAP_FAR if tap else GATE_POLY_FAR
        box = Box(0, -reach, length_x, width).grow(NWELL_DIFF_ENCLOSURE)
        well = rect("nwell", box.widen(NWELL_WIDTH))

    outline = shapes[0]
    for box in shapes[1:]:
        outline = outline.union(box)
    return Mos(kind, width, length, fingers, diff, tuple(gates), gate, tuple(columns), body, implant, well, outline)


def outline(kind, width, length, fingers, gate_side="bottom"):
    """Outline of a device whose diffusion starts at the origin, from a scratch drawing."""
    scratch = Painter.new(KIT, "scratch")
    return mos(scratch, kind, width, length, fingers, 0, 0, gate_side).outline


# MIM UNIT
def mim_unit(painter, x, y, side):
    """The plate of a unit with its vias, lower left corner at (x, y)."""
    rule = painter.kit.rule
    painter.rect("capm", x, y, x + side, y + side)
    inset = rule("capm.via3_enclosure")
    via_array(painter, "via3", x + inset, y + inset, x + side - inset, y + side - inset, rule("via3.size"), rule("via3.space"))
    return Box(x, y, x + side, y + side)


# ROUTING
METALS = KIT.routing
VIA2 = KIT.rule("via2.size")
VIA2_PAD = VIA2 + 2 * max(KIT.rule("via2.met2_enclosure"), KIT.rule("via2.met3_enclosure"))
WIRE = max(VIA2_PAD, KIT.rule("met3.width"))  # metal2 straps and metal3 trunks
WIRE_SPACE = max(KIT.rule("met2.space"), KIT.rule("met3.space"))
DEVICE_SPACE = 300  # outline to outline between a switch and its dummy; difftap.3 with the implants
TRUNK_SPACE = max(KIT.rule("met3.space"), KIT.rule("met3.wide_space"))  # between the long metal3 trunks of a stack


def land(painter, column, y):
    """A via1 from a source or drain column up to metal2 at height y; returns its centre x."""
    vias = Vias(painter)
    x = column.x1 + vias.side
    bottom = (y - vias.size // 2) // KIT.grid_nm * KIT.grid_nm
    vias.place(x, bottom, "v", "h")
    return x + vias.size // 2


def via1(painter, x, y):
    """A via1 centred at (x, y), both landings long along x."""
    vias = Vias(painter)
    vias.place(x - vias.size // 2, y - vias.size // 2, "h", "h")


def gate_via(painter, bar):
    """A via1 from the left end of a gate bar up to metal2; returns its centre."""
    vias = Vias(painter)
    x = bar.x1 + vias.end
    vias.place(x, bar.y1 + vias.side, "h", "h")
    return x + vias.size // 2, bar.y1 + vias.side + vias.size // 2


def via2(painter, x, y):
    half = VIA2 // 2
    painter.rect("via2", x - half, y - half, x - half + VIA2, y - half + VIA2)
    pad = Box(x - WIRE // 2, y - WIRE // 2, x - WIRE // 2 + WIRE, y - WIRE // 2 + WIRE)
    for metal in METALS[1:]:
        painter.rect(metal, *pad.tuple())


def fill_implants(painter, left, right):
    """Join the implants of two devices of one kind side by side, which sit closer than nsd.2."""
    layer = "nsdm" if left.kind == "n" else "psdm"
    top = min(left.implant.y2, right.implant.y2)
    bottom = max(left.implant.y1, right.implant.y1)
    painter.rect(layer, left.implant.x2, bottom, right.implant.x1, top)


# RINGS AND WELLS
def ring_margin():
    from isecap.layout import guard_ring

    return guard_ring.MARGIN


def ring_width():
    from isecap.layout import guard_ring

    return guard_ring.WIDTH


def ring_reach(kind):
    """From the tap of a ring to its outermost shape, implant or n-well."""
    from isecap.layout import guard_ring

    return guard_ring.REACH[kind]


def ring(painter, kind, opening):
    from isecap.layout import guard_ring

    return guard_ring.place(painter, kind, opening)


def ring_gap(inner, outer):
    from isecap.layout import guard_ring

    return guard_ring.gap(inner, outer)


def well_margin():
    """From the tap of an n+ ring to either edge of its n-well annulus."""
    from isecap.layout import guard_ring

    return guard_ring.WELL_MARGIN


def well_space():
    return NWELL_SPACE


def n_well(painter, ring):
    painter.rect("nwell", *ring.well.tuple())
    return ring.well


def isolate(painter, ring, body):
    """An isolated p-well around a p+ ring: a deep n-well under an n-well ring. Returns the ring's outer edge."""
    hole = ring.tap.grow(NWELL_PTAP_SPACE)
    outer = hole.grow(DNWELL_NWELL_OUTSIDE + DNWELL_NWELL_INSIDE)
    painter.polygons("nwell", kdb.Region(kdb.Box(*outer.tuple())) - kdb.Region(kdb.Box(*hole.tuple())))
    painter.rect("dnwell", *outer.grow(-DNWELL_NWELL_OUTSIDE).tuple())
    return outer


def n_ring_gap(below):
    """From the outer edge below (an isolation well or a p+ tap) to the tap of the n+ ring above.

    The PMOS well overlaps the n-well ring of the isolation, so the two wells are one."""
    from isecap.layout import guard_ring

    return 0 if below == "isolation" else guard_ring.gap("p", "n")


def join_wells(painter, isolation, n_ring):
    """Nothing to draw: the PMOS well overlaps the n-well ring of the isolation."""


def substrate_ring(painter, isolation, n_ring):
    from isecap.layout import guard_ring

    opening = isolation.grow(NWELL_PTAP_SPACE).union(n_ring.tap.grow(guard_ring.gap("n", "p")))
    return guard_ring.place(painter, "p", opening)
