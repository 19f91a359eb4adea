import io
import math
import numbers
from dataclasses import dataclass, fields
from decimal import Decimal

GRID_NM = 5


def to_nm(value_um):
    return int(round(value_um * 1000))


def length_nm(name, value):
    """A positive length in um on the drawing grid, returned in nm."""
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number in um, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive length in um, not {value!r}")
    nm = value * 1000
    if abs(nm - round(nm)) > 1e-6 or round(nm) % GRID_NM:
        raise ValueError(f"{name} = {value} um is off the {GRID_NM} nm grid")
    return int(round(nm))


def count(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value <= 0:
        raise ValueError(f"{name} must be a positive whole number, not {value!r}")
    return int(value)


def from_mapping(kind, cls, values):
    names = [item.name for item in fields(cls)]
    unknown = sorted(set(values) - set(names))
    if unknown:
        raise ValueError(f"unknown {kind} parameter {', '.join(unknown)}; the parameters are {', '.join(names)}")
    return cls(**values)


@dataclass(frozen=True)
class Device:
    """A transistor drawn as fingers of one width and length, in um."""

    width: float  # each finger
    length: float
    fingers: int = 1

    def check(self, name):
        length_nm(f"{name} width", self.width)
        length_nm(f"{name} length", self.length)
        count(f"{name} fingers", self.fingers)

    @property
    def width_nm(self):
        return to_nm(self.width)

    @property
    def length_nm(self):
        return to_nm(self.length)


def set_devices(params, names, optional=()):
    """Check each device field of a frozen parameter set and store it as a Device."""
    for name in names:
        value = getattr(params, name)
        if value is None:
            if name in optional:
                continue
            raise ValueError(f"the {name} device is missing")
        object.__setattr__(params, name, device(name, value))


def device(name, value):
    """Accept a Device or a mapping of its fields."""
    if isinstance(value, Device):
        result = value
    elif hasattr(value, "keys"):
        result = from_mapping(f"{name} device", Device, value)
    else:
        raise ValueError(f"{name} is a Device or a mapping of width, length and fingers, not {value!r}")
    result.check(name)
    return result


def coerce(kind, cls, default, params):
    """Accept None (the default size), a mapping of parameters or an instance of cls."""
    if params is None:
        return default
    if isinstance(params, cls):
        return params
    if hasattr(params, "keys"):
        return from_mapping(kind, cls, params)
    raise ValueError(f"{kind} parameters are a mapping or {cls.__name__}, not {params!r}")


def check_sizes(kit, params, names):
    for name in names:
        size = getattr(params, name)
        if size is not None:
            check_size(kit, f"{name} width", size.width_nm, size.length_nm)


def finger_entries(branches):
    """Yield (name, kind, drain, gate, source, body, width_nm, length_nm), one entry per drawn finger,
    from (name, kind, drain, gate, source, size) of each device. Bodies sit on the rails."""
    for name, kind, drain, gate, source, size in branches:
        body = "VDD" if kind == "p" else "VSS"
        for index in range(size.fingers):
            yield f"{name}{index}", kind, drain, gate, source, body, size.width_nm, size.length_nm


def check_size(kit, name, width_nm, length_nm_):
    """Raise ValueError where a finger is smaller than the kit can draw."""
    try:
        smallest = {"width": kit.rule("mos.gate_width_min"), "length": kit.rule("mos.length_min")}
    except KeyError:
        raise ValueError(f"no transistor rules for kit {kit.name} yet") from None
    if width_nm < smallest["width"]:
        raise ValueError(f"{name} = {width_nm / 1000} um is below the {smallest['width'] / 1000} um minimum of {kit.name}")
    if length_nm_ < smallest["length"]:
        raise ValueError(
            f"the length of {name}, {length_nm_ / 1000} um, is below the {smallest['length'] / 1000} um minimum of {kit.name}"
        )


def size(kit, nm):
    """A length in nm as the kit's Hdl21 package wants it."""
    import hdl21 as h

    value = Decimal(nm) / 1000
    return value if kit.hdl21_um else h.Prefixed(number=value, prefix=h.Prefix.MICRO)


def mos(kit, kind, width_nm, length_nm_):
    import hdl21 as h

    kinds = {"n": h.MosType.NMOS, "p": h.MosType.PMOS}
    return h.Mos(
        tp=kinds[kind], family=h.MosFamily.CORE, vth=h.MosVth.STD, w=size(kit, width_nm), l=size(kit, length_nm_)
    )


def capacitor(kit, width_nm, length_nm_):
    import hdl21 as h

    return h.PhysicalCapacitor(model=kit.hdl21_mim, w=size(kit, width_nm), l=size(kit, length_nm_))


def build_module(kit, name, ports, entries):
    """An Hdl21 module of one generic transistor per entry (name, kind, drain, gate, source, body, width_nm, length_nm)."""
    import hdl21 as h

    cell = h.Module(name=name)
    for port in ports:
        cell.add(h.Port(name=port))
    for entry_name, kind, drain, gate, source, body, width, length in entries:
        for net in (drain, gate, source, body):
            if not hasattr(cell, net):
                cell.add(h.Signal(name=net))
        nets = {"d": drain, "g": gate, "s": source, "b": body}
        transistor = mos(kit, kind, width, length)
        cell.add(transistor(**{pin: getattr(cell, net) for pin, net in nets.items()}), name=entry_name)
    return cell


def compile_for(kit, module):
    """Replace the generic devices of module by the kit's own."""
    import importlib

    try:
        package = importlib.import_module(kit.hdl21_package)
    except ImportError as error:
        raise ImportError(
            f"{kit.name} schematics need {kit.hdl21_package}, which this Python cannot import: {error}"
        ) from error
    package.compile(module)
    return module


def write(kit, module):
    import hdl21 as h

    text = io.StringIO()
    h.netlist(compile_for(kit, module), text, fmt="spice")
    return text.getvalue()
