"""Statistical eye of the link model with each tap line's edge history, and its vertical
opening, with a fast path over FFE tap weightings."""

import functools
import math

import numpy as np
from scipy.fft import irfft, next_fast_len, rfft
from scipy.special import gammaln, log_ndtr, logsumexp, ndtr, ndtri

from model import link
from model.link import (BIN, EDGES, HISTORIES, NOISE_RMS, PHASES_PER_UI, RJ_RMS, RJ_SPAN,
                        SENSITIVITY, SLOTS, TAPS, Link)

# edges from NEAR_BEFORE slots before the target to NEAR_AFTER after it are summed exactly
# over every pattern of the 11 bits they depend on. Further out an edge lands in the
# step's tail, and on the tt steps (27 main and 12 post units) the mean offsets there
# read as 0.8 mV rms of extra noise against the 5 mV of NOISE_RMS; six before and three
# after would take eight times the patterns to bring that to 0.6 mV
NEAR_BEFORE = 4
NEAR_AFTER = 2
# the best phase's error rate is printed to no more than BER_CAP decades, since rates
# beyond it read the Gaussian tail of a 5 mV noise past 9 sigma, where neither the
# noise nor the model is known
BER_CAP = 20.0
TARGET = -12.0
# the height is searched over HEIGHT_BAND UI either side of the best of ROUGH_STEPS
# phases over the UI, there read with the far bits and noise taken as Gaussian
HEIGHT_BAND = 0.075
ROUGH_STEPS = 50
ROUGH_MARGIN = 1e-3
# reach of the noise kernel in sigma; its tail beyond 12 sigma is under 2e-33
NOISE_SPAN = 12
# slot shift from a line to the bit it carries: pre carries the next bit, post the last
LEAD = {"pre": 1, "main": 0, "post": -1}
# rise and fall of a step must settle to mirror levels within this share
MIRROR = 0.05


def check(model):
    """Refuse a link the statistical eye cannot read."""
    link.check(model)
    period = 2 * model.ui / model.dt
    if not (model.dt > 0 and model.ui > 0 and abs(period - round(period)) < 1e-6):
        raise ValueError("the clock period must be a whole number of grid steps")
    for tap in TAPS:
        rise = float(np.asarray(model.steps[tap]["rise"])[-1])
        fall = float(np.asarray(model.steps[tap]["fall"])[-1])
        if abs(rise + fall) > MIRROR * max(abs(rise), abs(fall), 1e-12):
            raise ValueError(f"{tap}: rise settles at {rise:.4g} V and fall at {fall:.4g} V, "
                             "not mirror levels")


def near_patterns(before=NEAR_BEFORE, after=NEAR_AFTER):
    """Every pattern of the near bits, one row each, bit -before - 3 first."""
    count = before + after + 5
    codes = np.arange(1 << count)
    return ((codes[:, None] >> np.arange(count)) & 1).astype(bool)


