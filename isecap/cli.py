import argparse
import re

from isecap import sizing

SECTION_13 = '"Switched-capacitor circuits", section 13'
SECTION_14 = '"Switched-capacitor circuits", section 14'
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
PREFIXES = [("", 1.0), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)]
CAPACITANCE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?:([fpnu])f?)?", re.IGNORECASE)


class Parser(argparse.ArgumentParser):
    # One line on stderr instead of the usage text and the error, so that scripts and CI logs stay readable.
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


# ARGUMENT TYPES

def number(text):
    for kind in (int, float):
        try:
            return kind(text)
        except ValueError:
            pass
    raise argparse.ArgumentTypeError(f"{text!r} is not a number")


def capacitance(text):
    match = CAPACITANCE.fullmatch(text.strip())
    if match is None:
        raise argparse.ArgumentTypeError(f"{text!r} is not a capacitance (give farads, or a number with f, p, n or u)")
    value, prefix = match.groups()
    return float(value) * (SCALES[prefix.lower()] if prefix else 1.0)


def engineering(value, unit, digits=4):
    for prefix, scale in PREFIXES:
        if abs(value) >= scale:
            break
    return f"{value / scale:.{digits}g} {prefix}{unit}"


# KTC

def ktc(arguments, parser):
    if arguments.cap is not None:
        if arguments.span is not None or arguments.osr is not None:
            parser.error("--span and --osr go with --bits, not with --cap")
        noises = [sizing.noise(value, arguments.temp) for value in arguments.cap]
        print(f"temperature = {arguments.temp:g} K")
        for value, noise in zip(arguments.cap, noises):
            print(f"sqrt(kT/C) at {engineering(value, 'F')} = {engineering(noise, 'V')}")
        return

    if arguments.span is None:
        parser.error("--bits needs --span")
    step = sizing.lsb(arguments.bits, arguments.span)
    nyquist = sizing.capacitance(arguments.bits, arguments.span, arguments.temp)
    scaled = None if arguments.osr is None else sizing.oversampled(
        arguments.bits, arguments.span, arguments.temp, arguments.osr
    )
    print(f"lsb = {engineering(step, 'V')}")
    print(f"capacitance = {engineering(nyquist, 'F')}")

    if scaled is not None:
        print(f"osr = {arguments.osr:g}")
        print(f"claimed = {engineering(scaled.claimed, 'F'):<9}  C / sqrt(OSR), claimed in {SECTION_14}")
        print(f"derived = {engineering(scaled.derived, 'F'):<9}  C / OSR, derived here from the in-band noise power kT / (C OSR)")
    elif (arguments.bits, arguments.span, arguments.temp) == sizing.REFERENCE_CASE:
        check = sizing.compare(nyquist)
        tolerance = f"{check.tolerance * 100:g} %"
        verdict = f"pass, within {tolerance}" if check.passed else f"fail, more than {tolerance} off"
        print(f"reference = {engineering(check.reference, 'F')} ({SECTION_13})")
        print(f"error = {check.error * 100:+.2f} %")
        print(f"check = {verdict}")


# COMMAND LINE

def main(argv=None):
    parser = Parser(prog="isecap")
    commands = parser.add_subparsers(dest="command", metavar="command", required=True)

    ktc_parser = commands.add_parser("ktc", help="kT/C capacitor sizing and sampled noise")
    source = ktc_parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--bits", type=number, help="resolution of the converter")
    source.add_argument("--cap", type=capacitance, nargs="+", help="capacitors (1p, 250f, 1e-12)")
    ktc_parser.add_argument("--span", type=number, help="full-scale span in V")
    ktc_parser.add_argument("--temp", type=number, required=True, help="temperature in K")
    ktc_parser.add_argument("--osr", type=number, help="oversampling ratio")

    arguments = parser.parse_args(argv)
    try:
        ktc(arguments, ktc_parser)
    except sizing.SizingError as error:
        ktc_parser.error(str(error))
    return 0
