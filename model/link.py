"""Link model: the far-end waveform by superposition of transistor tap steps, its PRBS7
eye, and the parts of the statistical eye (model.statistical) that do not depend on bit
history: the ISI density of independent bits, the jitter kernel and the readings of a
bathtub."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares
from scipy.special import ndtr

from bench import gen_driver, measure, prbs

UI = 400e-12
DT = 1e-12
TAPS = ("pre", "main", "post")
SLOTS = ("even", "odd")
EDGES = ("rise", "fall")
HISTORIES = ("held", "changed")
CLASSES = [(slot, edge, history) for slot in SLOTS for edge in EDGES for history in HISTORIES]

# tail of a measured step: one or two exponentials and the settled value, fitted on a
# TAIL_GRID grid from TAIL_START after the line's crossing to TAIL_GUARD before the
# run's end. The near end's echoes reach the far end about 10 and 20 ns after the first
# arrival, and the channel's own slow term (near 10 ns) shows clean only after them
TAIL_START = 25e-9
TAIL_GUARD = 100e-12
TAIL_SPAN = 10e-9
TAIL_GRID = 20e-12
# constants on a grid of 12% steps, refined within one step. None is longer than 25 ns,
# near the fit's own 30 ns, since a longer one cannot be told from a drift. Two
# constants lie at least TAIL_SEPARATION apart, since closer ones trade huge opposite
# amplitudes for noise
TAIL_CONSTANTS = np.geomspace(0.25e-9, 25e-9, 41)
TAIL_SEPARATION = 2.0
# bounds against the step's largest excursion: the fit's worst residual, and what the
# fit adds beyond the run
TAIL_RESIDUAL = 0.01
TAIL_REMAINDER = 0.01
# the fitted tail is carried on until it is this share of the settled value
TAIL_END = 1e-4

# statistical eye
RJ_RMS = 2e-12
NOISE_RMS = 5e-3
SENSITIVITY = 10e-3
BIN = 0.1e-3
PHASES_PER_UI = 200
# the jitter kernel's reach in sigma; beyond 8 its mass is 1e-15, far under a 1e-12 reading
RJ_SPAN = 8


@dataclass
class Link:
    """Transistor figures of one corner: each tap's far-end responses to its line rising
    and falling ({"rise": volts, "fall": volts} on a uniform grid from the line's
    crossing, each ending at its settled value), the differential level with every tap
    line at 0, and each tap line's edge offsets within the 2 UI clock period by slot,
    edge and history ('held' when the line stood at its new level two slots before,
    the last time its final mux passed the same input)."""
    steps: dict
    baseline: float
    offsets: dict
    dt: float = DT
    ui: float = UI


@dataclass
class Tail:
    """Fit of a step's tail from start to end: final less the sum of amplitudes times
    exp(-(tau - start) / constants), the measured value at the end, the step's largest
    excursion, and the fit's worst and rms residual."""
    final: float
    amplitudes: np.ndarray
    constants: np.ndarray
    start: float
    end: float
    last: float
    scale: float
    worst: float
    rms: float

    def deficit(self, tau):
        since = np.asarray(tau, dtype=float) - self.start
        return np.exp(-np.multiply.outer(since, 1 / self.constants)) @ self.amplitudes

    @property
    def remainder(self):
        """Settled value less the measured value at the fit's end."""
        return self.final - self.last


