"""Serialiser tree and FFE retimer at one corner: PRBS7 through tree16 and clock_ffe, with stage margins,
and the 16:8 input latch's capture of d.

python3 bench/tree_tb.py [CORNER] [--words N] [--capture]
"""

import argparse
import resource
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import clock_tb, kit, measure, prbs, sources  # noqa: E402

ROOT = kit.ROOT
SPICE = ROOT / "spice"

UI = 400e-12
PERIOD = 2 * UI
WORD_PERIOD = sources.WORD_PERIOD
# the rising edges into the final stage do not depend on the duty code
DCC_CODE = 64
# the tree deck keeps ngspice's default options, with its 10 ps step as the step limit.
# ck156 rises 28 ps later at tt under the lane's options and 20 ps limit, so the tree's
# edge run takes the tree deck's own settings
TREE_STEP = 10e-12

# nets inside the lane's clock_ffe level
CLK = "xcore.clk"
CLKB = "xcore.clkb"
CKR = "xcore.ckr"
# bench clock rising edge to clk rising edge at tt
CLOCK_PATH = 155e-12

# input latches sample on the falling edge of their local clock, which is the falling
# edge of the stage clock at 16:8 and 8:4 and the rising edge at 4:2 and the retimer
STAGES = [
    # name, latch clock net, closing edge, bit of the data it samples, data nets
    ("16:8", "xtree.ck156_latch", "fall", 16 * UI, ["d0", "d8"]),
    ("8:4", "xtree.ck312_latch", "fall", 8 * UI, ["xtree.ya0", "xtree.ya1"]),
    ("4:2", "xtree.ck625b_latch", "fall", 4 * UI, ["xtree.yb0", "xtree.yb1"]),
    ("retimer", "xcore.xffe.xretimer.clkb_latch", "fall", 2 * UI, ["even", "odd"]),
]

# stage clock pin that selects, mux output, and the stage clock pin and output of
# each latch feeding it. Both delays run from the pins of tree16 and ffe, so the local
# clock buffers between a pin and its cells count in them.
MUXES = [
    ("16:8", "ck156b", "xtree.ya0", [("ck156", "xtree.a0_a"), ("ck156b", "xtree.a0_b")]),
    ("8:4", "ck312b", "xtree.yb0", [("ck312", "xtree.b0_a"), ("ck312b", "xtree.b0_b")]),
    ("4:2", "ck625", "even", [("ck625b", "xtree.c0_a"), ("ck625", "xtree.c0_b")]),
    ("final", CLK, "main", [(CLKB, "xcore.xffe.main_a"), (CLK, "xcore.xffe.main_b")]),
]


HALF_PERIOD = {"16:8": 8 * UI, "8:4": 4 * UI, "4:2": 2 * UI, "final": UI}


def parts(levels):
    """Leaf cells and then levels under the levels named, in the order they are included."""
    leaves, names = [], []
    for level in levels:
        below, cells = kit.level_parts(level)
        leaves += [cell for cell in cells if cell not in leaves]
        names += [name for name in below if name not in names]
    return tuple(leaves + names)


# the driver's tap buffers are the tap lines' load, as in the lane
TREE_LEVELS = ("clock_ffe", "tree16", "tap_buffers")
RETIMER_LEVELS = ("clock_ffe", "tap_buffers")
TREE_INCLUDES = parts(TREE_LEVELS)
RETIMER_INCLUDES = parts(RETIMER_LEVELS)


def clock_inputs(vdd):
    """Bench clock, with the dividers held in reset."""
    return f"""vck ck_src 0 pulse(0 {vdd} 0 60p 60p {PERIOD / 2 - 60e-12:.4e} {PERIOD})
rck ck_src ck_in 50
vrst rst_src 0 {vdd}
rrst rst_src rst 200
"""


