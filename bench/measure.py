"""Eye, PRBS and energy measurements of the lane from ngspice waveforms."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

TIE_VOLTS = 1e-6


@dataclass
class Eye:
    errors: int
    bits: int
    height_mv: float
    width_ui: float
    phase_ui: float
    rotation: int
    ui: float
    start: float
    left_ui: float
    right_ui: float
    lowest_one: float
    highest_zero: float
    phases: np.ndarray = field(repr=False)
    heights: np.ndarray = field(repr=False)
    phase_errors: np.ndarray = field(repr=False)
    trace_phase: np.ndarray = field(repr=False)
    traces: np.ndarray = field(repr=False)

    @property
    def sample_time(self):
        """Time of the first compared sample (slot 1 at the best phase)."""
        return self.start + (1 + self.phase_ui) * self.ui


@dataclass
class Energy:
    total_pj: float
    supply_pj: dict
    total_mw: float
    supply_mw: dict


def _checked_axis(time, values, window, what):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError(f"{what}: time axis needs at least two points")
    if values.shape != time.shape:
        raise ValueError(f"{what}: {values.shape} values against {time.shape} times")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError(f"{what}: data is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{what}: time does not increase")
    start, stop = window
    if not stop > start:
        raise ValueError(f"{what}: empty window {window}")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"{what}: window {window} outside data "
                         f"{time[0]:.4g} to {time[-1]:.4g}")
    return time, values


def _longest_run(flags):
    count = flags.size
    if flags.all():
        return (count - 1) // 2
    first = int(np.argmin(flags))
    best_start, best_length = 0, 0
    length = 0
    for step in range(1, count + 1):
        index = (first + step) % count
        if flags[index]:
            length += 1
            if length > best_length:
                best_start, best_length = (index - length + 1) % count, length
        else:
            length = 0
    return (best_start + (best_length - 1) // 2) % count


def measure_eye(time, diff, ui, window, sent, phases_per_ui=64):
    """Eye and PRBS check of v(rxp)-v(rxn) over a window against a periodic sent sequence.

    Slot k is sampled at start + (k + phase)*ui. Slots 1 to n-2 of the n whole
    UIs in the window are compared, so that the width search can move one UI
    either way and stay inside the window. Slot k is compared with
    sent[(k + rotation) % period], with the fewest mismatches deciding (the
    lowest rotation on a tie), and no polarity flip is tried.

    Heights within 1 uV of the largest count as tied. The best phase is then the
    middle of the longest circular run of tied phases (the earlier of two
    middles), and among runs of equal length the first one met going up from
    the lowest untied phase. The width ends, left_ui and right_ui in UI from the
    window start, are interpolated linearly between grid phases.
    """
    time, diff = _checked_axis(time, diff, window, "eye")
    sent = np.asarray(sent, dtype=int)
    if sent.ndim != 1 or np.any((sent != 0) & (sent != 1)):
        raise ValueError("sent bits must be a 0/1 sequence")
    if not 0 < sent.sum() < sent.size:
        raise ValueError("sent bits need both ones and zeros")
    if not ui > 0 or phases_per_ui < 4:
        raise ValueError("bad unit interval or phase grid")
    start, stop = window
    slots = int(np.floor((stop - start) / ui + 1e-9))
    if slots < 18:
        raise ValueError(f"window holds {slots} UI, too few to align")
    period = sent.size
    count = slots - 2
    grid = phases_per_ui

    # samples on a phase grid from -1 to 2 UI
    slot = np.arange(1, slots - 1)
    phase = np.arange(-grid, 2 * grid) / grid
    times = start + (slot[None, :] + phase[:, None]) * ui
    samples = np.interp(times, time, diff)

    # alignment and height at each phase of the central UI
    expected = sent[(slot[None, :] + np.arange(period)[:, None]) % period]
    central = samples[grid:2 * grid]
    expected_ones = expected == 1
    rotations = np.empty(grid, dtype=int)
    phase_errors = np.empty(grid, dtype=int)
    heights = np.empty(grid)
    for j in range(grid):
        mismatches = ((central[j] > 0)[None, :] != expected_ones).sum(axis=1)
        rotations[j] = np.argmin(mismatches)
        phase_errors[j] = mismatches[rotations[j]]
        ones = expected_ones[rotations[j]]
        heights[j] = central[j][ones].min() - central[j][~ones].max()

    # best phase and its alignment
    best = _longest_run(heights >= heights.max() - TIE_VOLTS)
    rotation = int(rotations[best])
    reference = expected_ones[rotation]
    at_best = central[best]

    # zero-threshold margin on the extended grid at the best alignment
    margin = np.minimum(np.where(reference, samples, np.inf).min(axis=1),
                        -np.where(reference, -np.inf, samples).max(axis=1))
    centre = grid + best
    if margin[centre] > 0:
        closed = np.flatnonzero(margin <= 0)
        left = closed[closed < centre].max()
        right = closed[closed > centre].min()
        left_ui = phase[left] + (phase[left + 1] - phase[left]) * (
            -margin[left] / (margin[left + 1] - margin[left]))
        right_ui = phase[right - 1] + (phase[right] - phase[right - 1]) * (
            margin[right - 1] / (margin[right - 1] - margin[right]))
    else:
        left_ui = right_ui = phase[centre]

    # folded traces, two UI centred on the best phase
    best_ui = best / grid
    trace_phase = np.linspace(-1.0, 1.0, 2 * grid + 1)
    trace_times = start + (slot[:, None] + best_ui + trace_phase[None, :]) * ui
    traces = np.interp(trace_times, time, diff)

    return Eye(errors=int(phase_errors[best]), bits=count,
               height_mv=float(heights[best]) * 1e3,
               width_ui=float(right_ui - left_ui), phase_ui=best_ui,
               rotation=rotation, ui=ui, start=start,
               left_ui=float(left_ui), right_ui=float(right_ui),
               lowest_one=float(at_best[reference].min()),
               highest_zero=float(at_best[~reference].max()),
               phases=phase[grid:2 * grid], heights=heights,
               phase_errors=phase_errors, trace_phase=trace_phase, traces=traces)


def crossings(time, values, level, rising):
    """Times where the waveform crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise ValueError("time and values must be equal vectors of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("waveform is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    above = values > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (t1 - t0) * (level - v0) / (v1 - v0)


def crossing_edges(time, values, level):
    """Every crossing of level in time order, and whether each one rises."""
    rises = crossings(time, values, level, True)
    falls = crossings(time, values, level, False)
    edges = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
    order = np.argsort(edges, kind="stable")
    return edges[order], rising[order]


def crossing_skew(time, diff, ui, window, least=4):
    """Mean time of the zero crossings of diff that rise in the window less that of the
    falling ones, each taken within the UI around the mean of all crossings; positive when
    rising edges cross late. Returns the skew in seconds and the counts of rising and
    falling crossings, of which each must be at least least."""
    time, diff = _checked_axis(time, diff, window, "crossing skew")
    if not ui > 0:
        raise ValueError("bad unit interval")
    inside = (time >= window[0]) & (time <= window[1])
    edges, rising = crossing_edges(time[inside], diff[inside], 0.0)
    if rising.sum() < least or (~rising).sum() < least:
        raise ValueError(f"{rising.sum()} rising and {(~rising).sum()} falling crossings, "
                         f"at least {least} of each are needed")

    # phase in the UI, then offsets from the circular mean of every crossing
    phase = np.mod(edges, ui)
    centre = np.angle(np.mean(np.exp(2j * np.pi * phase / ui))) / (2 * np.pi) * ui
    offset = np.mod(phase - centre + ui / 2, ui) - ui / 2
    skew = float(offset[rising].mean() - offset[~rising].mean())
    return skew, int(rising.sum()), int((~rising).sum())


def step_cuts(time, ratio=0.3):
    """Times at which a simulator's own time axis takes a step shorter than ratio times
    the step before it, as it does after a rejected time point or a failed Newton solve.
    The axis must be the simulator's accepted points, not a resampled one."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 3:
        raise ValueError("a time axis of three or more points is needed")
    if not np.all(np.isfinite(time)):
        raise ValueError("time is not finite")
    steps = np.diff(time)
    if np.any(steps <= 0):
        raise ValueError("time does not increase")
    if not 0 < ratio < 1:
        raise ValueError(f"ratio {ratio} is not between 0 and 1")
    return time[1:-1][steps[1:] < ratio * steps[:-1]]


def busiest_phase(times, edges, period, width, resolution=5e-12):
    """Where times gather after a periodic reference: each time's phase after the latest
    edge before it, modulo period, and the window of width (wrapping round the period)
    that holds the most of them. Times before the first edge are left out. Returns the
    window's start after the edge and its share of the times counted."""
    times = np.asarray(times, dtype=float)
    edges = np.sort(np.asarray(edges, dtype=float))
    if edges.size == 0:
        raise ValueError("no reference edges")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(edges))):
        raise ValueError("times or edges are not finite")
    if not 0 < width < period:
        raise ValueError(f"window of {width} s does not fit a {period} s period")
    last = np.searchsorted(edges, times, side="right") - 1
    counted = last >= 0
    if not counted.any():
        raise ValueError("no time follows a reference edge")
    phase = np.mod(times[counted] - edges[last[counted]], period)
    starts = np.arange(0.0, period, resolution)
    inside = np.mod(phase[None, :] - starts[:, None], period) < width
    counts = inside.sum(axis=1)
    best = int(np.argmax(counts))
    return float(starts[best]), float(counts[best] / phase.size)