def step_checks(tau, volts):
    tau = np.asarray(tau, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if tau.ndim != 1 or tau.shape != volts.shape or tau.size < 3:
        raise ValueError("a step needs matching time and value vectors")
    if not (np.all(np.isfinite(tau)) and np.all(np.isfinite(volts))):
        raise ValueError("step data is not finite")
    if tau[0] != 0 or np.any(np.diff(tau) <= 0):
        raise ValueError("step time must start at 0 and increase")
    return tau, volts


def _tail_terms(time, values, constants):
    """Settled value and amplitudes of a least-squares fit at fixed constants, and its
    residual."""
    basis = np.column_stack([np.ones(time.size)] + [-np.exp(-time / c) for c in constants])
    solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return solution[0], solution[1:], values - basis @ solution


def fit_tail(tau, volts, start=TAIL_START, guard=TAIL_GUARD):
    """The settled value of a step from a fit of its tail by one or two exponentials.

    The best constant or pair on the TAIL_CONSTANTS grid is refined by least squares in
    their logarithms, with the amplitudes and settled value solved at each trial. A pair
    whose amplitudes differ in sign is not taken, since two such terms cancel to follow
    noise. The end is read guard before the run's last point, which ngspice can place a
    few tenths of a mV off the waveform. A fit whose worst residual exceeds TAIL_RESIDUAL
    of the step's largest excursion, or that puts the settled value more than
    TAIL_REMAINDER of that excursion beyond the run's end, is refused.
    """
    tau, volts = step_checks(tau, volts)
    end = tau[-1] - guard
    if end - start < TAIL_SPAN:
        raise ValueError(f"a step of {tau[-1] * 1e9:.2f} ns is too short for a tail fit "
                         f"from {start * 1e9:g} ns")
    scale = float(np.max(np.abs(volts)))
    if not scale > 0:
        raise ValueError("a step must settle away from its start")
    time = np.append(np.arange(start, end, TAIL_GRID), end)
    # the fit works on the step as a share of its excursion, so that its tolerances
    # hold for a 40 mV step as for a 1.2 V one
    values = np.interp(time, tau, volts) / scale
    time = time - start

    def cost(logs):
        return _tail_terms(time, values, np.exp(logs))[2]

    def score(logs):
        _, amplitudes, residual = _tail_terms(time, values, np.exp(logs))
        if amplitudes.size > 1 and amplitudes[0] * amplitudes[1] < 0:
            return math.inf
        return float(residual @ residual)

    # candidates: each constant alone, then each pair far enough apart
    count = TAIL_CONSTANTS.size
    candidates = [[i] for i in range(count)]
    candidates += [[i, j] for i in range(count) for j in range(i + 1, count)
                   if TAIL_CONSTANTS[j] >= TAIL_SEPARATION * TAIL_CONSTANTS[i]]
    logs = min((np.log(TAIL_CONSTANTS[c]) for c in candidates), key=score)
    step = np.log(TAIL_CONSTANTS[1] / TAIL_CONSTANTS[0])
    refined = least_squares(cost, logs, bounds=(logs - step, logs + step)).x
    if score(refined) > score(logs):
        refined = logs
    constants = np.exp(refined)
    final, amplitudes, residual = _tail_terms(time, values, constants)
    tail = Tail(final=float(final * scale), amplitudes=amplitudes * scale, constants=constants,
                start=start, end=float(end), last=float(values[-1] * scale), scale=scale,
                worst=float(np.max(np.abs(residual)) * scale),
                rms=float(np.sqrt(np.mean(residual ** 2)) * scale))

    if not abs(tail.final) > 0:
        raise ValueError("a step must settle away from its start")
    if tail.worst > TAIL_RESIDUAL * tail.scale:
        raise ValueError(f"the tail fit misses the step by {tail.worst * 1e3:.2f} mV, over "
                         f"{100 * TAIL_RESIDUAL:g}% of its {tail.scale * 1e3:.1f} mV")
    if abs(tail.remainder) > TAIL_REMAINDER * tail.scale:
        raise ValueError(f"a step that does not settle: the fit puts {tail.remainder * 1e3:.2f} mV "
                         f"beyond the run's end, over {100 * TAIL_REMAINDER:g}% of its "
                         f"{tail.scale * 1e3:.1f} mV")
    return tail


def extended_step(tau, volts, tail=None, dt=DT):
    """A measured step on a uniform grid up to its tail fit's end, carried on by the fit
    to its settled value.

    The fit's own miss at the end is closed linearly over TAIL_SPAN, so the step keeps
    its measured value there.
    """
    tau, volts = step_checks(tau, volts)
    tail = fit_tail(tau, volts) if tail is None else tail
    if not tail.start < tail.end <= tau[-1]:
        raise ValueError("the tail fit ends outside the step")
    grid = np.arange(0.0, tail.end, dt)
    measured = np.interp(grid, tau, volts)

    # each term carried on until it is under its share of TAIL_END
    left = np.abs(tail.amplitudes) * np.exp(-(tail.end - tail.start) / tail.constants)
    floor = TAIL_END * abs(tail.final) / tail.constants.size
    reach = float(np.max(tail.constants * np.log(np.maximum(left / floor, 1.0))))
    after = np.arange(tail.end, tail.end + max(reach, TAIL_SPAN), dt)
    miss = tail.last - (tail.final - tail.deficit(tail.end))
    closing = np.clip(1 - (after - tail.end) / TAIL_SPAN, 0, 1)
    carried = tail.final - tail.deficit(after) + miss * closing
    return np.concatenate((measured, carried, [tail.final]))


def tap_streams(bits):
    """Bits of the pre, main and post lines in each slot: pre carries the next bit and
    post the last one. Before slot 0 every line holds 0."""
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 1 or bits.size < 2 or np.any((bits != 0) & (bits != 1)):
        raise ValueError("bits must be a 0/1 sequence of two or more")
    return {"pre": np.concatenate((bits[1:], bits[-1:])),
            "main": bits,
            "post": np.concatenate(([0], bits[:-1]))}


def check(link):
    if set(link.steps) != set(TAPS) or set(link.offsets) != set(TAPS):
        raise ValueError(f"the link needs steps and offsets of {TAPS}")
    for tap in TAPS:
        if set(link.steps[tap]) != set(EDGES):
            raise ValueError(f"{tap}: steps need {EDGES}")
        for edge in EDGES:
            step = np.asarray(link.steps[tap][edge], dtype=float)
            if step.ndim != 1 or step.size < 10 or not np.all(np.isfinite(step)):
                raise ValueError(f"{tap} {edge}: step is not a finite vector")
        if set(link.offsets[tap]) != set(CLASSES):
            raise ValueError(f"{tap}: offsets need {CLASSES}")
        for key, value in link.offsets[tap].items():
            if not 0 <= value < 2 * link.ui:
                raise ValueError(f"{tap} {key}: offset {value} s outside one clock period")
    if not math.isfinite(link.baseline):
        raise ValueError("baseline is not finite")


def waveform(link, bits):
    """Far-end differential volts on a dt grid from slot 0, for a bit sequence.

    Each tap line's edge at slot n lands at (n // 2) clock periods plus that tap's
    offset for the slot's parity, the edge and the line's level at slot n - 2, and
    adds that tap's response to the edge. Edges of one class share a sub-grid shift,
    so each class is one convolution.
    """
    check(link)
    dt = link.dt
    period = int(round(2 * link.ui / dt))
    if abs(period * dt - 2 * link.ui) > 1e-3 * dt:
        raise ValueError("the clock period must be a whole number of grid steps")
    streams = tap_streams(bits)
    count = len(bits)
    length = (count // 2 + 2) * period
    total = np.full(length, float(link.baseline))
    for tap in TAPS:
        level = streams[tap]
        change = np.diff(np.concatenate(([0], level)))
        held = level == np.concatenate(([0, 0], level[:-2]))
        for slot, edge, history in CLASSES:
            offset = link.offsets[tap][(slot, edge, history)] / dt
            whole = int(math.floor(offset))
            fraction = offset - whole
            step = np.asarray(link.steps[tap][edge], dtype=float)
            parity = 0 if slot == "even" else 1
            sign = 1 if edge == "rise" else -1
            slots = np.arange(parity, count, 2)
            wanted = held[slots] if history == "held" else ~held[slots]
            weights = np.where((change[slots] == sign) & wanted, 1.0, 0.0)
            if not np.any(weights):
                continue
            impulses = np.zeros(length)
            impulses[(slots // 2) * period + whole] = weights
            # the step sampled a fraction of a grid step late
            shifted = np.interp(np.arange(step.size) - fraction, np.arange(step.size), step,
                                left=0.0)
            total += _convolve(impulses, shifted)
    return np.arange(length) * dt, total


def _convolve(impulses, step):
    """Sum of the step started at every impulse, each holding its last value for ever."""
    slope = np.diff(step, prepend=0.0)
    n = 1 << (impulses.size + slope.size - 2).bit_length()
    out = np.fft.irfft(np.fft.rfft(impulses, n) * np.fft.rfft(slope, n), n)[:impulses.size]
    return np.cumsum(out)


def prbs_eye(link, seed=0x7F, window_ui=131, history_periods=3):
    """PRBS7 eye of the model in the lane's definitions (bench.measure.measure_eye),
    over window_ui after history_periods whole periods of the sequence."""
    period = prbs.PERIOD
    count = (history_periods + 2) * period + window_ui
    bits = prbs.prbs7(count, seed)
    time, volts = waveform(link, bits)
    start = history_periods * period * link.ui
    window = (start, start + window_ui * link.ui)
    return measure.measure_eye(time, volts, link.ui, window, prbs.prbs7(period, seed))


def start_eye(link, bits, start, window, sent, lead=4):
    """PRBS eye of the model over the lane's own data from the lane's own start.

    The lane holds every tap line at 0 until its data, bits, begins in slot
    start[0] of the lane's clock, whose rising edge start[1] leads that slot's
    clock period (data_start of a timing run). The model places the data after lead
    slots of zeros, or one more to keep the slot's parity, and reads its eye over the
    lane's window (seconds of the lane's time) against the sent sequence.
    """
    slot, edge = start
    first = lead + (lead + slot) % 2
    time, volts = waveform(link, np.concatenate((np.zeros(first, dtype=int), bits)))
    lane_time = time + edge - (first // 2) * 2 * link.ui
    if window[0] < lane_time[0] or window[1] > lane_time[-1]:
        raise ValueError("the lane's window lies outside the model's waveform")
    return measure.measure_eye(lane_time, volts, link.ui, window, sent)


UNITS = sum(gen_driver.WEIGHTS)


def unit_link(link, units):
    """The link of one slice unit on each tap line, from a link measured at a slice map
    with units[tap] units on each tap. The pre and post responses stay negative, since
    those taps send inverted data."""
    steps = {}
    for tap in TAPS:
        count = units.get(tap, 0)
        if count <= 0:
            raise ValueError(f"the {tap} tap has no units to divide its response by")
        steps[tap] = {edge: np.asarray(link.steps[tap][edge], dtype=float) / count
                      for edge in EDGES}
    return Link(steps=steps, baseline=0.0, offsets=link.offsets, dt=link.dt, ui=link.ui)


def tap_units(npre, npost, units=UNITS):
    """Units on each tap line for Npre and Npost; main takes the rest."""
    if not (isinstance(npre, (int, np.integer)) and isinstance(npost, (int, np.integer))
            and npre >= 0 and npost >= 0 and npre + npost < units):
        raise ValueError(f"Npre {npre!r} and Npost {npost!r} are not a setting of {units} units")
    return {"pre": int(npre), "main": units - int(npre) - int(npost), "post": int(npost)}


def settled_swing(link):
    """Far-end level with every line at 1, less the all-zero level."""
    return float(sum(np.asarray(link.steps[tap]["rise"])[-1] for tap in TAPS))


def isi_density(values, bin_volts=BIN):
    """Probability of each sum of +/- values, equally likely and independent, on a grid
    of bin_volts. Returns (volts, probabilities)."""
    values = np.asarray(values, dtype=float)
    steps = np.round(np.abs(values) / bin_volts).astype(int)
    steps = steps[steps > 0]
    reach = int(steps.sum())
    density = np.zeros(2 * reach + 1)
    density[reach] = 1.0
    for step in steps:
        density = 0.5 * (np.roll(density, step) + np.roll(density, -step))
    return (np.arange(density.size) - reach) * bin_volts, density


def jitter_weights(rj, step, span=None):
    """Natural log of the Gaussian jitter's probability in each phase bin of width step,
    the bins centred on whole steps out to span sigma (RJ_SPAN unless given). Returns
    (shifts in steps, log weights)."""
    if not (rj > 0 and step > 0 and math.isfinite(rj) and math.isfinite(step)):
        raise ValueError(f"jitter {rj} and phase step {step} must be positive")
    reach = int(math.ceil((span or RJ_SPAN) * rj / step))
    shifts = np.arange(-reach, reach + 1)
    # each tail bin as the difference of two lower tails, to keep its far bins exact
    near = (np.abs(shifts) - 0.5) * step / rj
    far = (np.abs(shifts) + 0.5) * step / rj
    mass = np.where(shifts == 0, 1 - 2 * ndtr(-far), ndtr(-near) - ndtr(-far))
    return shifts, np.log(mass / mass.sum())


def ber_decades(log10_ber):
    """Decades below 1 of the best phase's error rate."""
    log10_ber = np.asarray(log10_ber, dtype=float)
    if log10_ber.size == 0 or not np.all(np.isfinite(log10_ber)):
        raise ValueError("error rates are missing or not finite")
    return float(-log10_ber.min())


def open_width(phases, log10_ber, target=-12.0):
    """Circular span of phases, in UI, whose error rate is below 10**target. The phases
    cover one UI evenly."""
    below = np.asarray(log10_ber) < target
    if np.asarray(phases).shape != below.shape or below.size < 2:
        raise ValueError("phases and error rates must be equal vectors over one UI")
    if not below.any():
        return 0.0
    if below.all():
        return 1.0
    first = int(np.argmin(below))
    best = run = 0
    for step in range(1, below.size + 1):
        if below[(first + step) % below.size]:
            run += 1
            best = max(best, run)
        else:
            run = 0
    return best / below.size


def error_pct(model, lane):
    """Model error against the transistor lane, in percent of the size of the lane's
    figure. A closed lane eye can read zero or below; against zero the error is taken
    in percent of the model's figure."""
    if not (math.isfinite(model) and math.isfinite(lane)):
        raise ValueError(f"cannot compare model {model} with lane {lane}")
    if lane == 0:
        return 0.0 if model == 0 else 100.0
    return 100 * abs(model - lane) / abs(lane)


def plot_bathtub(phases, log10_ber, path, title=None):
    """Bathtub of log10 BER against sampling phase as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=90)
    shown = np.maximum(log10_ber, -40)
    axes.plot(phases, shown, color="tab:blue", lw=1.2)
    axes.axhline(-12, color="tab:red", lw=0.8, ls="--")
    axes.set_ylim(-40, 0.5)
    axes.set_xlim(-0.5, 0.5)
    axes.set_xlabel("sampling phase (UI from the pulse peak)")
    axes.set_ylabel("log10 BER (floor at -40)")
    if title:
        axes.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return path
