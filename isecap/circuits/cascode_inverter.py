from dataclasses import dataclass

from isecap import kits
from isecap.circuits import common
from isecap.circuits.common import Device, build_module, from_mapping, write

LIMITS = ("header", "footer")
PORTS = ("G", "N", "VBH", "VBP", "VBN", "VBF", "VDD", "VSS")

# STACK
# Name, kind, drain, gate and source of each device, from VDD down to VSS
STACK = (
    ("header", "p", "p_source", "VBH", "VDD"),
    ("pmos", "p", "p_drain", "G", "p_source"),
    ("pcascode", "p", "N", "VBP", "p_drain"),
    ("ncascode", "n", "N", "VBN", "n_drain"),
    ("nmos", "n", "n_drain", "G", "n_source"),
    ("footer", "n", "n_source", "VBF", "VSS"),
)
NAMES = tuple(entry[0] for entry in STACK)


@dataclass(frozen=True)
class CascodeInverterParams:
    limit: str = "header"  # the device that caps the current; the other one is driven fully on
    header: Device = None
    pmos: Device = None
    pcascode: Device = None
    ncascode: Device = None
    nmos: Device = None
    footer: Device = None

    def __post_init__(self):
        if self.limit not in LIMITS:
            raise ValueError(f"limit must be 'header' or 'footer', not {self.limit!r}")
        common.set_devices(self, NAMES)

    @classmethod
    def from_mapping(cls, values):
        return from_mapping("cascode inverter", cls, values)


# With the header limiting, VM is the VGS of the input NMOS at the limit and hardly moves
# with VDD, and the low threshold of the NMOS against the 1 V class PMOS leaves the span
# inside the stack's saturation window at every corner (doc/cascode_inverter.rst).
DEFAULT = CascodeInverterParams(
    limit="header",
    header=Device(8, 1, 24),
    pmos=Device(8, 1, 24),
    pcascode=Device(8, 1, 12),
    ncascode=Device(8, 1, 4),
    nmos=Device(4, 1, 6),
    footer=Device(8, 1, 4),
)


def coerce(params):
    return common.coerce("cascode inverter", CascodeInverterParams, DEFAULT, params)


def check_kit(kit, params):
    common.check_sizes(kit, params, NAMES)


def branches(params):
    """(name, kind, drain, gate, source, size) of each device, from VDD down to VSS."""
    return [(name, kind, drain, gate, source, getattr(params, name)) for name, kind, drain, gate, source in STACK]


def devices(params):
    return common.finger_entries(branches(params))


def module(kit_name, params=None):
    kit = kits.get(kit_name)
    params = coerce(params)
    check_kit(kit, params)
    return build_module(kit, "cascode_inverter", PORTS, devices(params))


def netlist(kit_name, params=None):
    return write(kits.get(kit_name), module(kit_name, params))
