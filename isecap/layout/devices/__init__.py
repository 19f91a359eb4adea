import importlib
from dataclasses import dataclass

from isecap.layout.draw import Box


def for_kit(kit):
    """The device module of the kit."""
    try:
        return importlib.import_module(f"isecap.layout.devices.{kit.name}")
    except ModuleNotFoundError:
        raise NotImplementedError(f"kit {kit.name} has no device module") from None


@dataclass(frozen=True)
class Mos:
    """A drawn MOS device, as each kit's device module returns it."""

    kind: str  # "n" or "p"
    width: int  # nm, each finger
    length: int
    fingers: int
    diff: Box
    gates: tuple  # poly over the diffusion, one a finger
    gate: Box  # metal1 over the gate contacts
    columns: tuple  # metal1 over each source and drain, left to right
    body: Box  # metal1 over the tap, or None
    implant: Box  # the implant around the diffusion, None where the kit draws none (an SG13G2 NMOS)
    well: Box  # n-well of a PMOS, None for an NMOS
    outline: Box

    @property
    def sources(self):
        return self.columns[0::2]

    @property
    def drains(self):
        return self.columns[1::2]


@dataclass(frozen=True)
class MimStack:
    """Layers around the MiM plate, named by the kit."""

    bundle: str  # two conductors below the bottom plate, carries its tracks
    bundle_via: str
    roof: str  # shields the tracks from the plates
    roof_via: str
    below: str  # bottom plate
    plate: str
    plate_via: str
    between: str  # cut from the bottom-plate metal to the top-plate metal outside the plate
    above: str  # top plate
    track_via: str
    track: str  # top-plate tracks


def mim_stack(kit):
    order = kit.interconnect
    mim = kit.mim_layers
    if not order or not mim:
        raise NotImplementedError(f"kit {kit.name} does not describe its interconnect and MiM layers")
    below, above = order.index(mim["below"]), order.index(mim["above"])
    if below < 4 or above != below + 2 or above + 2 >= len(order):
        raise NotImplementedError(f"the MiM of kit {kit.name} leaves no room for the array's tracks")
    return MimStack(
        bundle=order[below - 4],
        bundle_via=order[below - 3],
        roof=order[below - 2],
        roof_via=order[below - 1],
        below=order[below],
        plate=mim["plate"],
        plate_via=mim["via"],
        between=order[below + 1],
        above=order[above],
        track_via=order[above + 1],
        track=order[above + 2],
    )