def common_mode_pp(time, vp, vn, window):
    """Peak-to-peak of the pads' common mode, (vp + vn) / 2, over the window."""
    time, vp = _checked_axis(time, vp, window, "common mode, p pad")
    _, vn = _checked_axis(time, vn, window, "common mode, n pad")
    inside = (time >= window[0]) & (time <= window[1])
    if inside.sum() < 2:
        raise ValueError("common mode: fewer than two points in the window")
    common = (vp[inside] + vn[inside]) / 2
    return float(common.max() - common.min())


def pad_capacitance(frequency, impedance, at):
    """Capacitance of a pad from its impedance to ground, Im(1/Z) / (2 pi f), at one
    frequency inside the sweep (linear in log f between the points either side)."""
    f = np.asarray(frequency, dtype=float)
    z = np.asarray(impedance, dtype=complex)
    if f.ndim != 1 or f.size < 2 or z.shape != f.shape:
        raise ValueError(f"pad capacitance: {z.shape} impedances against {f.shape} frequencies")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(z))) or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("pad capacitance: frequencies or impedances not usable")
    if not f[0] * (1 - 1e-6) <= at <= f[-1] * (1 + 1e-6):
        raise ValueError(f"pad capacitance: {at:.4g} Hz outside the sweep {f[0]:.4g} to {f[-1]:.4g} Hz")
    if np.any(z == 0):
        raise ValueError("pad capacitance: zero impedance")
    susceptance = (1 / z).imag / (2 * np.pi * f)
    value = float(np.interp(np.log(at), np.log(f), susceptance))
    if not value > 0:
        raise ValueError(f"pad capacitance: {value:.4g} F, the pad does not look capacitive")
    return value


