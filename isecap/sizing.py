import math
import numbers
from typing import NamedTuple

BOLTZMANN = 1.380649e-23  # J/K
REFERENCE_CASE = (16, 1.0, 300.0)  # bits, span in V, temperature in K
REFERENCE_CAPACITANCE = 285e-12  # "Switched-capacitor circuits", section 13, for REFERENCE_CASE
REFERENCE_TOLERANCE = 0.01
MAXIMUM_BITS = 64  # keeps 2 ** bits within a float


class SizingError(ValueError):
    pass


class Oversampled(NamedTuple):
    claimed: float  # C / sqrt(OSR), "Switched-capacitor circuits", section 14
    derived: float  # C / OSR, from the in-band noise power kT / (C OSR)


class Comparison(NamedTuple):
    value: float
    reference: float
    tolerance: float
    error: float  # relative to the reference
    passed: bool


# INPUT CHECKS

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise SizingError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise SizingError(f"{name} must be finite, not {value}")
    return float(value)


def _positive(name, value, unit):
    value = _number(name, value)
    if value <= 0:
        raise SizingError(f"{name} must be above 0 {unit}, not {value:g}")
    return value


def _bits(bits):
    whole = not isinstance(bits, bool) and isinstance(bits, numbers.Real) and math.isfinite(bits)
    if not whole or bits != int(bits) or not 1 <= bits <= MAXIMUM_BITS:
        raise SizingError(f"bits must be a whole number from 1 to {MAXIMUM_BITS}, not {bits!r}")
    return int(bits)


def _osr(osr):
    osr = _number("OSR", osr)
    if osr < 1:
        raise SizingError(f"OSR must be at least 1, not {osr:g}")
    return osr


# SIZING

def lsb(bits, span):
    return _positive("span", span, "V") / 2 ** _bits(bits)


def capacitance(bits, span, temperature):
    temperature = _positive("temperature", temperature, "K")
    steps = 2 ** _bits(bits) / _positive("span", span, "V")  # 1 / LSB
    value = 16 * BOLTZMANN * temperature * steps * steps
    if not math.isfinite(value):
        raise SizingError(f"the capacitance for {bits} bits over {span:g} V is too large to represent")
    return value


def oversampled(bits, span, temperature, osr):
    osr = _osr(osr)
    nyquist = capacitance(bits, span, temperature)
    return Oversampled(claimed=nyquist / math.sqrt(osr), derived=nyquist / osr)


def noise(capacitance, temperature):
    capacitance = _positive("capacitance", capacitance, "F")
    temperature = _positive("temperature", temperature, "K")
    return math.sqrt(BOLTZMANN * temperature / capacitance)


# REFERENCE CHECK

def compare(value, reference=REFERENCE_CAPACITANCE, tolerance=REFERENCE_TOLERANCE):
    value = _number("value", value)
    reference = _number("reference", reference)
    tolerance = _number("tolerance", tolerance)
    if reference == 0:
        raise SizingError("reference must not be 0")
    if tolerance < 0:
        raise SizingError(f"tolerance must not be negative, not {tolerance:g}")
    error = (value - reference) / abs(reference)
    return Comparison(value, reference, tolerance, error, abs(error) <= tolerance)