def core():
    """Clock path, retimer, final muxes and duty detector of the lane at duty code DCC_CODE."""
    code = " ".join("vdd" if (DCC_CODE >> bit) & 1 else "vss" for bit in range(7))
    return (f"xcore ck_in rst {code} even odd pre main post\n"
            "+ ck625 ck625b ck312 ck312b ck156 ck156b ck78 dcc_cmp vdd vdd vdd vdd vss clock_ffe\n")


def tap_buffers():
    """The driver's tap splitters and their wires; the slices behind them are left off."""
    return "xtaps pre main post pre_t pre_c main_t main_c post_t post_c vdd vss tap_buffers\n"


def includes(names):
    return "\n".join(f".include {SPICE / name}.spice" for name in names)


def retimer_deck(corner, folder, bits, data_delay=240e-12, offset=CLOCK_PATH):
    """Retimer and final muxes on the lane's clock path, with even and odd from PWL sources.

    The retimer runs inside clock_ffe, which holds the clk and clkb wires and the duty
    detector on them. The tree is left off and the dividers are held in reset, so ck625
    to ck78 stand still and the duty comparator is not strobed. even and odd come from
    500 ohm sources and change together data_delay after each clk rising edge, which
    comes offset after the bench clock's (CLOCK_PATH holds at tt only).
    """
    header, c = kit.header(corner)
    vdd = c["vdd"]
    edge = 40e-12
    pairs = len(bits) // 2
    stop = offset + (pairs + 1) * PERIOD
    streams = []
    for name, first in (("even", 0), ("odd", 1)):
        pts = [(0.0, bits[first])]
        for k in range(1, pairs):
            t = offset + k * PERIOD + data_delay
            pts += [(t, bits[2 * (k - 1) + first]), (t + edge, bits[2 * k + first])]
        pwl = " ".join(f"{t:.4e} {vdd if b else 0}" for t, b in pts)
        streams.append(f"v{name} {name}_src 0 pwl({pwl})")
        streams.append(f"r{name} {name}_src {name} 500")
    nodes = [CLK, CLKB, "even", "odd", "pre", "main", "post"]
    nodes += [f"xcore.xffe.{tap}_{side}" for tap in ("pre", "main", "post") for side in "ab"]
    deck = f"""ffe retimer and final muxes on the lane's clock path, {corner}
{header}
{includes(RETIMER_INCLUDES)}

vvdd vdd 0 {vdd}
vvss vss 0 0

{clock_inputs(vdd)}
{chr(10).join(streams)}
{core()}
{tap_buffers()}
{kit.TRAN_OPTIONS}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {" ".join(f"v({n})" for n in nodes)}
option numdgt=7
tran 5p {stop:.4e}
wrdata waves.txt {" ".join(f"v({n})" for n in nodes)}
.endc
.end
"""
    return deck, dict(vdd=vdd, nodes=nodes, bits=list(bits), offset=offset, stop=stop)


def slot_check(t, v, starts, level, swing):
    """Count slots whose output crosses level more than once or strays toward the old bit.

    starts are the expected transition times (one UI apart); each slot is read from a
    quarter UI before its start to a quarter UI before the next. A slot that keeps its
    bit must stay beyond 80% of the swing, and one that changes must cross level once.
    Returns (bad slots, list of slot values decided at mid-slot).
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    bad = 0
    values = []
    for a in starts:
        b = a + 3 * UI / 4
        if b > t[-1]:
            break
        inside = (t >= a - UI / 4) & (t <= b)
        seg = v[inside]
        if len(seg) < 2:
            raise ValueError("slot without samples")
        now = int(np.interp(a + UI / 2, t, v) > level)
        before = int(np.interp(a - UI / 2, t, v) > level)
        values.append(now)
        count = len(crossings(t[inside], seg, level))
        if now != before:
            bad += count != 1
        else:
            low, high = level - 0.3 * swing, level + 0.3 * swing
            bad += bool(seg.min() < high) if now else bool(seg.max() > low)
    return bad, values


def probe_nodes():
    nodes = [CKR, CLK, CLKB, "ck625", "ck625b", "ck312", "ck312b", "ck156", "ck156b",
             "rst", "pre", "main", "post", "even", "odd"]
    for _, clock, _, _, data in STAGES:
        nodes += [clock] + data
    for _, sel, out, latches in MUXES:
        nodes += [sel, out]
        for ck, q in latches:
            nodes += [ck, q]
    seen = []
    for n in nodes:
        if n not in seen:
            seen.append(n)
    return seen


def build_deck(corner, words, edge, arrival):
    """The tree deck on the lane's bench clock, divider reset and word lines, the words
    changing arrival after each ck156 rising edge from the first one at edge."""
    header, c = kit.header(corner)
    vdd = c["vdd"]
    bits = prbs.prbs7(16 * words)
    stop = edge + words * WORD_PERIOD + 2e-9
    nodes = probe_nodes()
    inputs = sources.bench_clock(vdd) + sources.divider_reset(vdd)
    deck = f"""tree16 and ffe on the lane's clock path, {corner}
{header}
{includes(TREE_INCLUDES)}

