from dataclasses import dataclass, field


class UnknownKit(ValueError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    pdk: str
    hdl21_package: str  # compiles Hdl21's generic devices to the kit's own
    hdl21_um: bool  # the package writes sizes as given, and the kit's models read them in um
    nmos: str
    pmos: str
    mim: str
    hdl21_mim: str  # model name under which the package compiles a generic capacitor
    vdd_min: float
    vdd_nom: float
    vdd_max: float
    span: float
    dbu_nm: int
    grid_nm: int
    mim_ff_per_um2: float
    mim_ff_per_um: float  # perimeter term
    mim_grow_um: float  # width and length the model adds to the drawn plate
    layers: dict = field(default_factory=dict)
    rules: dict = field(default_factory=dict)
    interconnect: tuple = ()  # conductors and the cuts between them, from the bottom
    routing: tuple = ()  # the three lowest routing metals, which the cells wire on
    front_end: dict = field(default_factory=dict)  # layer of each role below the first conductor
    mim_layers: dict = field(default_factory=dict)  # plate, its via, and the metals below and above
    lvs_deck: str = ""  # the kit's own KLayout LVS runner, under the kit's folder
    lvs_devices: dict = field(default_factory=dict)  # element letter of each model in the deck's netlist

    def vcom(self, vdd=None):
        return (self.vdd_nom if vdd is None else vdd) / 2

    def output_range(self, vdd=None):
        centre = self.vcom(vdd)
        return centre - self.span, centre + self.span

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise KeyError(f"kit {self.name} has no layer {name!r}") from None

    def rule(self, name, default=None):
        if name in self.rules:
            return self.rules[name]
        if default is not None:
            return default
        raise KeyError(f"kit {self.name} has no rule {name!r}")


def _load():
    from isecap.kits import sg13g2, sky130

    return {kit.name: kit for kit in (sky130.KIT, sg13g2.KIT)}


def names():
    return sorted(_load())


def get(name):
    kits = _load()
    if name not in kits:
        raise UnknownKit(f"unknown kit {name!r}; the kits are {', '.join(sorted(kits))}")
    return kits[name]
