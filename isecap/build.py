import argparse
import importlib
import pathlib
import sys

from isecap import kits

CELLS = {
    "sky130": ["cap_array", "transmission_gate", "cascode_inverter", "bias_mirror"],
    "sg13g2": [],
}


def build(kit_name, out, cells=None):
    kit = kits.get(kit_name)
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for cell in cells or CELLS[kit.name]:
        circuit = importlib.import_module(f"isecap.circuits.{cell}")
        layout = importlib.import_module(f"isecap.layout.{cell}")
        (out / f"{cell}.spice").write_text(circuit.netlist(kit.name))
        painter = layout.draw(kit.name)
        painter.layout.write(str(out / f"{cell}.gds"))
        print(f"{kit.name}: {cell}.spice and {cell}.gds written to {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m isecap.build")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        build(args.kit, args.out, args.cells)
    except kits.UnknownKit as error:
        sys.exit(str(error))


if __name__ == "__main__":
    main()
