import math

import pytest

from isecap import sizing
from tests.test_build import assert_one_line_error, run

PICO = 1e-12
MICRO = 1e-6


def ktc(*arguments):
    return run("isecap", "ktc", *arguments)


def printed(result):
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


# SECTION 13

def test_reference_capacitance_within_one_percent():
    value = sizing.capacitance(16, 1, 300)
    assert value == pytest.approx(284.6 * PICO, abs=0.05 * PICO)
    check = sizing.compare(value)
    assert check.reference == 285 * PICO
    assert check.passed


@pytest.mark.parametrize("error, passed", [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)])
def test_one_percent_edge(error, passed):
    temperature = 300 * 285 * PICO * (1 + error) / sizing.capacitance(16, 1, 300)
    check = sizing.compare(sizing.capacitance(16, 1, temperature))
    assert check.error == pytest.approx(error)
    assert check.passed is passed


def test_reference_case_printed():
    lines = printed(ktc("--bits", "16", "--span", "1", "--temp", "300"))
    assert "capacitance = 284.6 pF" in lines
    reference = next(line for line in lines if line.startswith("reference = "))
    assert "285 pF" in reference and "section 13" in reference
    assert "check = pass, within 1 %" in lines


# SECTION 14

def test_oversampling_claimed_and_derived():
    nyquist = sizing.capacitance(16, 1, 300)
    scaled = sizing.oversampled(16, 1, 300, 2)
    assert scaled.derived == pytest.approx(142.3 * PICO, abs=0.05 * PICO)
    assert scaled.derived == pytest.approx(nyquist / 2)
    assert scaled.claimed == pytest.approx(nyquist / math.sqrt(2))
    assert sizing.compare(scaled.claimed, 201 * PICO).passed


def test_oversampling_printed_with_labels():
    lines = printed(ktc("--bits", "16", "--span", "1", "--temp", "300", "--osr", "2"))
    claimed = next(line for line in lines if line.startswith("claimed = "))
    derived = next(line for line in lines if line.startswith("derived = "))
    assert claimed.startswith("claimed = 201.3 pF") and "sqrt(OSR)" in claimed and "section 14" in claimed
    assert derived.startswith("derived = 142.3 pF") and "derived here" in derived
    assert lines.index(derived) == lines.index(claimed) + 1


# SAMPLED NOISE

@pytest.mark.parametrize(
    "capacitance, temperature, microvolts",
    [(1 * PICO, 300, 64.3), (3 * PICO, 300, 37.1), (1 * PICO, 358, 70.3), (3 * PICO, 358, 40.6)],
)
def test_sampled_noise(capacitance, temperature, microvolts):
    assert sizing.noise(capacitance, temperature) == pytest.approx(microvolts * MICRO, rel=0.005)


def test_noise_printed_for_each_capacitor():
    lines = printed(ktc("--cap", "1p", "3e-12", "--temp", "358"))
    assert lines == ["temperature = 358 K", "sqrt(kT/C) at 1 pF = 70.3 uV", "sqrt(kT/C) at 3 pF = 40.59 uV"]


# BAD INPUT

@pytest.mark.parametrize(
    "call, message",
    [
        (lambda: sizing.capacitance(0, 1, 300), "bits"),
        (lambda: sizing.capacitance(16.5, 1, 300), "bits"),
        (lambda: sizing.capacitance(True, 1, 300), "bits"),
        (lambda: sizing.capacitance(math.nan, 1, 300), "bits"),
        (lambda: sizing.capacitance(16, -1, 300), "span"),
        (lambda: sizing.capacitance(16, math.inf, 300), "span"),
        (lambda: sizing.capacitance(16, 1, 0), "temperature"),
        (lambda: sizing.oversampled(16, 1, 300, 0.5), "OSR"),
        (lambda: sizing.noise(0, 300), "capacitance"),
        (lambda: sizing.noise(1 * PICO, -300), "temperature"),
    ],
)
def test_bad_input_raises(call, message):
    with pytest.raises(ValueError, match=message):
        call()


@pytest.mark.parametrize(
    "arguments, word",
    [
        (["--bits", "0", "--span", "1", "--temp", "300"], "bits"),
        (["--bits", "-16", "--span", "1", "--temp", "300"], "bits"),
        (["--bits", "16", "--span", "0", "--temp", "300"], "span"),
        (["--bits", "16", "--span", "-1", "--temp", "300"], "span"),
        (["--bits", "16", "--span", "1", "--temp", "0"], "temperature"),
        (["--bits", "16", "--span", "1", "--temp", "-300"], "temperature"),
        (["--bits", "16", "--span", "1", "--temp", "300", "--osr", "0.5"], "OSR"),
        (["--cap", "0", "--temp", "300"], "capacitance"),
        (["--cap=-1p", "--temp", "300"], "capacitance"),
        (["--cap", "1q", "--temp", "300"], "1q"),
        (["--cap", "1p", "abc", "--temp", "300"], "abc"),
        (["--bits", "16", "--cap", "1p", "--temp", "300"], "--cap"),
        (["--span", "1", "--temp", "300"], "--bits"),
        (["--bits", "16", "--temp", "300"], "--span"),
        (["--bits", "16", "--span", "1"], "--temp"),
    ],
)
def test_bad_input_through_the_command(arguments, word):
    assert_one_line_error(ktc(*arguments), word)