def energy_pj_per_bit(time, currents, voltages, window, bit_rate):
    """Average power of each supply over the window, as pJ per bit.

    ngspice gives a source's current as negative while it delivers power, so
    the power of a supply is -v*i. A supply that absorbs power on average is
    refused, since that is a sign or wiring error.
    """
    if set(currents) != set(voltages) or not currents:
        raise ValueError(f"currents {sorted(currents)} and voltages "
                         f"{sorted(voltages)} name different supplies")
    if not bit_rate > 0:
        raise ValueError("bit rate must be positive")
    start, stop = window
    supply_mw, supply_pj = {}, {}
    for name, current in currents.items():
        t, i = _checked_axis(time, current, window, f"supply {name}")
        v = np.broadcast_to(np.asarray(voltages[name], dtype=float), t.shape)
        if not np.all(np.isfinite(v)):
            raise ValueError(f"supply {name}: voltage is not finite")

        # clip to the window, ends by interpolation
        tw = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
        pw = -np.interp(tw, t, v * i)
        power = float(np.sum((pw[1:] + pw[:-1]) * np.diff(tw)) / 2 / (stop - start))
        if power < 0:
            raise ValueError(f"supply {name} absorbs {-power * 1e3:.3g} mW on average")
        supply_mw[name] = power * 1e3
        supply_pj[name] = power / bit_rate * 1e12
    return Energy(total_pj=sum(supply_pj.values()), supply_pj=supply_pj,
                  total_mw=sum(supply_mw.values()), supply_mw=supply_mw)