vvdd vdd 0 {vdd}
vvss vss 0 0

{chr(10).join(inputs)}
{chr(10).join(sources.word_lines(vdd, prbs.words16(bits), edge, arrival))}
{core()}
xtree d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ ck156 ck156b ck312 ck312b ck625 ck625b even odd vdd vss tree16
{tap_buffers()}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {" ".join(f"v({n})" for n in nodes)}
option numdgt=7
tran {TREE_STEP * 1e12:g}p {stop:.4e}
wrdata waves.txt {" ".join(f"v({n})" for n in nodes)}
.endc
.end
"""
    return deck, dict(vdd=vdd, bits=bits, nodes=nodes, stop=stop, edge=edge, arrival=arrival)


def load_waves(path, nodes):
    """Columns of a wrdata file by node name."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise RuntimeError(f"no waveform data in {path}")
    names = lines[0].split()
    data = np.loadtxt(lines[1:])
    if data.ndim != 2 or data.shape[1] != len(names):
        raise RuntimeError(f"garbled waveform file {path}")
    # ngspice can write the stop time twice
    if data[-1, 0] == data[-2, 0]:
        data = data[:-1]
    out = {"time": data[:, 0]}
    for n in nodes:
        key = f"v({n})"
        if key not in names:
            raise RuntimeError(f"{key} missing from {path}")
        out[n] = data[:, names.index(key)]
    return out


