import numbers
from dataclasses import dataclass

from isecap import kits
from isecap.circuits import common
from isecap.circuits.common import GRID_NM, build_module, from_mapping, length_nm, to_nm, write

SIDES = ("A", "B", None)
BODIES = ("rails", "wells")


@dataclass(frozen=True)
class TransmissionGateParams:
    wn: float = None  # um, each NMOS finger
    wp: float = None  # um, each PMOS finger
    l: float = 0.15  # um
    fingers: int = None  # per switch device
    dummies: str = "B"  # node that carries the dummies, or None
    body: str = "rails"  # "rails": VSS and VDD; "wells": isolated wells on NBODY and PBODY

    def __post_init__(self):
        validate(self)

    @classmethod
    def from_mapping(cls, values):
        return from_mapping("transmission gate", cls, values)

    @property
    def wn_nm(self):
        return to_nm(self.wn)

    @property
    def wp_nm(self):
        return to_nm(self.wp)

    @property
    def l_nm(self):
        return to_nm(self.l)


def validate(params):
    widths = {name: length_nm(name, getattr(params, name)) for name in ("wn", "wp")}
    length_nm("l", params.l)

    fingers = params.fingers
    if fingers is None:
        raise ValueError("fingers is missing")
    if isinstance(fingers, bool) or not isinstance(fingers, numbers.Integral) or fingers <= 0:
        raise ValueError(f"fingers must be a positive whole number, not {fingers!r}")

    if params.body not in BODIES:
        raise ValueError(f"body must be 'rails' or 'wells', not {params.body!r}")

    if params.dummies not in SIDES:
        raise ValueError(f"dummies must be 'A', 'B' or None, not {params.dummies!r}")
    if params.dummies:
        for name, nm in widths.items():
            if nm % (2 * GRID_NM):
                raise ValueError(
                    f"{name} = {nm / 1000} um cannot be halved on the {GRID_NM} nm grid for the dummies"
                )


# Sized with benches/switch.sp for at most 10 kohm at every level of VCOM +-span at ss with the lowest
# supply and 0 C, with the NMOS body at VCOM - span and the PMOS body at VCOM + span (studies/switch_body
# on SKY130), and for at most 10 pA out of a held B at ff and 85 C. Two fingers put B on the shared
# inner diffusion.
DEFAULTS = {
    "sky130": TransmissionGateParams(wn=4, wp=5.5, l=0.15, fingers=2, dummies="B", body="wells"),
    "sg13g2": TransmissionGateParams(wn=2, wp=3, l=0.13, fingers=2, dummies="B", body="wells"),
}


def body_nets(params):
    """The nets of the NMOS and PMOS bodies."""
    return ("NBODY", "PBODY") if params.body == "wells" else ("VSS", "VDD")


def ports(params):
    if params.body == "wells":
        return ("A", "B", "CK", "CKB", "NBODY", "PBODY", "VSS")
    return ("A", "B", "CK", "CKB", "VDD", "VSS")


def coerce(kit, params):
    if kit.name not in DEFAULTS:
        raise ValueError(f"no transmission gate generator for kit {kit.name} yet")
    return common.coerce("transmission gate", TransmissionGateParams, DEFAULTS[kit.name], params)


def check_kit(kit, params):
    """Raise ValueError where a device of params is smaller than the kit can draw."""
    try:
        smallest = {"width": kit.rule("mos.gate_width_min"), "length": kit.rule("mos.length_min")}
    except KeyError:
        raise ValueError(f"no transmission gate generator for kit {kit.name} yet") from None
    widths = {"wn": params.wn_nm, "wp": params.wp_nm}
    for name, nm in widths.items():
        if nm < smallest["width"]:
            raise ValueError(
                f"{name} = {nm / 1000} um is below the {smallest['width'] / 1000} um minimum of {kit.name}"
            )
        if params.dummies and nm // 2 < smallest["width"]:
            raise ValueError(
                f"the dummy of {name} = {nm / 1000} um would be {nm / 2000} um wide, "
                f"below the {smallest['width'] / 1000} um minimum of {kit.name}"
            )
    if params.l_nm < smallest["length"]:
        raise ValueError(
            f"l = {params.l} um is below the {smallest['length'] / 1000} um minimum of {kit.name}"
        )


def devices(params):
    """Yield (name, kind, drain, gate, source, body, width_nm, length_nm), one entry per drawn finger."""
    nbody, pbody = body_nets(params)
    length = params.l_nm
    for index in range(params.fingers):
        yield f"n{index}", "n", "B", "CK", "A", nbody, params.wn_nm, length
    for index in range(params.fingers):
        yield f"p{index}", "p", "B", "CKB", "A", pbody, params.wp_nm, length
    if params.dummies:
        node = params.dummies
        for index in range(params.fingers):
            yield f"dn{index}", "n", node, "CKB", node, nbody, params.wn_nm // 2, length
        for index in range(params.fingers):
            yield f"dp{index}", "p", node, "CK", node, pbody, params.wp_nm // 2, length


def module(kit_name, params=None):
    kit = kits.get(kit_name)
    params = coerce(kit, params)
    check_kit(kit, params)
    return build_module(kit, "transmission_gate", ports(params), devices(params))


def netlist(kit_name, params=None):
    return write(kits.get(kit_name), module(kit_name, params))
