import re
from dataclasses import dataclass

from isecap import kits
from isecap.circuits import common
from isecap.circuits.common import from_mapping, length_nm, write

KINDS = ("p", "n")
NET = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


@dataclass(frozen=True)
class GuardRingParams:
    width: float = 10.0  # um, inside the tap of the innermost ring
    height: float = 10.0  # um
    rings: tuple = (("p", "VSS"), ("n", "VDD"))  # (kind, net) from the inside out

    def __post_init__(self):
        length_nm("width", self.width)
        length_nm("height", self.height)
        rings = tuple(tuple(ring) if isinstance(ring, (list, tuple)) else ring for ring in self.rings or ())
        if not rings:
            raise ValueError("a guard ring cell needs at least one ring")
        for ring in rings:
            if not isinstance(ring, tuple) or len(ring) != 2:
                raise ValueError(f"each ring is a (kind, net) pair, not {ring!r}")
            kind, net = ring
            if kind not in KINDS:
                raise ValueError(f"a ring's kind is 'p' (p+ tap) or 'n' (n+ tap in n-well), not {kind!r}")
            if not isinstance(net, str) or not NET.match(net):
                raise ValueError(f"a ring's net must be a plain net name, not {net!r}")
        object.__setattr__(self, "rings", rings)

    @classmethod
    def from_mapping(cls, values):
        return from_mapping("guard ring", cls, values)

    @property
    def width_nm(self):
        return common.to_nm(self.width)

    @property
    def height_nm(self):
        return common.to_nm(self.height)

    @property
    def nets(self):
        found = []
        for _, net in self.rings:
            if net not in found:
                found.append(net)
        return tuple(found)


DEFAULT = GuardRingParams()


def coerce(params):
    return common.coerce("guard ring", GuardRingParams, DEFAULT, params)


def check_kit(kit, params):
    if not kit.front_end:
        raise ValueError(f"no guard ring generator for kit {kit.name} yet")


def module(kit_name, params=None):
    import hdl21 as h

    kit = kits.get(kit_name)
    params = coerce(params)
    check_kit(kit, params)
    cell = h.Module(name="guard_ring")
    for net in params.nets:
        cell.add(h.Port(name=net))
    return cell


def netlist(kit_name, params=None):
    return write(kits.get(kit_name), module(kit_name, params))