def crossings(t, v, level, kind="both"):
    """Times where v crosses level, linearly interpolated; kind rise, fall or both."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    if len(t) != len(v) or len(t) < 2:
        raise ValueError("time and value lengths differ or are too short")
    above = v > 0
    idx = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[idx + 1]
    if kind == "rise":
        idx = idx[rising]
    elif kind == "fall":
        idx = idx[~rising]
    elif kind != "both":
        raise ValueError(kind)
    frac = v[idx] / (v[idx] - v[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def sampling_margin(transitions, samples, bit):
    """Smallest distance from a data transition to a sampling edge, as a fraction of the bit.

    Returns (margin, side): side is "setup" when the nearest transition comes before the edge.
    """
    transitions = np.sort(np.asarray(transitions, float))
    samples = np.sort(np.asarray(samples, float))
    if len(transitions) == 0 or len(samples) == 0:
        raise ValueError("no transitions or no sampling edges")
    worst, side = np.inf, None
    for s in samples:
        before = transitions[transitions <= s]
        after = transitions[transitions > s]
        if len(before) and s - before[-1] < worst:
            worst, side = s - before[-1], "setup"
        if len(after) and after[0] - s < worst:
            worst, side = after[0] - s, "hold"
    if not np.isfinite(worst):
        raise ValueError("no transition near any sampling edge")
    return worst / bit, side


def clock_to_output(open_edges, out_edges, window):
    """Delays from a latch's opening edge to each output change within window of it.

    Changes released by late data count too, since they come no earlier than the
    clock-released ones, so the smallest value is the latch's clock-to-output delay.
    """
    open_edges = np.sort(np.asarray(open_edges, float))
    delays = []
    for t in np.sort(np.asarray(out_edges, float)):
        opened = open_edges[open_edges <= t]
        if len(opened) and t - opened[-1] < window:
            delays.append(t - opened[-1])
    return np.array(delays)


def select_to_output(select_edges, out_edges, window):
    """Delays from the last select edge to each output change within window of it."""
    select_edges = np.sort(np.asarray(select_edges, float))
    delays = []
    for t in np.sort(np.asarray(out_edges, float)):
        prior = select_edges[select_edges <= t]
        if len(prior) and t - prior[-1] < window:
            delays.append(t - prior[-1])
    return np.array(delays)


def decide(t, v, clock_edges, delay, level):
    """Bit values at mid-UI: each clock edge plus the output delay plus half a UI."""
    at = np.asarray(clock_edges, float) + delay + UI / 2
    at = at[at < t[-1]]
    return (np.interp(at, t, v) > level).astype(int), at


def align(received, sent, minimum=None):
    """Best cyclic shift of the sent PRBS against the received bits; returns (shift, errors).

    received[j] is compared with sent[(j + shift) % len(sent)]. At least minimum bits
    (one sent period unless given) must be there.
    """
    received = np.asarray(received, int)
    sent = np.asarray(sent, int)
    if len(received) < (len(sent) if minimum is None else minimum):
        raise ValueError("too few bits received")
    best = None
    for shift in range(len(sent)):
        ref = np.resize(np.roll(sent, -shift), len(received))
        errors = int(np.sum(ref != received))
        if best is None or errors < best[1]:
            best = (shift, errors)
    return best


def clock_phase(reference_rises, clock_rises, period):
    """Median delay from each reference rising edge to the next clock rising edge, in [0, period)."""
    reference_rises = np.sort(np.asarray(reference_rises, float))
    clock_rises = np.sort(np.asarray(clock_rises, float))
    delays = []
    for r in reference_rises:
        later = clock_rises[(clock_rises >= r) & (clock_rises < r + period)]
        if len(later):
            delays.append(later[0] - r)
    if not delays:
        raise ValueError("no clock edge within a period of any reference edge")
    return float(np.median(delays))


def analyse_timing(waves, info, settle):
    """Sampling margins, mux and latch delays and the ckr to clk phase after settle."""
    half = info["vdd"] / 2
    t = waves["time"]
    keep = t >= settle

    def edges(node, kind="both"):
        return crossings(t[keep], waves[node][keep], half, kind)

    out = {}
    for name, clock, edge, bit, data in STAGES:
        trans = np.concatenate([edges(n) for n in data])
        out[f"sample_{name}"] = sampling_margin(trans, edges(clock, edge), bit)

    for name, sel, y, latches in MUXES:
        window = HALF_PERIOD[name]
        tsq = select_to_output(edges(sel), edges(y), window)
        tcq = np.concatenate([clock_to_output(edges(ck, "rise"), edges(q), window)
                              for ck, q in latches])
        if not len(tsq) or not len(tcq):
            raise RuntimeError(f"{name}: no select or clock-to-output events")
        out[f"mux_{name}"] = (tsq.max(), tcq.min())

    out["ckr_to_clk"] = clock_phase(edges(CKR, "rise"), edges(CLK, "rise"), PERIOD)
    return out


def analyse(waves, info, settle):
    """Margins, delays and error count from one run; settle is the start of the checked span."""
    half = info["vdd"] / 2
    t = waves["time"]
    keep = t >= settle
    tk = t[keep]

    def edges(node, kind="both"):
        return crossings(tk, waves[node][keep], half, kind)

    out = analyse_timing(waves, info, settle)

    # main bits, read at mid-UI from every clk edge
    clk_edges = edges(CLK)
    delay = float(np.median(select_to_output(clk_edges, edges("main"), UI)))
    received, _ = decide(tk, waves["main"][keep], clk_edges, delay, half)
    sent = np.array(info["bits"][:prbs.PERIOD])
    shift, errors = align(received, sent)
    out["bits"] = len(received)
    out["errors"] = errors
    out["shift"] = shift

    # pre leads main by one UI and post trails it
    for tap in ("pre", "post"):
        rx, _ = decide(tk, waves[tap][keep], clk_edges, delay, half)
        tap_shift, tap_errors = align(rx, sent)
        out[f"{tap}_lag"] = (shift - tap_shift) % prbs.PERIOD
        out[f"{tap}_errors"] = tap_errors

    out["tap_skew"] = max(abs(np.median(select_to_output(clk_edges, edges(tap), UI)) - delay)
                          for tap in ("pre", "post"))

    # every change of d0 and d8 in the run, against the ck156 rising edge before it
    out["d_arrival"] = sources.d_arrival(t, waves["ck156"], {n: waves[n] for n in ("d0", "d8")},
                                         info["vdd"], info["arrival"])
    return out


SAMPLE_LIMIT = 0.25
GLITCH_LIMIT = 20e-12
SKEW_LIMIT = 0.03 * UI
# d's window is set against the ck156 port, not launched by a slower clock of the tree,
# and capture() judges it, so the 25% rule holds at the tree's own boundaries alone
SAMPLED_STAGES = ("8:4", "4:2", "retimer")


def misses(res):
    """Figures of one run that miss the plan's limits, as readable lines; empty when all meet."""
    found = []
    for name in SAMPLED_STAGES:
        margin, side = res[f"sample_{name}"]
        if not margin >= SAMPLE_LIMIT:
            found.append(f"{name}: sampled {margin:.3f} of a bit from a transition ({side})")
    for name, _, _, _ in MUXES:
        tsq, tcq = res[f"mux_{name}"]
        if not tcq - tsq >= GLITCH_LIMIT:
            found.append(f"{name}: latch {tcq * 1e12:.1f} ps against select {tsq * 1e12:.1f} ps")
    if not res["tap_skew"] <= SKEW_LIMIT:
        found.append(f"tap skew {res['tap_skew'] * 1e12:.1f} ps")
    if res["bits"] < prbs.PERIOD:
        found.append(f"only {res['bits']} bits compared")
    for key in ("errors", "pre_errors", "post_errors"):
        if res[key] != 0:
            found.append(f"{key.replace('_', ' ')}: {res[key]}")
    if (-res["pre_lag"]) % prbs.PERIOD != 1 or res["post_lag"] != 1:
        found.append("taps not one UI apart")
    return found


