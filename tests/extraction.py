import pathlib
import re
import subprocess

from tests import needs

ROOT = pathlib.Path(__file__).resolve().parent.parent


def subckt(text, name):
    """The ports and the element lines of subcircuit name in a SPICE text."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {name}"))
    end = next(index for index, line in enumerate(lines) if index > start and line.lower().startswith(".ends"))
    return lines[start].split()[2:], [line for line in lines[start + 1 : end] if line.strip() and not line.startswith("*")]


def extracted(configuration, cell):
    """Ports and elements of the cell as signoff extracts it from its configuration."""
    signoff = needs.tool("signoff")
    result = subprocess.run(
        [signoff, "extract", configuration, cell], capture_output=True, text=True, timeout=300, cwd=ROOT
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return subckt((ROOT / f"build/extracted/{cell}.spice").read_text(), cell)


def capacitance_only(body, nets):
    """True where the extracted body holds capacitors alone, each between two of nets."""
    return bool(body) and all(line.upper().startswith("C") and sorted(line.split()[1:3]) == sorted(nets) for line in body)
