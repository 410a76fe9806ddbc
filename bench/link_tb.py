"""Block runs for the link model: tap step responses through pads and channel, and the
edge times of the three tap lines from the clock path and tree."""

import itertools
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bench import clock_tb, driver_tb, gen_driver, kit, measure, prbs, sources
from model import link

ROOT = kit.ROOT
UI = 400e-12
PERIOD = 2 * UI
TAPS = gen_driver.TAPS

# step runs: the stepped tap rises and holds while the far end settles; the far end
# answers CHANNEL_DELAY after a tap line edge at the earliest
STEP_START = 1.0e-9
STEP_EDGE = 50e-12
# the channel's slow term (about 10 ns) leaves about 1 mV of a 1.2 V step at the end
STEP_LENGTH = 55e-9
CHANNEL_DELAY = 4.5e-9
BASELINE = 0.5e-9
BASELINE_DRIFT = 2e-3
ZERO_OPTIONS = ".options klu method=gear"
STILL_NODES = ("txp", "txn", "pre", "main", "post")
STILL_MARGIN = 0.05
IC_PREFIXES = ("xdrv.", "xtaps.")
IC_NODES = ("pre", "main", "post", "txp", "txn")
CHANNEL = ROOT / "spice" / "twinax.spice"
RX_TERM = ROOT / "spice" / "rx_term.spice"
SYMMETRY = 0.05
END_GUARD = link.TAIL_GUARD

PRBS_SEED = sources.PRBS_SEED

# timing run: PRBS7 through the clock path, tree, retimer and final muxes; the tap
# lines carry data from about 8.5 ns. Each tap line has eight classes of edge (slot,
# direction, history). From the lane's seed the last class shows twice only by 41 ns;
# from state 0x4F every class shows twice on every line inside the window by 23.5 ns
# at tt and ss and by 25.7 ns at ff, where the first edges come before 10 ns, so the
# run stops at 26 ns instead of 40 and measures the same classes. The ff margin is
# 0.3 ns: a class left with one edge is still measured, and one left with none is
# taken from the other slot (edge_offsets)
TIMING_SEED = 0x4F
TIMING_WORDS = 4
TIMING_STOP = 26.0e-9
TIMING_WINDOWS = ((10.0e-9, 26.0e-9),)
HISTORIES = ("held", "changed")
EDGE_SPREAD = 8e-12
# the final mux clock pins, inside the clock_ffe level
CLOCK_PIN = "xcore.clk"


@dataclass
class Step:
    """Far-end differential response of one tap line going 0 to 1, from the line's 50%
    crossing, less the level with every line at 0, and the fit of its tail."""
    tap: str
    tau: np.ndarray
    volts: np.ndarray
    baseline: float
    tail: link.Tail

    @property
    def final(self):
        return self.tail.final


def supplies(vdd):
    return [f"vdrv vdrv 0 {vdd}", "vss vss 0 0", f"vfar vfar 0 {vdd}", "rfar vfar 0 1k"]


def static_lines(taps, zpu, zpd):
    """Rail of every select and code line for the slices' taps and the found codes."""
    rails = {}
    for s, tap in enumerate(taps):
        for b, candidate in enumerate(TAPS):
            rails[f"sel{s}_{b}"] = "vdrv" if tap == candidate else "vss"
            rails[f"selb{s}_{b}"] = "vss" if tap == candidate else "vdrv"
    for name, level in gen_driver.code_levels(zpu, zpd, 1.0).items():
        rails[name] = "vdrv" if level else "vss"
    return rails