class Terms:
    """Each tap line's share of the far-end level at a target bit, by sampling time.

    For a target of slot parity p sampled tau seconds after its slot start, the edge of
    a line at slot k from the target lands at ((p + k) // 2) clock periods less p UI
    plus the offset of its class. Edges in the near window are summed exactly for every
    pattern of the near bits. A far edge takes the mean offset over history of its slot
    parity and direction; with e = +1, -1 or 0 for a rise, fall or none, it adds e times
    the odd part (rise - fall) / 2 of its responses and half their even part
    (rise + fall) / 2, since an edge is there half the time. That is linear in the bits,
    so a bit that touches only far edges adds +/- half its coefficient about a fixed
    mean. Edges older than the longest step add its settled odd part to the line's level.
    """

    def __init__(self, model, before=NEAR_BEFORE, after=NEAR_AFTER):
        check(model)
        self.model = model
        self.before, self.after = before, after
        self.first_bit = -before - 3
        self.target = before + 3
        # zeros of the target first, then ones
        patterns = near_patterns(before, after)
        self.patterns = patterns[np.argsort(patterns[:, self.target], kind="stable")]
        self.steps = {tap: {edge: np.asarray(model.steps[tap][edge], dtype=float)
                            for edge in EDGES} for tap in TAPS}
        length = max(step.size for tap in TAPS for step in self.steps[tap].values())
        reach = length * model.dt / model.ui
        # sampling times from -4 UI to 4 UI past the longest step cover every pulse peak
        self.tau_range = (-4 * model.ui, length * model.dt + 4 * model.ui)
        self.first_slot = min(int(math.floor(-4 - reach)) - 3, -before - 1)
        self.last_slot = max(int(math.ceil(reach + 4)) + 3, after + 1)
        # bit index of every level a line holds, lowest first
        self.bit_low = self.first_slot - 2
        self.bit_high = self.last_slot + 1
        self.settled = {tap: (self.steps[tap]["rise"][-1] - self.steps[tap]["fall"][-1]) / 2
                        for tap in TAPS}
        self.grid = {step.size: np.arange(step.size, dtype=float)
                     for tap in TAPS for step in self.steps[tap].values()}

    def response(self, tap, edge, age):
        step = self.steps[tap][edge]
        return np.interp(age / self.model.dt, self.grid[step.size], step, left=0.0)

    def mean_times(self, tap, parity, slots, edge):
        """Edge times of slots at the mean offset over history of each slot's class."""
        model = self.model
        mean = np.array([np.mean([model.offsets[tap][(slot, edge, history)]
                                  for history in HISTORIES]) for slot in SLOTS])
        base = ((parity + slots) // 2) * 2 * model.ui - parity * model.ui
        return base + mean[(parity + slots) % 2]

    def edge_time(self, tap, parity, k, edge, history):
        model = self.model
        slot = SLOTS[(parity + k) % 2]
        base = ((parity + k) // 2) * 2 * model.ui - parity * model.ui
        return base + model.offsets[tap][(slot, edge, history)]

    def pulses(self):
        """Each tap's response to a lone 1 in an even and an odd slot, less the all-zero
        level, on the dt grid from its slot start. Returns (times, {tap: (2, times)})."""
        low, high = self.tau_range
        times = np.arange(int(math.floor(low / self.model.dt)),
                          int(math.ceil(high / self.model.dt)) + 1) * self.model.dt
        out = {}
        for tap in TAPS:
            rows = []
            for parity in (0, 1):
                # a lone bit raises the line from a held 0 and drops it one slot later
                k = -LEAD[tap]
                rise = self.edge_time(tap, parity, k, "rise", "changed")
                fall = self.edge_time(tap, parity, k + 1, "fall", "held")
                rows.append(self.response(tap, "rise", times - rise)
                            + self.response(tap, "fall", times - fall))
            out[tap] = np.array(rows)
        return times, out

    def evaluate(self, taus):
        """Shares at sampling times taus: {tap: (near, far, const)} for each parity, near
        (taus, patterns) the exact near sum with the far edges' linear part on near bits,
        far (taus, bits) the coefficients of the other bits, each counted as 0 or 1, and
        const (taus,) the far edges' mean even part."""
        taus = np.atleast_1d(np.asarray(taus, dtype=float))
        low, high = self.tau_range
        ui = self.model.ui
        if taus.size == 0 or np.any(taus < low - ui) or np.any(taus > high + ui):
            raise ValueError("sampling times outside the steps' reach")
        bits = self.patterns.astype(float)
        near_slots = range(-self.before, self.after + 1)
        slots = np.arange(self.first_slot, self.last_slot + 1)
        far_edge = (slots < -self.before) | (slots > self.after)
        count = self.bit_high - self.bit_low + 1
        near_bits = np.arange(self.patterns.shape[1]) + self.first_bit - self.bit_low
        out = []
        for parity in (0, 1):
            shares = {}
            for tap in TAPS:
                lead = LEAD[tap]

                # far edges at the mean offset of their direction
                mean = {edge: self.mean_times(tap, parity, slots, edge) for edge in EDGES}
                rise = self.response(tap, "rise", taus[None, :] - mean["rise"][:, None])
                fall = self.response(tap, "fall", taus[None, :] - mean["fall"][:, None])
                odd = np.where(far_edge[:, None], (rise - fall) / 2, 0.0)
                even = np.where(far_edge[:, None], (rise + fall) / 2, 0.0)
                const = even.sum(axis=0) / 2

                # coefficient of each level: its edge in less the next one out
                levels = np.zeros((slots.size + 1, taus.size))
                levels[1:] += odd
                levels[:-1] -= odd
                levels[0] += self.settled[tap]
                far = np.zeros((count, taus.size))
                start = self.first_slot - 1 + lead - self.bit_low
                far[start:start + levels.shape[0]] = levels

                # near edges exactly, by class
                near = bits @ far[near_bits]
                far[near_bits] = 0.0
                for k in near_slots:
                    column = k + lead - self.first_bit
                    level = self.patterns[:, column]
                    last = self.patterns[:, column - 1]
                    before = self.patterns[:, column - 2]
                    for edge, moved in (("rise", level & ~last), ("fall", ~level & last)):
                        for history, wanted in (("held", before == level),
                                                ("changed", before != level)):
                            chosen = moved & wanted
                            if not chosen.any():
                                continue
                            when = self.edge_time(tap, parity, k, edge, history)
                            near[chosen] += self.response(tap, edge, taus - when)
                shares[tap] = (near.T, far.T, const)
            out.append(shares)
        return out


def combine(shares, weights, baseline):
    """Level of each near pattern and far bit coefficients for tap weights, one parity:
    (taus, patterns) volts and (taus, bits) coefficients of bits counted as 0 or 1."""
    near = sum(w * shares[tap][0] for tap, w in zip(TAPS, weights))
    far = sum(w * shares[tap][1] for tap, w in zip(TAPS, weights))
    const = sum(w * shares[tap][2] for tap, w in zip(TAPS, weights)) + baseline
    # a far bit adds half its coefficient about its mean
    const = const + far.sum(axis=1) / 2
    return near + const[:, None], far / 2


def far_density(halves, bin_volts=BIN):
    """Probability of each sum of +/- halves on a bin_volts grid, as link.isi_density.
    Returns (reach in bins, probabilities from -reach to +reach)."""
    steps = np.round(np.abs(np.asarray(halves, dtype=float)) / bin_volts).astype(int)
    return sum_density(steps[steps > 0])


@functools.lru_cache(maxsize=None)
def binomial(count):
    """Chance of each number of heads in count fair tosses."""
    heads = np.arange(count + 1)
    logs = gammaln(count + 1) - gammaln(heads + 1) - gammaln(count - heads + 1)
    return np.exp(logs - count * math.log(2))


def sum_density(steps):
    """Density of the sum of +/- steps (whole bins), as far_density returns it. Equal
    steps are taken together, as one binomial spread."""
    values, counts = np.unique(steps, return_counts=True)
    density = np.ones(1)
    for value, count in zip(values, counts):
        kernel = np.zeros(2 * value * count + 1)
        kernel[::2 * value] = binomial(int(count))
        density = np.convolve(density, kernel)
    return (density.size - 1) // 2, density


def one_error(reach, density, noise, sensitivity, low, high, bin_volts=BIN):
    """Natural log of the chance that a 1 at level j * bin_volts, with the far density
    and Gaussian noise, reads under +sensitivity/2, for j from low to high. Beyond the
    noise kernel's reach the chance is read as its upper bound, the lowest far level's
    noise tail."""
    half = sensitivity / 2
    lowest = int(math.floor((half - NOISE_SPAN * noise) / bin_volts))
    highest = int(math.ceil((half + NOISE_SPAN * noise) / bin_volts))
    kernel = ndtr((half - np.arange(lowest, highest + 1) * bin_volts) / noise)
    reversed_density = density[::-1]
    size = density.size
    convolved = np.convolve(reversed_density, kernel)
    below = np.concatenate(([0.0], np.cumsum(density)))
    j = np.arange(low, high + 1)
    index = j - reach + size - 1 - lowest
    inside = (index >= 0) & (index < convolved.size)
    chance = np.where(inside, convolved[np.clip(index, 0, convolved.size - 1)], 0.0)
    # far levels whose sum with j lies under the kernel read as sure errors
    chance += below[np.clip(lowest - 1 - j + reach + 1, 0, size)]
    with np.errstate(divide="ignore"):
        logs = np.log(chance)
    bound = log_ndtr((half - (j - reach) * bin_volts) / noise)
    return np.where(chance > 0, logs, bound)


def log_errors(ones, zeros, halves, noise, sensitivity):
    """Natural log of the error chance of a 1 and of a 0, each level in ones and zeros
    equally likely, with the far bits' halves and the noise."""
    reach, density = far_density(halves)
    # a 0 at level v errs as a 1 at -v does, since the far sum and the noise are symmetric
    scaled = np.concatenate((ones, -zeros)) / BIN
    low = int(math.floor(scaled.min()))
    high = int(math.ceil(scaled.max())) + 1
    table = one_error(reach, density, noise, sensitivity, low, high)
    logs = np.interp(scaled, np.arange(low, high + 1), table)
    return (logsumexp(logs[:ones.size]) - math.log(ones.size),
            logsumexp(logs[ones.size:]) - math.log(zeros.size))


def centre_of(times, pulses, weights, ui):
    """Pulse peak in UI from the slot start, from the summed even and odd pulses."""
    total = sum(w * pulses[tap] for tap, w in zip(TAPS, weights))
    return times[int(np.argmax(np.abs(total[0] + total[1])))] / ui


def eye_phases(rj, phases_per_ui, ui):
    """Phases over one UI and the jitter's reach past its ends: (phases, shifts, log weights)."""
    if not (phases_per_ui >= 2 and int(phases_per_ui) == phases_per_ui):
        raise ValueError(f"{phases_per_ui} phases per UI")
    phases_per_ui = int(phases_per_ui)
    step = ui / phases_per_ui
    shifts, log_weights = np.zeros(1, dtype=int), np.zeros(1)
    if rj != 0:
        shifts, log_weights = link.jitter_weights(rj, step, RJ_SPAN)
    reach = int(shifts[-1])
    return np.arange(-reach, phases_per_ui + reach) / phases_per_ui - 0.5, shifts, log_weights


def check_levels(noise, sensitivity):
    if not (noise > 0 and math.isfinite(noise)):
        raise ValueError(f"noise {noise} V must be positive")
    if not (sensitivity >= 0 and math.isfinite(sensitivity)):
        raise ValueError(f"sensitivity {sensitivity} V must not be negative")


class Eye:
    """Statistical eye and height of a link's tap shares at tap weights, caching the
    shares by sampling time."""

    def __init__(self, terms):
        self.terms = terms
        self.rows = {}
        self.store = None
        self.times, self.pulses = terms.pulses()

    def shares(self, taus):
        """Shares at taus stacked: per parity {tap: (near, far, const)}."""
        keys = np.round(np.asarray(taus) * 1e15).astype(np.int64)
        missing = sorted({int(key) for key in keys} - self.rows.keys())
        if missing:
            fresh = self.terms.evaluate(np.array(missing) * 1e-15)
            first = len(self.rows)
            needed = first + len(missing)
            # the store grows by doubling, so that a sweep of weightings copies it rarely
            if self.store is None or needed > self.store[0]["main"][0].shape[0]:
                capacity = max(2 * needed, 64)
                grown = [{tap: tuple(np.zeros((capacity,) + part.shape[1:])
                                     for part in fresh[parity][tap]) for tap in TAPS}
                         for parity in (0, 1)]
                if self.store is not None:
                    for parity in (0, 1):
                        for tap in TAPS:
                            for old, new in zip(self.store[parity][tap], grown[parity][tap]):
                                new[:first] = old[:first]
                self.store = grown
            for parity in (0, 1):
                for tap in TAPS:
                    for old, new in zip(self.store[parity][tap], fresh[parity][tap]):
                        old[first:needed] = new
            self.rows.update({key: first + i for i, key in enumerate(missing)})
        index = np.array([self.rows[int(key)] for key in keys])
        return [{tap: tuple(part[index] for part in self.store[parity][tap]) for tap in TAPS}
                for parity in (0, 1)]

    def centre(self, weights):
        return centre_of(self.times, self.pulses, weights, self.terms.model.ui)

    def levels(self, weights, baseline, phases, centre=None):
        """Near levels of ones and zeros and far halves at phases (UI from the peak), each
        parity: [(ones (phases, n), zeros (phases, n), halves (phases, bits))] * 2."""
        ui = self.terms.model.ui
        centre = self.centre(weights) if centre is None else centre
        taus = (centre + np.asarray(phases)) * ui
        half = self.terms.patterns.shape[0] // 2
        out = []
        for shares in self.shares(taus):
            near, halves = combine(shares, weights, baseline)
            out.append((near[:, half:], near[:, :half], halves))
        return out

    def eye(self, weights, baseline, rj, noise, sensitivity, phases_per_ui):
        check_levels(noise, sensitivity)
        phases, shifts, log_weights = eye_phases(rj, phases_per_ui, self.terms.model.ui)
        reach = int(shifts[-1])
        count = phases.size - 2 * reach
        log_ber = np.empty(phases.size)
        both = self.levels(weights, baseline, phases)
        for j in range(phases.size):
            parts = []
            for ones, zeros, halves in both:
                parts += list(log_errors(ones[j], zeros[j], halves[j], noise, sensitivity))
            log_ber[j] = logsumexp(parts) - math.log(4)

        # jitter carries a sample past the UI's ends, so those phases are worked out
        # rather than wrapped round
        spread = np.array([log_ber[reach + shift:reach + shift + count] for shift in shifts])
        log_ber = logsumexp(spread + log_weights[:, None], axis=0)
        return phases[reach:reach + count], log_ber / math.log(10)

    def height(self, weights, baseline, rj, noise, sensitivity, target, band, phases_per_ui):
        check_levels(noise, sensitivity)
        if not (target < 0 and math.isfinite(target)):
            raise ValueError(f"target {target} must be a negative decade")
        if not 0 <= band <= 0.5:
            raise ValueError(f"band {band} UI must lie within half a UI")
        ui = self.terms.model.ui
        grid, shifts, log_weights = eye_phases(rj, phases_per_ui, ui)
        jitter = int(shifts[-1])
        grid = grid[jitter:grid.size - jitter]
        centre = self.centre(weights)
        chance = 10.0 ** target

        # first pass over the whole UI: the lowest 1 and highest 0 less a Gaussian reading
        # of the far bits and the noise at the target rate of the worst pattern
        half = self.terms.patterns.shape[0] // 2
        depth = -ndtri(min(chance * half, 0.5))
        stride = max(phases_per_ui // ROUGH_STEPS, 1)
        rough = np.full(grid[::stride].size, np.inf)
        for ones, zeros, halves in self.levels(weights, baseline, grid[::stride], centre):
            spread = np.sqrt(noise ** 2 + (halves ** 2).sum(axis=1))
            rough = np.minimum(rough, ones.min(axis=1) - zeros.max(axis=1) - 2 * depth * spread)
        # the middle of the run of phases within ROUGH_MARGIN of the best, since a
        # flat-topped eye can peak anywhere across it
        best = int(np.argmax(rough))
        near_best = rough >= rough[best] - ROUGH_MARGIN
        start, stop = best, best
        while start > 0 and near_best[start - 1]:
            start -= 1
        while stop < rough.size - 1 and near_best[stop + 1]:
            stop += 1
        middle = stride * ((start + stop) // 2)
        side = int(round(band * phases_per_ui))
        chosen = np.arange(max(middle - side, 0), min(middle + side, grid.size - 1) + 1)
        count = chosen.size
        step = 1 / phases_per_ui
        phases = grid[chosen[0]] + np.arange(-jitter, count + jitter) * step
        both = self.levels(weights, baseline, phases, centre)

        # far densities of every row, each centred on index 0 of a circular grid
        rows = 2 * phases.size
        steps = np.round(np.abs(np.concatenate((both[0][2], both[1][2]))) / BIN).astype(int)
        densities = [sum_density(row[row > 0]) for row in steps]
        reach = max(r for r, _ in densities)
        margin = int(math.ceil(NOISE_SPAN * noise / BIN)) + 2

        # a 0 is read as a 1 at the mirrored level, since the far sum and the noise are
        # symmetric. The lowest level at a phase without jitter holds a weight of
        # lone * 2 in the mix and reads below itself half the time, so when that beats
        # the target the target is met below it, and a level more than the far reach and
        # the noise span above every such level is left out
        sides = []
        inside = np.r_[jitter:jitter + count, phases.size + jitter:phases.size + jitter + count]
        lone = math.exp(log_weights[jitter]) / (4 * half)
        for part in (0, 1):
            sign = 1 if part == 0 else -1
            levels = sign * np.concatenate((both[0][part], both[1][part])) / BIN
            limit = np.inf
            if chance < lone:
                limit = levels[inside].min(axis=1).max() + reach + margin
            low = int(math.floor(levels.min())) - reach - margin
            top = min(limit, levels.max())
            size = next_fast_len(int(math.ceil(top)) + reach + margin - low + 2, real=True)
            sides.append((levels, low, limit, size))
        size = max(side[3] for side in sides)
        far = np.zeros((rows, size))
        for n, (r, density) in enumerate(densities):
            far[n, :r + 1] = density[r:]
            if r:
                far[n, -r:] = density[:r]
        far_spectrum = rfft(far, axis=1)
        frequency = np.arange(size // 2 + 1) / size
        gauss = np.exp(-2 * (math.pi * frequency * noise / BIN) ** 2)

        edges = []
        every = np.arange(count)
        offsets = (np.arange(rows) * size)[:, None]
        for levels, low, limit, _ in sides:
            # near levels split between their two neighbouring bins
            x = np.where(levels <= limit, levels - low, -1.0)
            whole = np.floor(x).astype(int)
            part = np.where(x >= 0, x - whole, 0.0)
            keep = (x >= 0).ravel()
            index = (offsets + np.maximum(whole, 0)).ravel()[keep]
            hist = (np.bincount(index, (1 - part).ravel()[keep], rows * size)
                    + np.bincount(index + 1, part.ravel()[keep], rows * size))
            product = rfft(hist.reshape(rows, size) / x.shape[1], axis=1) * far_spectrum

            # mix over jitter and parity, then add the noise
            mixed = np.zeros((count, size // 2 + 1), dtype=complex)
            for shift, log_weight in zip(shifts, log_weights):
                j = jitter + shift
                other = phases.size + j
                mixed += (math.exp(log_weight) / 2) * (product[j:j + count]
                                                        + product[other:other + count])
            below = np.cumsum(irfft(mixed * gauss, size, axis=1), axis=1)

            # first bin whose lower tail reaches the target, interpolated in log
            first = np.argmax(below >= chance, axis=1)
            if np.any(below[every, first] < chance) or np.any(first == 0):
                raise ValueError("the error rate never reaches its target inside the grid")
            upper = below[every, first]
            lower = np.maximum(below[every, first - 1], chance * 1e-6)
            fraction = np.log(chance / lower) / np.log(upper / lower)
            edges.append((low + first - 1 + fraction + 0.5) * BIN)
        heights = edges[0] + edges[1] - sensitivity
        best = int(np.argmax(heights))
        return float(heights[best]), float(phases[jitter + best])


def scaled_link(unit, weights):
    """The per-unit link scaled tap by tap, with every line at 1 mirroring every line at 0."""
    weights = check_weights(weights)
    steps = {tap: {edge: w * np.asarray(unit.steps[tap][edge], dtype=float) for edge in EDGES}
             for tap, w in zip(TAPS, weights)}
    return Link(steps=steps, baseline=unit_baseline(unit, weights), offsets=unit.offsets,
                dt=unit.dt, ui=unit.ui)


def unit_baseline(unit, weights):
    return -sum(w * float(np.asarray(unit.steps[tap]["rise"])[-1])
                for tap, w in zip(TAPS, weights)) / 2


def check_weights(weights):
    values = [float(w) for w in weights]
    if len(values) != len(TAPS) or not all(math.isfinite(w) and w >= 0 for w in values):
        raise ValueError(f"tap weights {weights} must be three numbers of units, none negative")
    if not any(values):
        raise ValueError("tap weights are all zero")
    return values


def statistical_eye(model, rj=RJ_RMS, noise=NOISE_RMS, sensitivity=SENSITIVITY,
                    phases_per_ui=PHASES_PER_UI):
    """log10 of the bit error rate over one UI of sampling phase centred on the pulses'
    peak, as the lone-bit sum before it read it, with every tap edge near the target at the
    offset its history gives. A pattern more than NOISE_SPAN sigma clear of the
    threshold is read at its upper bound, so rates far past BER_CAP are only bounds.
    Returns (phase in UI from the peak, log10 BER)."""
    eye = Eye(Terms(model))
    return eye.eye((1.0, 1.0, 1.0), model.baseline, rj, noise, sensitivity, phases_per_ui)


def eye_height(model, rj=RJ_RMS, noise=NOISE_RMS, sensitivity=SENSITIVITY, target=TARGET,
               band=HEIGHT_BAND, phases_per_ui=PHASES_PER_UI):
    """Vertical eye opening in volts at 10**target.

    At each sampling phase the lower 10**target point of the ones (the level a 1 reads
    under with that chance, noise and random jitter included, half the ones in each
    slot parity) less the upper 10**target point of the zeros, less the sensitivity.
    The height is the best of these on the phases_per_ui grid within band UI of the
    phase that a first pass over the whole UI finds best, reading the far bits and the
    noise there as Gaussian. Returns (height, phase in UI from the pulse peak)."""
    eye = Eye(Terms(model))
    return eye.height((1.0, 1.0, 1.0), model.baseline, rj, noise, sensitivity, target, band,
                      phases_per_ui)


def eye_width(model, rj=RJ_RMS, noise=NOISE_RMS, sensitivity=SENSITIVITY, target=TARGET,
              phases_per_ui=PHASES_PER_UI):
    """Span of phases in UI whose error rate is below 10**target."""
    phases, log_ber = statistical_eye(model, rj, noise, sensitivity, phases_per_ui)
    return link.open_width(phases, log_ber, target)


def ber_decades(log10_ber, cap=BER_CAP):
    """Decades below 1 of the best phase's error rate, no more than cap."""
    if not (cap > 0 and math.isfinite(cap)):
        raise ValueError(f"cap {cap} must be a positive number of decades")
    return min(link.ber_decades(log10_ber), float(cap))


def extremes(model, phases_per_ui=PHASES_PER_UI, before=NEAR_BEFORE, after=NEAR_AFTER):
    """Noise-free, jitter-free extremes over both parities at each phase over one UI:
    the lowest 1 and the highest 0. Returns (phase in UI from the peak, lowest 1,
    highest 0) in volts."""
    eye = Eye(Terms(model, before, after))
    phases = np.arange(phases_per_ui) / phases_per_ui - 0.5
    lowest = np.full(phases.size, np.inf)
    highest = np.full(phases.size, -np.inf)
    for ones, zeros, halves in eye.levels((1.0, 1.0, 1.0), model.baseline, phases):
        spread = np.abs(halves).sum(axis=1)
        lowest = np.minimum(lowest, ones.min(axis=1) - spread)
        highest = np.maximum(highest, zeros.max(axis=1) + spread)
    return phases, lowest, highest


class Basis:
    """Eye and height at any tap weighting (Npre, Nmain, Npost) from a per-unit link,
    whose steps are those of one slice unit on each line (pre and post negative, since
    they send inverted data). The scaled link has each tap's steps times its weight and
    the baseline -sum(N * settled step) / 2. Each tap's near sums and far coefficients
    are worked out once for every sampling time a weighting asks for and then kept, so
    a sweep of weightings soon reads them from the store alone."""

    def __init__(self, unit):
        self.unit = unit
        self.core = Eye(Terms(unit))

    def link(self, weights):
        return scaled_link(self.unit, weights)

    def eye(self, weights, rj=RJ_RMS, noise=NOISE_RMS, sensitivity=SENSITIVITY,
            phases_per_ui=PHASES_PER_UI):
        weights = check_weights(weights)
        return self.core.eye(weights, unit_baseline(self.unit, weights), rj, noise,
                             sensitivity, phases_per_ui)

    def eye_height(self, weights, rj=RJ_RMS, noise=NOISE_RMS, sensitivity=SENSITIVITY,
                   target=TARGET, band=HEIGHT_BAND, phases_per_ui=PHASES_PER_UI):
        weights = check_weights(weights)
        return self.core.height(weights, unit_baseline(self.unit, weights), rj, noise,
                                sensitivity, target, band, phases_per_ui)
