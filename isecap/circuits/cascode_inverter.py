from dataclasses import dataclass

from isecap import kits
from isecap.circuits import common
from isecap.circuits.common import Device, build_module, from_mapping, write

TOPOLOGIES = ("limited", "boosted")
LIMITS = ("header", "footer")

# STACKS
# Name, kind, drain, gate and source of each device. The limited core is a six-device stack
# from VDD down to VSS. The boosted core is a four-device stack whose cascode gates are
# driven by one amplifier each: a follower of the other type shifts the node under the
# cascode into the range of a common-source stage, whose load is a mirror copy.
STACKS = {
    "limited": (
        ("header", "p", "p_source", "VBH", "VDD"),
        ("pmos", "p", "p_drain", "G", "p_source"),
        ("pcascode", "p", "N", "VBP", "p_drain"),
        ("ncascode", "n", "N", "VBN", "n_drain"),
        ("nmos", "n", "n_drain", "G", "n_source"),
        ("footer", "n", "n_source", "VBF", "VSS"),
    ),
    "boosted": (
        ("pcascode", "p", "N", "p_gate", "p_drain"),
        ("pmos", "p", "p_drain", "G", "VDD"),
        ("follower_n", "p", "VSS", "n_drain", "n_shift"),
        ("source_n", "p", "n_shift", "VBP", "VDD"),
        ("load_n", "p", "n_gate", "VBP", "VDD"),
        ("amplifier_p", "p", "p_gate", "p_shift", "VDD"),
        ("ncascode", "n", "N", "n_gate", "n_drain"),
        ("nmos", "n", "n_drain", "G", "VSS"),
        ("amplifier_n", "n", "n_gate", "n_shift", "VSS"),
        ("follower_p", "n", "VDD", "p_drain", "p_shift"),
        ("sink_p", "n", "p_shift", "VBN", "VSS"),
        ("load_p", "n", "p_gate", "VBN", "VSS"),
    ),
}
PORTS = {
    "limited": ("G", "N", "VBH", "VBP", "VBN", "VBF", "VDD", "VSS"),
    "boosted": ("G", "N", "VBN", "VBP", "VDD", "VSS"),
}
DEVICES = tuple(dict.fromkeys(entry[0] for stack in STACKS.values() for entry in stack))


@dataclass(frozen=True)
class CascodeInverterParams:
    topology: str = "limited"
    limit: str = None  # limited core: the device that caps the current; the other one is driven fully on
    header: Device = None
    pmos: Device = None
    pcascode: Device = None
    ncascode: Device = None
    nmos: Device = None
    footer: Device = None
    follower_n: Device = None
    source_n: Device = None
    amplifier_n: Device = None
    load_n: Device = None
    follower_p: Device = None
    sink_p: Device = None
    amplifier_p: Device = None
    load_p: Device = None

    def __post_init__(self):
        if self.topology not in TOPOLOGIES:
            raise ValueError(f"topology must be one of {', '.join(TOPOLOGIES)}, not {self.topology!r}")
        if self.topology == "limited":
            if self.limit not in LIMITS:
                raise ValueError(f"limit must be 'header' or 'footer', not {self.limit!r}")
        elif self.limit is not None:
            raise ValueError(f"the {self.topology} core has no current limit")
        names = device_names(self.topology)
        extra = [name for name in DEVICES if name not in names and getattr(self, name) is not None]
        if extra:
            raise ValueError(f"the {self.topology} core has no {', '.join(extra)} device")
        common.set_devices(self, names)

    @classmethod
    def from_mapping(cls, values):
        return from_mapping("cascode inverter", cls, values)


def device_names(topology):
    return tuple(entry[0] for entry in STACKS[topology])


# SIZES
# On SKY130 the header limits, so VM is the VGS of the input NMOS at the limit and hardly
# moves with VDD (doc/cascode_inverter.rst). On SG13G2 no limit keeps VM near VCOM, and the
# plain stack with regulated cascodes was chosen in studies/core_sg13g2.
DEFAULTS = {
    "sky130": CascodeInverterParams(
        topology="limited",
        limit="header",
        header=Device(8, 1, 24),
        pmos=Device(8, 1, 24),
        pcascode=Device(8, 1, 12),
        ncascode=Device(8, 1, 4),
        nmos=Device(4, 1, 6),
        footer=Device(8, 1, 4),
    ),
    "sg13g2": CascodeInverterParams(
        topology="boosted",
        pmos=Device(3.25, 1, 2),
        pcascode=Device(10, 1, 4),
        ncascode=Device(10, 2.5, 4),
        nmos=Device(1, 0.5, 1),
        follower_n=Device(10, 1, 4),
        source_n=Device(1, 12, 1),
        amplifier_n=Device(1.5, 12, 1),
        load_n=Device(1, 3, 1),
        follower_p=Device(4, 1, 1),
        sink_p=Device(1, 8, 1),
        amplifier_p=Device(6, 4, 1),
        load_p=Device(1, 8, 1),
    ),
}


def default(kit):
    if kit.name not in DEFAULTS:
        raise ValueError(f"no cascode inverter generator for kit {kit.name} yet")
    return DEFAULTS[kit.name]


def coerce(kit, params):
    """The kit's default for None, else params with unnamed fields left unset."""
    if params is None:
        return default(kit)
    return common.coerce("cascode inverter", CascodeInverterParams, None, params)


def ports(params):
    return PORTS[params.topology]


def check_kit(kit, params):
    common.check_sizes(kit, params, device_names(params.topology))


def branches(params):
    """(name, kind, drain, gate, source, size) of each device, PMOS from VDD down, then NMOS."""
    return [
        (name, kind, drain, gate, source, getattr(params, name))
        for name, kind, drain, gate, source in STACKS[params.topology]
    ]


def devices(params):
    return common.finger_entries(branches(params))


def module(kit_name, params=None):
    kit = kits.get(kit_name)
    params = coerce(kit, params)
    check_kit(kit, params)
    return build_module(kit, "cascode_inverter", ports(params), devices(params))


def netlist(kit_name, params=None):
    return write(kits.get(kit_name), module(kit_name, params))
