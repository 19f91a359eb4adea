import argparse
import os
import pathlib
import shutil
import subprocess
import sys

from isecap import kits

MATCH = "Congratulations! Netlists match."
MISMATCH = "Netlists don't match"


class LvsError(RuntimeError):
    pass


# NETLIST FOR THE DECK
# The kit's deck reads devices as element lines (M, C, D) and an X line as an empty black
# box, so the Hdl21 netlist is rewritten. The deck drops a device whose terminals all share
# one net from the layout, so such devices are left out here too. The geometry check counts
# them in the layout.

def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise LvsError(f"line {number} continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def element(kit, number, line):
    words = line.split()
    name = words[0]
    values = {}
    terms = []
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            values[key.lower()] = value.strip("'\"")
        elif values:
            raise LvsError(f"line {number}: {word!r} follows the parameters")
        else:
            terms.append(word)
    if len(terms) < 2:
        raise LvsError(f"line {number}: {name} has no model")
    *nets, model = terms
    letter = kit.lvs_devices.get(model)
    if letter is None:
        raise LvsError(f"line {number}: model {model} is not one the kit's deck reads")
    for key in ("m", "ng"):
        value = values.pop(key, "1")
        if value != "1":
            raise LvsError(f"line {number}: {name} has {key}={value}, and only single devices are written")
    if len(set(nets)) == 1:
        return None
    kept = " ".join(f"{key}={values[key]}" for key in ("w", "l", "a", "p") if key in values)
    return f"{letter}{name[1:]} {' '.join(nets)} {model} {kept}".rstrip()


def deck_netlist(kit, text, extra=()):
    if not kit.lvs_devices:
        raise LvsError(f"kit {kit.name} has no KLayout LVS deck of its own")
    out = []
    devices = len(extra)
    open_subcircuit = False
    for number, line in logical_lines(text):
        head = line.split()[0].lower()
        if head == ".subckt":
            if open_subcircuit:
                raise LvsError(f"line {number}: a subcircuit inside a subcircuit")
            open_subcircuit = True
            out.append(".subckt " + " ".join(line.split()[1:]))
        elif head == ".ends":
            if not open_subcircuit:
                raise LvsError(f"line {number}: .ends without .subckt")
            open_subcircuit = False
            out += list(extra)
            out.append(".ends")
        elif head.startswith("x") and open_subcircuit:
            written = element(kit, number, line)
            if written:
                out.append(written)
                devices += 1
        elif head == ".end":
            continue
        else:
            raise LvsError(f"line {number}: {line.split()[0]!r} is not read")
    if open_subcircuit:
        raise LvsError("the subcircuit has no .ends")
    if not out:
        raise LvsError("the netlist holds no subcircuit")
    if not devices:
        raise LvsError("the schematic holds no device, and the kit's deck extracts no circuit without one")
    return "\n".join(out) + "\n"


# VERDICT
# The deck exits 0 on a mismatch too, so its text is read.

def verdict(text):
    matched, mismatched = MATCH in text, MISMATCH in text
    if matched == mismatched:
        raise LvsError("the deck printed no verdict" if not matched else "the deck printed both verdicts")
    return matched


def deck(kit):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LvsError("PDK_ROOT is not set")
    path = pathlib.Path(root) / kit.pdk / kit.lvs_deck
    if not path.is_file():
        raise LvsError(f"the kit's LVS deck {path} is missing")
    return path


def extra_devices(path):
    """Element lines of the devices that the layout drew beyond the schematic, from build."""
    if not path.is_file():
        raise LvsError(f"{path} is missing; the build writes it beside each cell")
    return [line.strip() for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]


def run(kit, layout, schematic, folder):
    layout, schematic, folder = pathlib.Path(layout), pathlib.Path(schematic), pathlib.Path(folder)
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise LvsError("PYTHON_EXE (a Python with the klayout module) is not set")
    for path in (layout, schematic):
        if not path.is_file():
            raise LvsError(f"{path} is missing")
    # The deck's summary quotes earlier runs in its folder, so every run starts in an empty one.
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    netlist = folder / f"{layout.stem}.cir"
    extra = extra_devices(schematic.with_name(f"{layout.stem}.deck.spice"))
    netlist.write_text(deck_netlist(kit, schematic.read_text(), extra))
    command = [python, str(deck(kit)), f"--layout={layout}", f"--netlist={netlist}", f"--run_dir={folder}"]
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / "deck.txt").write_text(text)
    if result.returncode:
        raise LvsError(f"the deck exited with {result.returncode}; its output is in {folder / 'deck.txt'}")
    return verdict(text)


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m isecap.kit_lvs")
    parser.add_argument("layouts", nargs="+", help="built GDS files, each beside its CELL.spice")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", required=True, help="folder for the deck's runs")
    arguments = parser.parse_args(argv)
    try:
        kit = kits.get(arguments.kit)
    except kits.UnknownKit as error:
        parser.exit(2, f"{parser.prog}: {error}\n")

    status = 0
    for layout in map(pathlib.Path, arguments.layouts):
        cell = layout.stem
        try:
            matched = run(kit, layout, layout.with_suffix(".spice"), pathlib.Path(arguments.out) / cell)
        except LvsError as error:
            print(f"kit lvs: {cell}: cannot run: {error}", file=sys.stderr)
            status = 2
            continue
        if matched:
            print(f"kit lvs: {cell}: netlists match")
        else:
            print(f"kit lvs: {cell}: netlists do not match; see {pathlib.Path(arguments.out) / cell / (cell + '.lvsdb')}")
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
