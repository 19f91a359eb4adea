import importlib
import pathlib
import sys

from isecap import kits
from isecap.cli import Parser

CELLS = {
    "sky130": ["guard_ring", "cap_array", "transmission_gate", "cascode_inverter", "bias_mirror"],
    "sg13g2": [],
}


class BuildError(Exception):
    pass


def build(kit_name, out, cells=None):
    kit = kits.get(kit_name)
    unknown = [cell for cell in cells or [] if cell not in CELLS[kit.name]]
    if unknown:
        known = f"its cells are {', '.join(CELLS[kit.name])}" if CELLS[kit.name] else "it has no cells yet"
        raise BuildError(f"{kit.name} has no cell {', '.join(map(repr, unknown))}; {known}")

    out = pathlib.Path(out)
    try:
        out.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise BuildError(f"cannot make the output folder {out}: {error.strerror}") from None

    for cell in cells or CELLS[kit.name]:
        circuit = importlib.import_module(f"isecap.circuits.{cell}")
        layout = importlib.import_module(f"isecap.layout.{cell}")
        (out / f"{cell}.spice").write_text(circuit.netlist(kit.name))
        painter = layout.draw(kit.name)
        painter.layout.write(str(out / f"{cell}.gds"))
        print(f"{kit.name}: {cell}.spice and {cell}.gds written to {out}")


def main(argv=None):
    parser = Parser(prog="python -m isecap.build")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        build(args.kit, args.out, args.cells)
    except (kits.UnknownKit, BuildError) as error:
        sys.exit(f"{parser.prog}: {error}")


if __name__ == "__main__":
    main()