def step_deck(model_lines, vdd, tap, taps, zpu, zpd, initial=None, channel=CHANNEL):
    """One tap line rises through its final mux; the others stay at 0. With no tap the
    lines stay at 0: without initial conditions the deck finds the operating point, whose
    node voltages (initial, .ic lines) then start each step run, and with them it is the
    still run, which starts from that point under the step runs' own options."""
    stop = STEP_START + STEP_LENGTH
    title = f"steps of the {tap} tap" if tap else "every tap line at 0"
    lines = [f"* {title} through pads and channel"] + list(model_lines)
    lines += kit.level_includes("taps", "driver")
    lines += [f".include {channel}", f".include {RX_TERM}"]
    lines += [""] + supplies(vdd)

    # a clock held high makes each final mux pass its a input; both inputs of a mux
    # are tied, so the line follows its source whatever the clock
    lines += ["", "* tap lines through the lane's final muxes and their wires",
              f"vclk clk 0 {vdd}", "vclkb clkb 0 0"]
    for name in TAPS:
        if name == tap:
            lines.append(f"v{name} {name}_src 0 pwl(0 0 {STEP_START} 0 "
                         f"{STEP_START + STEP_EDGE} {vdd})")
        else:
            lines.append(f"v{name} {name}_src 0 0")
        lines.append(f"r{name} {name}_src {name}_in 1k")
    inputs = " ".join(f"{name}_in {name}_in" for name in TAPS)
    lines.append(f"xtaps {inputs} clk clkb pre main post vdrv vss taps")

    rails = static_lines(taps, zpu, zpd)
    words = ["pre", "main", "post"]
    words += [rails[n] for n in gen_driver.select_lines() + gen_driver.code_lines()]
    lines += ["", "* driver, channel, far-end pads and receiver"]
    lines += gen_driver.wrap(words + ["txp", "txn", "vdrv", "vss", "driver"], "xdrv", 14)
    lines += ["xchannel txp txn rxp rxn twinax",
              "xpadp rxp vfar 0 pad_esd",
              "xpadn rxn vfar 0 pad_esd",
              "xrx rxp rxn rx_term"]

    # under KLU with bypass the operating point at ff settled with each final mux's
    # local select inverters near mid-rail and the far end near 0 V, and bypass held
    # that state through the transient. Without bypass the point is true, so it is
    # found once that way and imposed on each step run as initial conditions
    if not tap and not initial:
        lines += ["", ZERO_OPTIONS, ".control", "set num_threads=1", "op",
                  "print all > nodes.txt", ".endc", ".end"]
        return "\n".join(lines) + "\n"
    lines += ["", kit.TRAN_OPTIONS] + list(initial)
    if not tap:
        probes = " ".join(f"v({node})" for node in STILL_NODES)
        lines += [".control", "set num_threads=1",
                  f"save v(rxp) v(rxn) {probes}", f"tran 2p {stop} 0 20p",
                  f"wrdata still.txt v(rxp)-v(rxn) {probes}", ".endc", ".end"]
        return "\n".join(lines) + "\n"
    lines += [".control", "set num_threads=1",
              f"save v(rxp) v(rxn) v({tap})", f"tran 2p {stop} 0 20p",
              f"wrdata step.txt v(rxp)-v(rxn) v({tap})", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def initial_conditions(path, vdd):
    """.ic lines of the driver's and tap lines' nodes from an operating point printed
    with 'print all', refusing a point with a node beyond the rails.

    The channel's nodes are left free: its inductors and T lines are shorts at DC, and
    nine digits of two node voltages across one drive amperes through it.
    """
    driver_tb.point_level(path, vdd)
    lines = []
    for line in Path(path).read_text().splitlines():
        name, _, value = line.partition(" = ")
        name = name.strip()
        if name in IC_NODES or name.startswith(IC_PREFIXES):
            lines.append(f".ic v({name})={float(value):.9g}")
    if not lines:
        raise RuntimeError(f"{path}: no node voltages")
    return lines


def still_figures(time, columns, vdd, margin=STILL_MARGIN):
    """Far end of the still run and its drift over the step runs' length after STEP_START,
    refusing a run with a saved node beyond the rails."""
    for node in STILL_NODES:
        wave = np.asarray(columns[node], dtype=float)
        if wave.min() < -margin or wave.max() > vdd + margin:
            raise RuntimeError(f"still run: {node} spans {wave.min():.3f} to {wave.max():.3f} V, "
                               f"beyond the rails")
    far = np.asarray(columns["far"], dtype=float)
    end = STEP_START + STEP_LENGTH - END_GUARD
    if time[0] > STEP_START or time[-1] < end:
        raise RuntimeError("still run: the data does not cover the step runs' span")
    drift = float(np.interp(end, time, far) - np.interp(STEP_START, time, far))
    return far, drift


def step_response(time, far, line, vdd, tap="main", still=None):
    """The far end's response from the tap line's one rising crossing of vdd/2, less the
    level held over BASELINE before it, and the fit of its tail. still, the far end of the
    still run on the same time axis, takes the start's own drift out."""
    if still is not None:
        still = np.asarray(still, dtype=float)
        if still.shape != np.shape(far) or not np.all(np.isfinite(still)):
            raise ValueError(f"{tap}: the still run's far end does not match the step run")
    rises = measure.crossings(time, line, vdd / 2, True)
    falls = measure.crossings(time, line, vdd / 2, False)
    if rises.size != 1 or falls.size != 0:
        raise ValueError(f"{tap} tap line: {rises.size} rising and {falls.size} falling "
                         "crossings, expected one rising")
    start = rises[0]
    if still is not None:
        far = np.asarray(far, dtype=float) - (still - np.interp(start, time, still))
    if start - BASELINE < time[0]:
        raise ValueError(f"{tap} tap line crosses before {BASELINE * 1e9:g} ns of baseline")
    held = (time >= start - BASELINE) & (time <= start)
    if np.count_nonzero(held) < 3:
        raise ValueError(f"{tap}: too few samples before the step")
    if np.ptp(far[held]) > BASELINE_DRIFT:
        raise ValueError(f"{tap}: the far end moves {np.ptp(far[held]) * 1e3:.1f} mV before the "
                         "step, so the run did not start from an operating point")
    baseline = float(np.mean(far[held]))
    after = time > start
    tau = np.concatenate(([0.0], time[after] - start))
    volts = np.concatenate(([np.interp(start, time, far)], far[after])) - baseline
    if tau[-1] < 3 * CHANNEL_DELAY:
        raise ValueError(f"{tap}: the run ends {tau[-1] * 1e9:.2f} ns after the step")
    try:
        tail = link.fit_tail(tau, volts)
    except ValueError as error:
        raise ValueError(f"{tap}: {error}") from None
    if abs(tail.final) < 1e-3:
        raise ValueError(f"{tap}: no step reached the far end")
    return Step(tap=tap, tau=tau, volts=volts, baseline=baseline, tail=tail)


def driven_taps(taps):
    """The taps that hold a slice in the slice map taps."""
    return [tap for tap in TAPS if tap in taps]


def steps(folder, model_lines, vdd, taps, zpu, zpd, channel=CHANNEL):
    """Step responses of each tap that holds a slice at the slice map and codes through a
    channel netlist, each less the still run, the still run's drift in volts, and the CPU
    seconds of the runs. A tap line with no slice reaches the far end only through
    coupling (0.4 mV at tt), too small for a tail fit, so it is not run."""
    folder = Path(folder)
    _, cpu = kit.counted_run(step_deck(model_lines, vdd, None, taps, zpu, zpd, channel=channel),
                             folder / "zero", "zero")
    initial = initial_conditions(folder / "zero" / "nodes.txt", vdd)

    # every line held at 0 from the same point and under the same options as the steps;
    # the four runs share only that point, so they run side by side
    runs = {"still": (step_deck(model_lines, vdd, None, taps, zpu, zpd, initial, channel),
                      "still")}
    runs |= {tap: (step_deck(model_lines, vdd, tap, taps, zpu, zpd, initial, channel), "step")
             for tap in driven_taps(taps)}
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        jobs = {key: pool.submit(kit.counted_run, text, folder / key, name)
                for key, (text, name) in runs.items()}
        cpu += sum(job.result()[1] for job in jobs.values())
    still_time, still_columns = measure.read_wrdata(folder / "still" / "still.txt",
                                                    ["far"] + list(STILL_NODES))
    still_far, drift = still_figures(still_time, still_columns, vdd)

    out = {}
    for tap in driven_taps(taps):
        time, columns = measure.read_wrdata(folder / tap / "step.txt", ["far", "line"])
        still = np.interp(time, still_time, still_far)
        out[tap] = step_response(time, columns["far"], columns["line"], vdd, tap, still)
    return out, drift, cpu


def timing_deck(model_lines, vdd, dcc, edge, arrival):
    """Clock path, tree, retimer and final muxes of the lane, with PRBS7 words changing
    arrival after each ck156 rising edge from the first one at edge, and the driver's tap
    buffers as the tap lines' load."""
    lines = ["* tap line edges from the clock path, tree and final muxes"] + list(model_lines)
    lines += kit.level_includes(*clock_tb.levels(tree=True))
    lines += ["", "* supplies"] + [f"{supply} {supply} 0 {vdd}" for supply in clock_tb.SUPPLIES]
    lines += ["vss vss 0 0", ""]
    words = prbs.words16(prbs.prbs7(16 * TIMING_WORDS, TIMING_SEED))
    # the edge is the lane's, found under its 20 ps step limit; under this run's 5 ps
    # limit ck156 rises 20 to 28 ps earlier, so d lands that much later against it,
    # still far from the 16:8 latches' close
    lines += sources.serialiser_sources(vdd, words, edge, arrival)
    lines += ["", "* dcc code lines"] + clock_tb.code_sources([(0, dcc)], vdd)

    lines += ["", "* clock path, retimer, final muxes and duty detector"] + clock_tb.CORE
    # the slices' select inputs behind the tap buffers are left off
    lines += ["", "* tap line loads"] + clock_tb.TAP_LOADS
    lines += ["", "* serialiser tree"] + clock_tb.TREE

    probes = [CLOCK_PIN] + list(TAPS)
    lines += ["", kit.TRAN_OPTIONS, ".control", "set num_threads=1",
              "save " + " ".join(f"v({p})" for p in probes),
              f"tran 2p {TIMING_STOP} 0 5p",
              "wrdata timing.txt " + " ".join(f"v({p})" for p in probes),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def edge_offsets(time, clk, lines, vdd, windows=TIMING_WINDOWS, spread=EDGE_SPREAD):
    """Each tap line's crossing of vdd/2 after the latest clk rising edge, by slot, edge
    and history.

    A crossing that follows a clk rising edge more closely than a falling one starts an
    even slot (the one passed while clk is high), else an odd slot. Its history is
    'held' when the line stood at its new level two slots before (the mux input it
    now passes kept its level since it was last passed), read 1.5 UI before the
    crossing, else 'changed'. The result maps tap to {(slot, edge, history): seconds},
    each the mean over the windows, of crossings spread over no more than `spread`.

    A short PRBS7 run can leave a class of a line without a crossing. Both inputs of a
    final mux are the same branch, so such a class takes its slot's offset at the
    other history plus the difference that history makes to the same edge in the
    other slot; with that missing too it fails.
    """
    rises = measure.crossings(time, clk, vdd / 2, True)
    falls = measure.crossings(time, clk, vdd / 2, False)
    out = {}
    for tap, values in lines.items():
        found = {key: [] for key in itertools.product(("even", "odd"), ("rise", "fall"), HISTORIES)}
        for edge, rising in (("rise", True), ("fall", False)):
            for t in measure.crossings(time, values, vdd / 2, rising):
                if not any(a <= t <= b for a, b in windows):
                    continue
                last_rise = rises[rises < t]
                last_fall = falls[falls < t]
                if last_rise.size == 0 or last_fall.size == 0:
                    raise ValueError(f"{tap}: a crossing at {t:.4g} s before the clock runs")
                if t - 1.5 * UI < time[0]:
                    raise ValueError(f"{tap}: a crossing at {t:.4g} s without two slots before it")
                slot = "even" if last_rise[-1] > last_fall[-1] else "odd"
                before = np.interp(t - 1.5 * UI, time, values) > vdd / 2
                history = "held" if before == rising else "changed"
                found[(slot, edge, history)].append(t - last_rise[-1])
        out[tap] = {}
        for key, offsets in found.items():
            if not offsets:
                continue
            if np.ptp(offsets) > spread:
                raise ValueError(f"{tap}: {' '.join(key)} offsets spread over "
                                 f"{np.ptp(offsets) * 1e12:.1f} ps")
            out[tap][key] = float(np.mean(offsets))
        for slot, edge, history in found:
            if (slot, edge, history) in out[tap]:
                continue
            other = "odd" if slot == "even" else "even"
            flipped = "changed" if history == "held" else "held"
            needed = [(slot, edge, flipped), (other, edge, history), (other, edge, flipped)]
            if not all(key in out[tap] for key in needed):
                raise ValueError(f"{tap}: no {edge} crossing in {slot} slots with the input "
                                 f"{history}, and nothing to take it from")
            out[tap][(slot, edge, history)] = (out[tap][needed[0]] + out[tap][needed[1]]
                                               - out[tap][needed[2]])
    return out


def slot_levels(time, clk, line, vdd, offsets):
    """Level of a tap line in each slot from the first clk rising edge, read half a UI
    after the line's mean edge offset for the slot's parity, and the clk rising edges."""
    rises = measure.crossings(time, clk, vdd / 2, True)
    if rises.size < 2:
        raise ValueError("clk rises fewer than twice")
    mean = {slot: np.mean([value for (parity, _, _), value in offsets.items() if parity == slot])
            for slot in ("even", "odd")}
    reads = np.column_stack((rises + mean["even"], rises + mean["odd"])).ravel() + UI / 2
    reads = reads[reads <= time[-1]]
    return rises, (np.interp(reads, time, line) > vdd / 2).astype(int)


def data_start(time, clk, line, vdd, offsets, words, least=16):
    """Slot and clk rising edge at which word 1 starts on the main line of a timing run,
    whose word 0 stood from the start.

    The slots are read from the first clk rising edge, slot 2k even after rise k. Word 1
    must match at exactly one slot over at least `least` bits, up to the run's end or the
    words' end. Returns (slot, edge time).
    """
    rises, levels = slot_levels(time, clk, line, vdd, offsets)
    sent = np.array([(word >> bit) & 1 for word in words[1:] for bit in range(16)])
    found = []
    for slot in range(levels.size - least + 1):
        count = min(sent.size, levels.size - slot)
        if np.array_equal(levels[slot:slot + count], sent[:count]):
            found.append(slot)
    if len(found) != 1:
        raise ValueError(f"word 1 found on the main line at {len(found)} slots, not one: {found}")
    return found[0], float(rises[found[0] // 2])


def timing(folder, model_lines, vdd, dcc, edge, arrival):
    """Edge offsets of the three tap lines at a DCC code, where the lane's data starts
    (data_start) and the run's CPU seconds."""
    folder = Path(folder)
    _, cpu = kit.counted_run(timing_deck(model_lines, vdd, dcc, edge, arrival), folder, "timing")
    time, columns = measure.read_wrdata(folder / "timing.txt", ["clk"] + list(TAPS))
    offsets = edge_offsets(time, columns["clk"], {tap: columns[tap] for tap in TAPS}, vdd)
    words = prbs.words16(prbs.prbs7(16 * TIMING_WORDS, TIMING_SEED))
    start = data_start(time, columns["clk"], columns["main"], vdd, offsets["main"], words)
    return offsets, start, cpu


def measure_link(folder, model_lines, vdd, taps, codes, edge, arrival):
    """The link model's transistor figures at one corner: each tap's far-end step at the
    slice map and ZCAL codes, and the tap lines' edge offsets at the DCC code, with the
    words arrival after each ck156 rising edge from the lane's first one at edge.

    A falling line is taken to answer with the mirror of its rise. Both pads carry the
    same slices with opposite data, so the differential rise and fall differ only
    through the pads' P/N skew: in a rise-and-fall run of the main tap at ss the
    mirrored fall was within 8.6 mV of the rise. Returns the model.link.Link, the CPU
    seconds of the block runs, which run side by side, the still run's drift, each
    tap's tail fit and the start of the lane's data (data_start). A tap with no slice
    answers with nothing and has no tail fit.
    """
    folder = Path(folder)

    # the timing run shares nothing with the step runs, so it runs beside them
    with ThreadPoolExecutor(max_workers=1) as pool:
        timed = pool.submit(timing, folder / "timing", model_lines, vdd, codes["dcc"], edge,
                            arrival)
        responses, drift, steps_cpu = steps(folder / "steps", model_lines, vdd, taps,
                                            codes["zpu"], codes["zpd"])
        offsets, start, timing_cpu = timed.result()
    baselines = [step.baseline for step in responses.values()]
    if np.ptp(baselines) > 1e-3:
        raise RuntimeError(f"the all-zero level differs between the step runs: {baselines}")
    shapes = {tap: {"rise": link.extended_step(step.tau, step.volts, step.tail)}
              for tap, step in responses.items()}
    length = max(shape["rise"].size for shape in shapes.values())
    for tap in TAPS:
        rise = shapes.setdefault(tap, {"rise": np.zeros(length)})["rise"]
        shapes[tap]["fall"] = -rise

    # every line at 1 mirrors every line at 0
    swing = sum(step.final for step in responses.values())
    if abs(swing + 2 * np.mean(baselines)) > SYMMETRY * abs(swing):
        raise RuntimeError(f"every line at 0 gives {np.mean(baselines):.4f} V and a swing of "
                           f"{swing:.4f} V to every line at 1, not its mirror image")
    return (link.Link(steps=shapes, baseline=float(np.mean(baselines)), offsets=offsets),
            timing_cpu + steps_cpu, drift, {tap: step.tail for tap, step in responses.items()},
            start)


def timing_figures(offsets, ui=UI):
    """Length of the even slot in UI, the spread of the three taps at one class, and the
    delay that a changed mux input adds, from edge offsets."""
    even = np.mean([offsets[tap][("odd", edge, history)] - offsets[tap][("even", edge, history)]
                    for tap in TAPS for edge in ("rise", "fall") for history in HISTORIES])
    late = np.mean([offsets[tap][(slot, edge, "changed")] - offsets[tap][(slot, edge, "held")]
                    for tap in TAPS for slot in ("even", "odd") for edge in ("rise", "fall")])
    skew = max(np.ptp([offsets[tap][key] for tap in TAPS]) for key in offsets["main"])
    return {"even_slot_ui": float(even / ui), "tap_skew_ps": float(skew * 1e12),
            "changed_input_ps": float(late * 1e12)}
