from dataclasses import dataclass

from isecap import kits
from isecap.circuits.cascode_inverter import LIMITS
from isecap.circuits import common
from isecap.circuits.common import Device, build_module, from_mapping, write

PORTS = ("IBIAS", "VBH", "VBP", "VBN", "VBF", "VDD", "VSS")
SIZES = ("reference", "pdiode", "ndiode", "follower", "tie", "fdiode")


@dataclass(frozen=True)
class BiasMirrorParams:
    limit: str = "header"  # the core device that the mirror biases as a current limit
    reference: Device = None  # NMOS diode on IBIAS, and each NMOS sink copied from it
    pdiode: Device = None  # PMOS diode, and each PMOS source copied from it; on VBH it sets the limit
    ndiode: Device = None  # NMOS diode that gives VBN
    follower: Device = None  # NMOS source follower from VBN down to VBP
    tie: Device = None  # drives the other limit gate fully on
    fdiode: Device = None  # NMOS diode on VBF when the footer limits

    def __post_init__(self):
        if self.limit not in LIMITS:
            raise ValueError(f"limit must be 'header' or 'footer', not {self.limit!r}")
        common.set_devices(self, SIZES, optional=("fdiode",) if self.limit == "header" else ())

    @classmethod
    def from_mapping(cls, values):
        return from_mapping("bias mirror", cls, values)


# The PMOS diode is a quarter of the header, so the header caps the core near 4 x IBIAS.
# The long narrow diode puts VBN near 1 V at every corner, and the follower sets VBP about
# one VGS below it.
DEFAULT = BiasMirrorParams(
    limit="header",
    reference=Device(2, 1, 1),
    pdiode=Device(8, 1, 6),
    ndiode=Device(1, 4, 1),
    follower=Device(8, 1, 2),
    tie=Device(1, 1, 1),
)


def coerce(params):
    return common.coerce("bias mirror", BiasMirrorParams, DEFAULT, params)


def check_kit(kit, params):
    common.check_sizes(kit, params, SIZES)


def branches(params):
    """(name, kind, drain, gate, source, size) of each device."""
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
    params = coerce(params)
    check_kit(kit, params)
    return build_module(kit, "bias_mirror", PORTS, devices(params))


def netlist(kit_name, params=None):
    return write(kits.get(kit_name), module(kit_name, params))