def arrival_misses(res):
    """A line when d's changes in the tree run stand off the window edge that the run took
    by more than sources.ARRIVAL_TOLERANCE, as when the edge run and the tree disagree."""
    off = res["d_arrival"] - res["arrival"]
    if abs(off) <= sources.ARRIVAL_TOLERANCE:
        return []
    return [f"d changes {res['d_arrival'] * 1e9:.4f} ns after ck156 rises, {off * 1e12:+.1f} ps "
            f"off the window's {res['arrival'] * 1e9:g} ns"]


def report(corner, res, cpu):
    lines = []
    for name, _, _, _, _ in STAGES:
        m, side = res[f"sample_{name}"]
        lines.append(f"sample_margin_{name.replace(':', '_')} = {m:.3f}  ({side})")
    for name, _, _, _ in MUXES:
        tsq, tcq = res[f"mux_{name}"]
        lines.append(f"tsq_{name.replace(':', '_')} = {tsq * 1e12:.1f}  (ps)")
        lines.append(f"tcq_{name.replace(':', '_')} = {tcq * 1e12:.1f}  (ps)")
        lines.append(f"glitch_margin_{name.replace(':', '_')} = {(tcq - tsq) * 1e12:.1f}  (ps)")
    lines.append(f"ckr_to_clk = {res['ckr_to_clk'] * 1e12:.1f}  (ps, modulo the clock period)")
    lines.append(f"tap_skew = {res['tap_skew'] / UI:.4f}  (UI)")
    lines.append(f"pre_lead = {(-res['pre_lag']) % prbs.PERIOD}  (UI)")
    lines.append(f"post_lag = {res['post_lag']}  (UI)")
    lines.append(f"pre_errors = {res['pre_errors']}")
    lines.append(f"post_errors = {res['post_errors']}")
    lines.append(f"prbs_bits = {res['bits']}")
    lines.append(f"prbs_errors = {res['errors']}")
    lines.append(f"ck156_edge_ns = {res['edge'] * 1e9:.4f}")
    lines.append(f"d_window_edge_ns = {res['arrival'] * 1e9:g}")
    lines.append(f"d_arrival_ns = {res['d_arrival'] * 1e9:.4f}  (worst of d0 and d8)")
    lines.append(f"cpu_seconds = {cpu:.0f}")
    lines.append(f"edge_cpu_seconds = {res['edge_cpu']:.0f}")
    print(f"* {corner}")
    print("\n".join(lines))
    for line in misses(res) + arrival_misses(res):
        print(f"miss: {line}")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(corner, words, folder, edge, arrival):
    """Run the tree deck in its folder; returns (waves, info, CPU seconds)."""
    folder = Path(folder)
    deck, info = build_deck(corner, words, edge, arrival)
    before = children_cpu()
    kit.run(deck, folder, "tree_tb")
    cpu = children_cpu() - before
    return load_waves(folder / "waves.txt", info["nodes"]), info, cpu