def high_fraction(time, values, level, start, stop):
    """Share of start to stop that a piecewise-linear waveform spends above level.

    Over one whole period this is the duty at that level, and it stays defined, at 0 or
    1, when the clock has stopped.
    """
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    if time.size < 2 or time.shape != values.shape:
        raise ValueError("time and values must be equal vectors of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))) or np.any(np.diff(time) <= 0):
        raise ValueError("the waveform is not finite or its time does not increase")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    above = np.interp(points, time, values) - level
    a, b = above[:-1], above[1:]
    share = np.where(a > 0, 1.0, 0.0)
    crossing = (a > 0) != (b > 0)
    part = a[crossing] / (a[crossing] - b[crossing])
    share[crossing] = np.where(a[crossing] > 0, part, 1 - part)
    return float(np.sum(share * np.diff(points)) / (stop - start))


def clock_duties(time, waves, level, start, period, periods):
    """Duty of each clock at level over whole periods from start, and the name of the one
    furthest from 50%; waves maps names to waveforms on one time axis."""
    if not waves:
        raise ValueError("no clock to measure")
    if int(periods) != periods or periods < 1 or not period > 0:
        raise ValueError(f"{periods} periods of {period} s is no window")
    stop = start + periods * period
    duties = {name: high_fraction(time, wave, level, start, stop) for name, wave in waves.items()}
    for name, duty in duties.items():
        if not 0 < duty < 1:
            raise ValueError(f"{name} stood still from {start:.4g} to {stop:.4g} s")
    return duties, furthest_from_half(duties)


def furthest_from_half(duties):
    """Name of the duty (a fraction) furthest from one half; the first of a tie."""
    if not duties:
        raise ValueError("no duty to compare")
    for name, duty in duties.items():
        if not 0 <= duty <= 1:
            raise ValueError(f"{name}: duty {duty} is not a fraction")
    return max(duties, key=lambda name: abs(duties[name] - 0.5))


def read_wrdata(path, names, window=None):
    """Read an ngspice wrdata file of (time, value) column pairs, one pair per name.

    The file must be written without wr_vecnames and wr_singlescale. ngspice can write
    the stop time twice, so a last row at the time of the row before it is dropped;
    any other time that does not increase is refused.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no wrdata file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise ValueError(f"{path}:{number}: not numeric: {line.strip()[:60]!r}") from None
        if len(row) != 2 * len(names):
            raise ValueError(f"{path}:{number}: {len(row)} columns, expected "
                             f"{2 * len(names)} for {len(names)} vectors")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no data")

    data = np.array(rows)
    if data.shape[0] > 2 and data[-1, 0] == data[-2, 0]:
        data = data[:-1]
    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]):
        raise ValueError(f"{path}: vectors are on different time axes")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: data is not finite")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase")
    if window is not None and (window[0] < time[0] or window[1] > time[-1]):
        raise ValueError(f"{path}: window {window} outside data "
                         f"{time[0]:.4g} to {time[-1]:.4g}")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def plot_eye(eye, path, title=None):
    """Folded eye as a small PNG with the best phase, height and width marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=90)
    # opaque traces without antialiasing keep the PNG's palette, and so its size, small
    axes.plot(eye.trace_phase, 1e3 * eye.traces.T, color="#7aa6d6", lw=0.6, antialiased=False)

    # best phase, height and width marks
    axes.axvline(0.0, color="tab:red", lw=0.8)
    axes.annotate("", xy=(0.0, 1e3 * eye.lowest_one), xytext=(0.0, 1e3 * eye.highest_zero),
                  arrowprops=dict(arrowstyle="<->", color="tab:red", lw=1.2))
    left = eye.left_ui - eye.phase_ui
    right = eye.right_ui - eye.phase_ui
    axes.annotate("", xy=(left, 0.0), xytext=(right, 0.0),
                  arrowprops=dict(arrowstyle="<->", color="tab:green", lw=1.2))
    axes.text(0.02, 0.97, f"height {eye.height_mv:.1f} mV\nwidth {eye.width_ui:.3f} UI\n"
              f"errors {eye.errors} of {eye.bits}", transform=axes.transAxes,
              va="top", fontsize=8, bbox=dict(facecolor="white", edgecolor="none", alpha=0.8))

    axes.set_xlim(-1.0, 1.0)
    axes.set_xlabel("UI from best phase")
    axes.set_ylabel("v(rxp)-v(rxn) (mV)")
    if title:
        axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > 100_000:
        raise RuntimeError(f"eye plot {path} is {size} bytes")
    return path
