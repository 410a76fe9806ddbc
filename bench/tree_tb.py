"""Serialiser tree and FFE retimer at one corner: PRBS7 through tree16 and clock_ffe, with stage margins.

python3 bench/tree_tb.py [CORNER] [--words N]
"""

import argparse
import re
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import kit, prbs  # noqa: E402

ROOT = kit.ROOT
SPICE = ROOT / "spice"
STDCELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

UI = 400e-12
PERIOD = 2 * UI
# the rising edges into the final stage do not depend on the duty code
DCC_CODE = 64
RESET_RELEASE = 3.0e-9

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


def stdcell(name, folder):
    """Copy one subckt of the kit's standard cells into the run folder."""
    text = (kit.pdk_root().parents[2] / STDCELLS).read_text()
    m = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
    if not m:
        raise RuntimeError(f"{name} not found in the kit's standard cells")
    path = Path(folder) / f"{name}.spice"
    path.write_text(m.group(0) + "\n")
    return path.name


def clock_inputs(vdd, release=None):
    """Bench clock and divider reset; without a release the dividers stay in reset."""
    if release is None:
        reset = f"vrst rst_src 0 {vdd}"
    else:
        reset = f"vrst rst_src 0 pwl(0 {vdd} {release:.4e} {vdd} {release + 60e-12:.4e} 0)"
    return f"""vck ck_src 0 pulse(0 {vdd} 0 60p 60p {PERIOD / 2 - 60e-12:.4e} {PERIOD})
rck ck_src ck_in 50
{reset}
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


def first_divider_edge(release):
    """ckr rising edge that starts the dividers after a reset release while ckr is low.

    The synchroniser passes the release on the next ckr rising edge, hands it to the
    dividers on the falling edge after that, and the dividers rise on the next rising edge.
    """
    phase = (release % PERIOD) / PERIOD
    if not 0.6 <= phase <= 0.9:
        raise ValueError(f"reset release at {phase:.2f} of a period, not while ckr is low")
    return (np.floor(release / PERIOD) + 2) * PERIOD


def word_sources(vdd, words, first_rise):
    """PWL data for the 16 flops; each word is held from half a ck156 period before its edge."""
    period = 16 * UI
    out = []
    for i in range(16):
        values = prbs.word_bits(words, i)
        out.append(f"vd{i} din{i}_src 0 " + prbs.pwl(values, period, first_rise - period / 2, 50e-12, vdd))
        out.append(f"rd{i} din{i}_src din{i} 1k")
        out.append(f"xff{i} ck156 din{i} vss vss vdd vdd d{i} sky130_fd_sc_hd__dfxtp_1")
    return "\n".join(out) + "\n"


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


def build_deck(corner, folder, words, release=RESET_RELEASE):
    header, c = kit.header(corner)
    vdd = c["vdd"]
    flop = stdcell("sky130_fd_sc_hd__dfxtp_1", folder)
    bits = prbs.prbs7(16 * words)
    # ck156 rises about three divider delays after the first ckr edge; the words are
    # held half a word either side of this estimate, so it need not be exact
    first_rise = first_divider_edge(release) + 0.8e-9
    stop = first_rise + words * 16 * UI + 2e-9
    nodes = probe_nodes()
    deck = f"""tree16 and ffe on the lane's clock path, {corner}
{header}
{includes(TREE_INCLUDES)}
.include {flop}

vvdd vdd 0 {vdd}
vvss vss 0 0

{clock_inputs(vdd, release)}
{word_sources(vdd, prbs.words16(bits), first_rise)}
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
tran 10p {stop:.4e}
wrdata waves.txt {" ".join(f"v({n})" for n in nodes)}
.endc
.end
"""
    return deck, dict(vdd=vdd, bits=bits, nodes=nodes, release=release, stop=stop,
                      first_rise=first_rise)


def load_waves(path, nodes):
    """Columns of a wrdata file by node name."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise RuntimeError(f"no waveform data in {path}")
    names = lines[0].split()
    data = np.loadtxt(lines[1:])
    if data.ndim != 2 or data.shape[1] != len(names):
        raise RuntimeError(f"garbled waveform file {path}")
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
    return out


SAMPLE_LIMIT = 0.25
GLITCH_LIMIT = 20e-12
SKEW_LIMIT = 0.03 * UI


def misses(res):
    """Figures of one run that miss the plan's limits, as readable lines; empty when all meet."""
    found = []
    for name, _, _, _, _ in STAGES:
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
    lines.append(f"cpu_seconds = {cpu:.0f}")
    print(f"* {corner}")
    print("\n".join(lines))
    for line in misses(res):
        print(f"miss: {line}")


def simulate(corner, words, folder):
    """Run the tree deck in a fresh folder; returns (waves, info, CPU seconds)."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck, info = build_deck(corner, folder, words)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    kit.run(deck, folder, "tree_tb")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return load_waves(folder / "waves.txt", info["nodes"]), info, cpu


def run(corner="tt", words=14, folder=None):
    folder = folder or ROOT / "build" / "tree" / f"tb_{corner}"
    waves, info, cpu = simulate(corner, words, folder)
    res = analyse(waves, info, info["first_rise"] + 3 * 16 * UI)
    return res, cpu


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("corner", nargs="?", default="tt", choices=sorted(kit.CORNERS) + sorted(kit.CROSSINGS))
    ap.add_argument("--words", type=int, default=14)
    a = ap.parse_args()
    res, cpu = run(a.corner, a.words)
    report(a.corner, res, cpu)
    return 1 if misses(res) else 0


if __name__ == "__main__":
    sys.exit(main())