def run(corner="tt", words=14, folder=None):
    """The tree deck in a fresh folder at the edge run's first ck156 edge at the corner."""
    folder = Path(folder or ROOT / "build" / "tree" / f"tb_{corner}")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    before = children_cpu()
    edge = clock_tb.ck156_edge(folder / "edge", corner=corner, options=None, max_step=TREE_STEP)
    edge_cpu = children_cpu() - before
    arrival = sources.arrival(kit.corner_settings(corner)["process"])
    waves, info, cpu = simulate(corner, words, folder, edge, arrival)
    res = analyse(waves, info, edge + 3 * WORD_PERIOD)
    res.update(edge=edge, arrival=arrival, edge_cpu=edge_cpu)
    return res, cpu


# capture of d0 by its 16:8 input latch on tree16 alone, the port's clocks replayed
# from the edge run around its first ck156 falling edge
CAPTURE_INCLUDES = parts(("tree16",))
CAPTURE_PROBES = ("ck156", "xtree.ck156_latch", "d0", "xtree.a0_a")
CAPTURE_FALL = 0.8e-9
CAPTURE_SPAN = 0.6e-9
CAPTURE_STOP = CAPTURE_FALL + 1.2e-9
CAPTURE_READ = CAPTURE_STOP - 0.1e-9
CAPTURE_BRACKET = (-0.4e-9, 0.3e-9)
CAPTURE_RESOLUTION = 5e-12
CAPTURE_MAX_STEP = 2e-12
CAPTURE_EDGE_STEP = 5e-12
# a latch output within this share of vdd of the new level has taken it
TAKEN_SHARE = 0.2


