"""The lone-bit ISI sum that model.statistical replaced, kept as the reference that shows
what the bit history changes. Every edge takes one offset, the bits' pulses add as
independent terms."""

import math

import numpy as np
from scipy.special import log_ndtr, logsumexp

from model.link import (BIN, EDGES, NOISE_RMS, PHASES_PER_UI, RJ_RMS, SENSITIVITY, TAPS, UI, check,
                        isi_density, jitter_weights, settled_swing, waveform)


def bit_pulses(link, lead=8, span=None):
    """Response to a lone 1 in an even and in an odd slot, less the all-zero level, each
    from its nominal slot start. Returns (time from slot start, even pulse, odd pulse)."""
    check(link)
    length = max(np.asarray(link.steps[tap][edge]).size for tap in TAPS for edge in EDGES)
    span = span or int(math.ceil(length * link.dt / link.ui)) + 4
    pulses = []
    for first in (lead, lead + 1):
        bits = np.zeros(lead + 2 + span, dtype=int)
        bits[first] = 1
        time, volts = waveform(link, bits)
        start = first * link.ui
        pulses.append((time - start, volts - link.baseline))
    time = pulses[0][0]
    odd = np.interp(time, pulses[1][0], pulses[1][1], left=0.0, right=pulses[1][1][-1])
    return time, pulses[0][1], odd


def cursors(time, even, odd, phase, ui=UI, parity=0):
    """Half of the target bit's response and of every other bit's, at the target's sample.

    The target sits in slot 0 (parity 0) or slot 1 (parity 1) and is sampled phase UI
    after its nominal slot start; the bit k slots later answers with the pulse of its
    own parity delayed by k UI. Bits whose pulse is not yet there or is past the
    pulse's end are left out.
    """
    span = time[-1] / ui
    first = -int(math.floor(span - phase))
    last = int(math.ceil(phase - time[0] / ui))
    values = []
    for k in range(first, last + 1):
        if k == 0:
            continue
        pulse = even if (parity + k) % 2 == 0 else odd
        values.append(np.interp((phase - k) * ui, time, pulse, left=0.0, right=0.0) / 2)
    pulse = even if parity == 0 else odd
    main = float(np.interp(phase * ui, time, pulse)) / 2
    return main, np.array(values)


def log_error(main, isi, mid, noise=NOISE_RMS, sensitivity=SENSITIVITY):
    """Natural log of the error probability of a 1 and of a 0 with cursor `main`, the ISI
    density `isi` (volts, probabilities) and the midlevel `mid`. A 1 is missed below
    +sensitivity/2 and a 0 above -sensitivity/2, with Gaussian noise of rms `noise`."""
    volts, probability = isi
    keep = probability > 0
    volts, logp = volts[keep], np.log(probability[keep])
    one = logsumexp(logp + log_ndtr((sensitivity / 2 - (mid + main + volts)) / noise))
    zero = logsumexp(logp + log_ndtr(((mid - main + volts) + sensitivity / 2) / noise))
    return one, zero


def statistical_eye(link, rj=RJ_RMS, noise=NOISE_RMS, sensitivity=SENSITIVITY,
                    phases_per_ui=PHASES_PER_UI):
    """log10 of the bit error rate over one UI of sampling phase centred on the pulses'
    peak (equally likely random bits, half of them in each slot parity), with Gaussian
    random jitter of rms rj on the sampling phase. Returns (phase in UI from the
    peak, log10 BER)."""
    time, even, odd = bit_pulses(link)
    mid = link.baseline + settled_swing(link) / 2
    centre = time[int(np.argmax(np.abs(even + odd)))] / link.ui

    # jitter carries a sample past the UI's ends into the neighbouring bits, so the rate
    # is worked out there as well rather than wrapped round; a sharp crossing then keeps
    # its whole tail
    step = link.ui / phases_per_ui
    shifts, log_weights = np.zeros(1, dtype=int), np.zeros(1)
    if rj != 0:
        shifts, log_weights = jitter_weights(rj, step)
    reach = int(shifts[-1])
    phases = np.arange(-reach, phases_per_ui + reach) / phases_per_ui - 0.5
    log_ber = np.empty(phases.size)
    for j, phase in enumerate(phases):
        parts = []
        for parity in (0, 1):
            main, others = cursors(time, even, odd, centre + phase, link.ui, parity)
            parts += list(log_error(main, isi_density(others), mid, noise, sensitivity))
        log_ber[j] = logsumexp(parts) - math.log(4)

    spread = np.array([log_ber[reach + shift:reach + shift + phases_per_ui] for shift in shifts])
    log_ber = logsumexp(spread + log_weights[:, None], axis=0)
    return phases[reach:reach + phases_per_ui], log_ber / math.log(10)


