from dataclasses import dataclass

from isecap import kits
from isecap.circuits import common
from isecap.circuits.cascode_inverter import LIMITS, TOPOLOGIES
from isecap.circuits.common import Device, build_module, from_mapping, write

PORTS = {
    "limited": ("IBIAS", "VBH", "VBP", "VBN", "VBF", "VDD", "VSS"),
    "boosted": ("IBIAS", "VBN", "VBP", "VDD", "VSS"),
}
SIZES = {
    "limited": ("reference", "pdiode", "ndiode", "follower", "tie", "fdiode"),
    "boosted": ("reference", "pdiode"),
}
ALL_SIZES = tuple(dict.fromkeys(name for names in SIZES.values() for name in names))


@dataclass(frozen=True)
class BiasMirrorParams:
    topology: str = "limited"  # of the core that the mirror biases
    limit: str = None  # limited core: the device that the mirror biases as a current limit
    reference: Device = None  # NMOS diode on IBIAS, and each NMOS sink copied from it
    pdiode: Device = None  # PMOS diode, and each PMOS source copied from it; on VBH it sets the limit
    ndiode: Device = None  # limited core: NMOS diode that gives VBN
    follower: Device = None  # limited core: NMOS source follower from VBN down to VBP
    tie: Device = None  # limited core: drives the other limit gate fully on
    fdiode: Device = None  # limited core: NMOS diode on VBF when the footer limits

    def __post_init__(self):
        if self.topology not in TOPOLOGIES:
            raise ValueError(f"topology must be one of {', '.join(TOPOLOGIES)}, not {self.topology!r}")
        if self.topology == "limited":
            if self.limit not in LIMITS:
                raise ValueError(f"limit must be 'header' or 'footer', not {self.limit!r}")
        elif self.limit is not None:
            raise ValueError(f"the {self.topology} core has no current limit")
        names = SIZES[self.topology]
        extra = [name for name in ALL_SIZES if name not in names and getattr(self, name) is not None]
        if extra:
            raise ValueError(f"the mirror of the {self.topology} core has no {', '.join(extra)} device")
        optional = ("fdiode",) if self.topology == "limited" and self.limit == "header" else ()
        common.set_devices(self, names, optional=optional)

    @classmethod
    def from_mapping(cls, values):
        return from_mapping("bias mirror", cls, values)


# On SKY130 the PMOS diode is a quarter of the header, so the header caps the core near
# 4 x IBIAS, the long narrow diode puts VBN near 1 V at every corner, and the follower sets
# VBP about one VGS below it. On SG13G2 VBN and VBP only bias the sources and loads of the
# cascode amplifiers.
DEFAULTS = {
    "sky130": BiasMirrorParams(
        topology="limited",
        limit="header",
        reference=Device(2, 1, 1),
        pdiode=Device(8, 1, 6),
        ndiode=Device(1, 4, 1),
        follower=Device(8, 1, 2),
        tie=Device(1, 1, 1),
    ),
    "sg13g2": BiasMirrorParams(
        topology="boosted",
        reference=Device(2, 4, 1),
        pdiode=Device(2, 4, 1),
    ),
}


def coerce(kit, params):
    if params is None:
        if kit.name not in DEFAULTS:
            raise ValueError(f"no bias mirror generator for kit {kit.name} yet")
        return DEFAULTS[kit.name]
    return common.coerce("bias mirror", BiasMirrorParams, None, params)


def ports(params):
    return PORTS[params.topology]


def check_kit(kit, params):
    common.check_sizes(kit, params, SIZES[params.topology])


def branches(params):
    """(name, kind, drain, gate, source, size) of each device."""
    if params.topology == "boosted":
        # IBIAS sees only the reference diode, and VBN is a copy of it on a diode of its own.
        return [
            ("pdiode", "p", "VBP", "VBP", "VDD", params.pdiode),
            ("psource", "p", "VBN", "VBP", "VDD", params.pdiode),
            ("reference", "n", "IBIAS", "IBIAS", "VSS", params.reference),
            ("copy", "n", "VBP", "IBIAS", "VSS", params.reference),
            ("ndiode", "n", "VBN", "VBN", "VSS", params.reference),
        ]
    pgate = "VBH" if params.limit == "header" else "p_gate"
    rows = [
        ("reference", "n", "IBIAS", "IBIAS", "VSS", params.reference),
        ("psink", "n", pgate, "IBIAS", "VSS", params.reference),
        ("pdiode", "p", pgate, pgate, "VDD", params.pdiode),
        ("nsource", "p", "VBN", pgate, "VDD", params.pdiode),
        ("ndiode", "n", "VBN", "VBN", "VSS", params.ndiode),
        ("follower", "n", "VDD", "VBN", "VBP", params.follower),
        ("fsink", "n", "VBP", "IBIAS", "VSS", params.reference),
    ]
    if params.limit == "header":
        rows.append(("tie", "p", "VBF", "VSS", "VDD", params.tie))
    else:
        rows += [
            ("fsource", "p", "VBF", pgate, "VDD", params.pdiode),
            ("fdiode", "n", "VBF", "VBF", "VSS", params.fdiode),
            ("tie", "n", "VBH", "VDD", "VSS", params.tie),
        ]
    return rows


def devices(params):
    return common.finger_entries(branches(params))


def module(kit_name, params=None):
    kit = kits.get(kit_name)
    params = coerce(kit, params)
    check_kit(kit, params)
    return build_module(kit, "bias_mirror", ports(params), devices(params))


def netlist(kit_name, params=None):
    return write(kits.get(kit_name), module(kit_name, params))