def replay(time, wave, centre, at, span=CAPTURE_SPAN):
    """PWL text of a waveform from centre - span to centre + span, moved so that centre
    falls at at, holding its first value before and its last after."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    inside = (time >= centre - span) & (time <= centre + span)
    if np.count_nonzero(inside) < 4 or at - span <= 0:
        raise ValueError("too few samples to replay, or a replay that starts before time 0")
    points = [(0.0, wave[inside][0])] + list(zip(time[inside] - centre + at, wave[inside]))
    pairs = [f"{t:.6e} {v:.5f}" for t, v in points]
    rows = [" ".join(pairs[k:k + 4]) for k in range(0, len(pairs), 4)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def capture_deck(corner, clocks, change, rising):
    """tree16 alone with ck156 and ck156b from PWL text, the slower clocks held, and d0
    from 100 ohm changing with its midpoint at change."""
    header, c = kit.header(corner)
    vdd = c["vdd"]
    old, new = (0, vdd) if rising else (vdd, 0)
    edge = sources.EDGE
    probes = " ".join(f"v({n})" for n in CAPTURE_PROBES)
    lines = [f"* 16:8 input latch taking d0 near the ck156 port's falling edge, {corner}", header,
             includes(CAPTURE_INCLUDES), "",
             f"vvdd vdd 0 {vdd}", "vvss vss 0 0", "",
             "* ck156 and ck156b as the lane's port sees them",
             f"vck156 ck156 0 {clocks['ck156']}", f"vck156b ck156b 0 {clocks['ck156b']}",
             "vck312 ck312 0 0", f"vck312b ck312b 0 {vdd}", "vck625 ck625 0 0",
             f"vck625b ck625b 0 {vdd}", "",
             "* d0 from 100 ohm with the word lines' edge, the other lines low",
             f"vd0 dsrc0 0 pwl(0 {old} {change - edge / 2:.6e} {old} {change + edge / 2:.6e} {new})",
             "rd0 dsrc0 d0 100",
             "xtree d0 " + " ".join(["vss"] * 15),
             "+ ck156 ck156b ck312 ck312b ck625 ck625b even odd vdd vss tree16", "",
             ".options method=gear", ".control", "set num_threads=1", f"save {probes}",
             f"tran 1p {CAPTURE_STOP:.4e} 0 {CAPTURE_MAX_STEP:.3g}",
             f"wrdata capture.txt {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n", vdd


def latch_took(q, rising, vdd, share=TAKEN_SHARE):
    """Whether a latch output read after its close stands at the new level of a d that
    rose or fell; an output between the rails has not taken it."""
    if not np.isfinite(q):
        raise ValueError(f"latch output {q}")
    return bool(q > (1 - share) * vdd) if rising else bool(q < share * vdd)


def capture_trial(time, waves, vdd, rising):
    """ck_rx delay, d0's change against the ck156 port's falling edge and whether the
    latch took it, from one capture run."""
    found = {}
    for name, node, direction in (("port", "ck156", False), ("latch", "xtree.ck156_latch", False),
                                  ("change", "d0", rising)):
        edges = measure.crossings(time, waves[node], vdd / 2, direction)
        if edges.size != 1:
            raise ValueError(f"{node} crosses vdd/2 {edges.size} times the way it should once")
        found[name] = edges[0]
    if time[-1] < CAPTURE_READ:
        raise ValueError(f"the capture run ends at {time[-1]:.4g} s, before its read")
    q = float(np.interp(CAPTURE_READ, time, waves["xtree.a0_a"]))
    return {"ck_rx": found["latch"] - found["port"], "change": found["change"] - found["port"],
            "taken": latch_took(q, rising, vdd)}


def latest_taken(trial, early, late, resolution=CAPTURE_RESOLUTION):
    """Bisection between a change that trial takes and a later one that it refuses, until
    they stand resolution apart; returns the results of those two trials."""
    taken, refused = trial(early), trial(late)
    if not taken["taken"] or refused["taken"]:
        raise ValueError(f"the latch does not take the change at {early:.4g} s and refuse the "
                         f"one at {late:.4g} s")
    while late - early > resolution:
        middle = (early + late) / 2
        result = trial(middle)
        if result["taken"]:
            early, taken = middle, result
        else:
            late, refused = middle, result
    return taken, refused


def capture_limits(taken, half_period=WORD_PERIOD / 2):
    """From the latest taken trial of each d direction: the larger ck_rx delay, the earlier
    capture limit, the latch's setup and the latest arrival that the plan's rule allows."""
    if not taken:
        raise ValueError("no capture trials")
    ck_rx = max(result["ck_rx"] for result in taken.values())
    capture = min(result["change"] for result in taken.values())
    setup = ck_rx - capture
    return {"ck_rx": ck_rx, "capture": capture, "setup": setup,
            "latest_allowed": half_period - ck_rx - setup,
            **{f"capture_{name}": result["change"] for name, result in taken.items()}}


def capture(corner, folder=None):
    """The 16:8 input latch's ck_rx delay, capture limit and setup at a corner, and the
    latest d arrival they allow."""
    folder = Path(folder or ROOT / "build" / "tree" / f"capture_{corner}")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    before = children_cpu()
    time, waves, vdd = clock_tb.edge_run(folder / "edge", corner=corner, max_step=CAPTURE_EDGE_STEP)
    rise = clock_tb.steady_edge(time, waves["ck156"], vdd)
    falls = measure.crossings(time, waves["ck156"], vdd / 2, False)
    falls = falls[falls > rise]
    if falls.size == 0:
        raise ValueError("ck156 does not fall after its first rising edge")
    clocks = {name: replay(time, waves[name], falls[0], CAPTURE_FALL) for name in clock_tb.EDGE_CLOCKS}

    def trial(direction, change):
        rising = direction == "rise"
        run_folder = folder / f"{direction}_{(change - CAPTURE_FALL) * 1e12:+.2f}ps"
        text, vdd = capture_deck(corner, clocks, change, rising)
        kit.run(text, run_folder, "capture")
        t, columns = measure.read_wrdata(run_folder / "capture.txt", list(CAPTURE_PROBES))
        return capture_trial(t, columns, vdd, rising)

    def search(direction):
        early, late = (CAPTURE_FALL + offset for offset in CAPTURE_BRACKET)
        return latest_taken(lambda change: trial(direction, change), early, late)[0]

    with ThreadPoolExecutor(max_workers=2) as pool:
        taken = dict(zip(("rise", "fall"), pool.map(search, ("rise", "fall"))))
    figures = capture_limits(taken)
    figures.update(ck156_high=falls[0] - rise, cpu=children_cpu() - before)
    return figures


def capture_report(corner, figures, window):
    print(f"* {corner}, 16:8 input latch")
    print(f"ck_rx_delay_ps = {figures['ck_rx'] * 1e12:.1f}")
    for name in ("rise", "fall"):
        print(f"capture_limit_{name}_ps = {figures[f'capture_{name}'] * 1e12:.1f}")
    print(f"capture_limit_ps = {figures['capture'] * 1e12:.1f}")
    print(f"latch_setup_ps = {figures['setup'] * 1e12:.1f}")
    print(f"d_latest_allowed_ns = {figures['latest_allowed'] * 1e9:.4f}")
    print(f"d_latest_ns = {window.latest * 1e9:g}")
    print(f"ck156_high_ns = {figures['ck156_high'] * 1e9:.4f}")
    print(f"capture_cpu_seconds = {figures['cpu']:.0f}")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("corner", nargs="?", default="tt", choices=sorted(kit.CORNERS) + sorted(kit.CROSSINGS))
    ap.add_argument("--words", type=int, default=14)
    ap.add_argument("--capture", action="store_true",
                    help="the 16:8 input latch's capture of d instead of the tree run")
    a = ap.parse_args()
    if a.capture:
        window = sources.read_window()
        figures = capture(a.corner)
        capture_report(a.corner, figures, window)
        return 0 if window.latest <= figures["latest_allowed"] else 1
    res, cpu = run(a.corner, a.words)
    report(a.corner, res, cpu)
    return 1 if misses(res) or arrival_misses(res) else 0


if __name__ == "__main__":
    sys.exit(main())
