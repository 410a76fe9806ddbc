import math

import numpy as np
import pytest
from scipy.special import erf

from model import link

PS = 1e-12
NS = 1e-9
MV = 1e-3

# a step run's length after the line's crossing, as the model bench takes it
TAU = np.arange(0, 55 * NS, 20 * PS)

# the twinax ladder's skin sections (L/R of 7.96, 1.33, 0.23 and 0.03 ns), each constant
# lengthened by the loop as the 81 ns runs showed for the slowest (9.8 ns), the slowest
# term sized as measured (1.6% of the step short 25 ns after the crossing), and the near
# end's echoes one round trip apart
SKIN_CONSTANTS = np.array([7.96, 1.33, 0.227, 0.0318]) * NS * 9.8 / 7.96
SKIN_WEIGHTS = np.array([0.2, 0.1, 0.1, 0.1])
ECHO_DELAY = 9.7 * NS
ECHO = 0.003


def two_exponentials(final=0.9):
    return final - 0.05 * np.exp(-TAU / (9.7 * NS)) - 0.2 * np.exp(-TAU / (3 * NS))


def skin_step(final):
    """A far-end step of the ladder's form with the near end's echoes."""
    volts = np.zeros(TAU.size)
    for k in range(4):
        since = TAU - k * ECHO_DELAY
        decay = np.exp(-np.multiply.outer(np.maximum(since, 0), 1 / SKIN_CONSTANTS))
        volts += np.where(since > 0, ECHO ** k * (1 - decay @ SKIN_WEIGHTS), 0.0)
    return final * volts / (1 + ECHO + ECHO ** 2 + ECHO ** 3)


# known answers

@pytest.mark.parametrize("sign", [1, -1])
def test_fit_recovers_two_exponentials(sign):
    volts = sign * two_exponentials()
    tail = link.fit_tail(TAU, volts)
    assert tail.final == pytest.approx(sign * 0.9, abs=20e-6)
    remainder = 0.05 * math.exp(-tail.end / (9.7 * NS)) + 0.2 * math.exp(-tail.end / (3 * NS))
    assert tail.remainder == pytest.approx(sign * remainder, rel=0.05)
    assert tail.worst < 10e-6 and tail.rms <= tail.worst
    assert tail.scale == pytest.approx(np.max(np.abs(volts)))
    # the slow constant, the only one left alive over the fit's span
    assert max(tail.constants) == pytest.approx(9.7 * NS, rel=0.1)


@pytest.mark.parametrize("final", [1.17, -0.045])
def test_fit_recovers_the_ladders_skin_tail_with_its_echoes(final):
    volts = skin_step(final)
    tail = link.fit_tail(TAU, volts)
    # the fit adds 0.07% of the step beyond the run; twice that or none would miss
    assert abs(tail.remainder) == pytest.approx(7.3e-4 * abs(final), rel=0.2)
    assert tail.final == pytest.approx(final, abs=5e-5 * abs(final))
    assert tail.worst <= link.TAIL_RESIDUAL * tail.scale
    assert abs(tail.remainder) <= link.TAIL_REMAINDER * tail.scale


def test_fit_holds_for_a_small_step_as_for_a_large_one():
    large = link.fit_tail(TAU, skin_step(1.17))
    small = link.fit_tail(TAU, skin_step(-0.045))
    assert small.final / -0.045 == pytest.approx(large.final / 1.17, abs=1e-6)
    assert np.allclose(small.constants, large.constants, rtol=1e-4)
    assert small.worst / small.scale == pytest.approx(large.worst / large.scale, abs=1e-6)


def test_fit_reads_the_end_before_a_stray_last_point():
    # ngspice's last time point can land a few tenths of a mV off the waveform
    tau = np.append(TAU, TAU[-1] + 5 * PS)
    volts = np.append(two_exponentials(), 0.0)
    volts[-1] = np.interp(tau[-1], TAU, two_exponentials())
    clean = link.fit_tail(tau, volts)
    for stray in (-0.3 * MV, 0.3 * MV):
        moved = volts.copy()
        moved[-1] += stray
        assert link.fit_tail(tau, moved).final == pytest.approx(clean.final, abs=1e-9)


# refusals

@pytest.mark.parametrize("volts", [
    0.7 * TAU / TAU[-1],
    -0.06 * (1 - np.exp(-TAU / (80 * NS))),
    0.3 * (1 - erf(np.sqrt(1 * NS / np.maximum(TAU, PS)))),
], ids=["ramp", "80 ns exponential", "skin term in 1/sqrt(t)"])
def test_fit_refuses_a_tail_that_keeps_moving(volts):
    with pytest.raises(ValueError, match="does not settle|misses the step"):
        link.fit_tail(TAU, volts)


@pytest.mark.parametrize("jump", [8 * MV, -8 * MV])
def test_fit_bounds_its_residual_against_the_step(jump):
    settled = 0.5 * (1 - 0.1 * np.exp(-TAU / (9.7 * NS)))
    small = link.fit_tail(TAU, settled + np.where(TAU > 40 * NS, jump / 40, 0.0))
    assert small.worst == pytest.approx(abs(jump) / 40 / 2, rel=0.5)
    with pytest.raises(ValueError, match="misses the step"):
        link.fit_tail(TAU, settled + 1.5 * np.where(TAU > 40 * NS, jump, 0.0))


def test_fit_refuses_garbled_or_short_steps():
    volts = two_exponentials()
    for tau, values in [(TAU[::-1], volts), (TAU, volts[:-1]), (TAU + PS, volts),
                        (TAU, np.where(TAU > 30 * NS, np.nan, volts)),
                        (TAU[TAU < 30 * NS], volts[TAU < 30 * NS]), (TAU[:2], volts[:2])]:
        with pytest.raises(ValueError):
            link.fit_tail(tau, values)
    with pytest.raises(ValueError, match="settle away"):
        link.fit_tail(TAU, np.zeros(TAU.size))


# the step carried on

def test_extended_step_carries_the_fit_on_to_the_settled_value():
    volts = two_exponentials()
    tail = link.fit_tail(TAU, volts)
    step = link.extended_step(TAU, volts, tail)
    grid = np.arange(step.size) * link.DT
    for t in (10 * NS, 40 * NS, 60 * NS, 80 * NS):
        expected = 0.9 - 0.05 * math.exp(-t / (9.7 * NS)) - 0.2 * math.exp(-t / (3 * NS))
        assert np.interp(t, grid, step) == pytest.approx(expected, abs=20e-6)
    assert step[-1] == tail.final
    # carried on until the slow term is a ten-thousandth of the step
    assert grid[-1] == pytest.approx(9.7 * NS * math.log(0.05 / 0.9e-4 * 2), rel=0.1)


def test_extended_step_joins_the_measured_step():
    volts = skin_step(-0.5)
    tail = link.fit_tail(TAU, volts)
    step = link.extended_step(TAU, volts, tail)
    join = int(round(tail.end / link.DT))
    assert np.max(np.abs(np.diff(step[join - 50:join + 50]))) < 0.1 * MV
    assert np.all(np.diff(step[join:]) <= 1e-12)


def test_extended_step_fits_when_no_tail_is_given():
    volts = two_exponentials()
    fitted = link.extended_step(TAU, volts, link.fit_tail(TAU, volts))
    assert np.array_equal(link.extended_step(TAU, volts), fitted)
    with pytest.raises(ValueError):
        link.extended_step(TAU, 0.7 * TAU / TAU[-1])
