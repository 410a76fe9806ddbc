"""Serialiser tree and FFE retimer at one corner: PRBS7 through tree16 and ffe, with stage margins.

python3 bench/tree_tb.py [tt|ss|ff] [--offset PS] [--words N]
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
TREE_INCLUDES = ("lat", "mux2", "div2", "ffe_retimer", "final_mux", "tree16", "ffe")
RETIMER_INCLUDES = ("ffe_retimer", "final_mux", "ffe")
STDCELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

UI = 400e-12
PERIOD = 2 * UI
# ckr rising to clk rising; the clock path scales with gate delay, so ss and ff
# take the tt figure times the inverter delay ratio of the kit at those corners
CLK_OFFSET = {"tt": 120e-12, "ss": 158e-12, "ff": 100e-12}

# the 16:8 and 8:4 input latches close on the falling edge of their stage clock,
# the 4:2 and retimer input latches on the rising edge
STAGES = [
    # name, clock net, closing edge, bit of the data it samples, data nets
    ("16:8", "ck156", "fall", 16 * UI, ["d0", "d8"]),
    ("8:4", "ck312", "fall", 8 * UI, ["xtree.ya0", "xtree.ya1"]),
    ("4:2", "ck625", "rise", 4 * UI, ["xtree.yb0", "xtree.yb1"]),
    ("retimer", "clk", "rise", 2 * UI, ["even", "odd"]),
]

# select pin, mux output, and the clock pin and output of each latch feeding it
MUXES = [
    ("16:8", "ck156b", "xtree.ya0", [("ck156", "xtree.a0_a"), ("ck156b", "xtree.a0_b")]),
    ("8:4", "ck312b", "xtree.yb0", [("ck312", "xtree.b0_a"), ("ck312b", "xtree.b0_b")]),
    ("4:2", "ck625", "even", [("ck625b", "xtree.c0_a"), ("ck625", "xtree.c0_b")]),
    ("final", "clk", "main", [("clkb", "xffe.main_a"), ("clk", "xffe.main_b")]),
]


HALF_PERIOD = {"16:8": 8 * UI, "8:4": 4 * UI, "4:2": 2 * UI, "final": UI}


def stdcell(name, folder):
    """Copy one subckt of the kit's standard cells into the run folder."""
    text = (kit.pdk_root().parents[2] / STDCELLS).read_text()
    m = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
    if not m:
        raise RuntimeError(f"{name} not found in the kit's standard cells")
    path = Path(folder) / f"{name}.spice"
    path.write_text(m.group(0) + "\n")
    return path.name


def clock_sources(vdd, offset, release):
    """Bench ckr and its complement, clk and clkb, and the reset request."""
    edge = 30e-12
    high = PERIOD / 2 - edge
    return f"""vckr ckr_src 0 pulse(0 {vdd} 0 {edge} {edge} {high} {PERIOD})
rckr ckr_src ckr 50
vckrb ckrb_src 0 pulse({vdd} 0 0 {edge} {edge} {high} {PERIOD})
rckrb ckrb_src ckrb 50
vclk clk_src 0 pulse(0 {vdd} {offset} {edge} {edge} {high} {PERIOD})
rclk clk_src clk 25
vclkb clkb_src 0 pulse({vdd} 0 {offset} {edge} {edge} {high} {PERIOD})
rclkb clkb_src clkb 25
vrst rst_src 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0)
rrst rst_src rst_req 1k
"""


def divider_chain():
    """Reset latches and the div2 chain on ckr rising edges, with the lane's wire loads."""
    return """xrst1 rst_req ckr ckrb rst_mid vdd vss lat
xrst2 rst_mid ckrb ckr rst vdd vss lat
xdiv625 ckr rst ck625 ck625b vdd vss div2
xdiv312 ck625 rst ck312 ck312b vdd vss div2
xdiv156 ck312 rst ck156 ck156b vdd vss div2
xdiv78 ck156 rst ck78 ck78b vdd vss div2
cw_ck625 ck625 vss 8f
cw_ck625b ck625b vss 8f
cw_ck312 ck312 vss 8f
cw_ck312b ck312b vss 8f
cw_ck156 ck156 vss 8f
cw_ck156b ck156b vss 8f
cl_ck78 ck78 vss 20f
cl_ck78b ck78b vss 20f
"""


def tap_loads():
    """Each tap drives a tap_split input and 15 fF of wire."""
    out = []
    for tap in ("pre", "main", "post"):
        out.append(f"xl{tap}_n {tap}_l {tap} vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 "
                   "ad=0.58 as=0.58 pd=4.58 ps=4.58")
        out.append(f"xl{tap}_p {tap}_l {tap} vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 "
                   "ad=1.16 as=1.16 pd=8.58 ps=8.58")
        out.append(f"cl_{tap} {tap}_l vss 20f")
        out.append(f"cw_{tap} {tap} vss 15f")
    return "\n".join(out) + "\n"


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


def retimer_deck(corner, folder, bits, data_delay=240e-12, offset=200e-12):
    """FFE retimer and final muxes alone, with even/odd driven from PWL sources.

    even and odd change together data_delay after each clk rising edge.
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
    includes = "\n".join(f".include {SPICE / n}.spice" for n in RETIMER_INCLUDES)
    nodes = ["clk", "clkb", "even", "odd", "pre", "main", "post",
             "xffe.pre_a", "xffe.pre_b", "xffe.main_a", "xffe.main_b", "xffe.post_a", "xffe.post_b"]
    half = PERIOD / 2 - edge
    deck = f"""ffe retimer and final muxes, {corner}
{header}
{includes}

vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk_src 0 pulse(0 {vdd} {offset} 30p 30p {half + 10e-12} {PERIOD})
rclk clk_src clk 25
vclkb clkb_src 0 pulse({vdd} 0 {offset} 30p 30p {half + 10e-12} {PERIOD})
rclkb clkb_src clkb 25
{chr(10).join(streams)}
cw_even even vss 6f
cw_odd odd vss 6f
xffe even odd clk clkb pre main post vdd vss ffe
cw_clk clk vss 15f
cw_clkb clkb vss 15f
{tap_loads()}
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
    nodes = ["ckr", "clk", "clkb", "ck625", "ck625b", "ck312", "ck312b", "ck156", "ck156b",
             "rst", "pre", "main", "post", "even", "odd"]
    for _, _, _, _, data in STAGES:
        nodes += data
    for _, sel, out, latches in MUXES:
        nodes += [sel, out]
        for ck, q in latches:
            nodes += [ck, q]
    seen = []
    for n in nodes:
        if n not in seen:
            seen.append(n)
    return seen


def build_deck(corner, folder, words, offset=None, release=3.0e-9):
    header, c = kit.header(corner)
    vdd = c["vdd"]
    if offset is None:
        offset = CLK_OFFSET[corner]
    flop = stdcell("sky130_fd_sc_hd__dfxtp_1", folder)
    bits = prbs.prbs7(16 * words)
    # the first ckr rising edge after the reset release starts every divided clock;
    # ck156 follows about three divider delays later
    first_ckr = (np.floor(release / PERIOD) + 1) * PERIOD
    first_rise = first_ckr + 0.6e-9
    stop = first_rise + words * 16 * UI + 2e-9
    nodes = probe_nodes()
    includes = "\n".join(f".include {SPICE / n}.spice" for n in TREE_INCLUDES)
    deck = f"""tree16 and ffe, {corner}
{header}
{includes}
.include {flop}

vvdd vdd 0 {vdd}
vvss vss 0 0

{clock_sources(vdd, offset, release)}
{divider_chain()}
{word_sources(vdd, prbs.words16(bits), first_rise)}
xtree d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ ck156 ck156b ck312 ck312b ck625 ck625b even odd vdd vss tree16
cw_even even vss 6f
cw_odd odd vss 6f
xffe even odd clk clkb pre main post vdd vss ffe
cw_clk clk vss 15f
cw_clkb clkb vss 15f
{tap_loads()}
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
    return deck, dict(vdd=vdd, offset=offset, bits=bits, nodes=nodes, release=release,
                      stop=stop, first_rise=first_rise)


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


def analyse(waves, info, settle):
    """Margins, delays and error count from one run; settle is the start of the checked span."""
    vdd = info["vdd"]
    half = vdd / 2
    t = waves["time"]
    keep = t >= settle
    tk = t[keep]

    def edges(node, kind="both"):
        return crossings(tk, waves[node][keep], half, kind)

    out = {}
    for name, clock, edge, bit, data in STAGES:
        trans = np.concatenate([edges(n) for n in data])
        margin, side = sampling_margin(trans, edges(clock, edge), bit)
        out[f"sample_{name}"] = (margin, side)

    for name, sel, y, latches in MUXES:
        window = HALF_PERIOD[name]
        tsq = select_to_output(edges(sel), edges(y), window)
        tcq = np.concatenate([clock_to_output(edges(ck, "rise"), edges(q), window)
                              for ck, q in latches])
        if not len(tsq) or not len(tcq):
            raise RuntimeError(f"{name}: no select or clock-to-output events")
        out[f"mux_{name}"] = (tsq.max(), tcq.min())

    # main bits, read at mid-UI from every clk edge
    clk_edges = edges("clk")
    tsq_main = select_to_output(clk_edges, edges("main"), UI)
    delay = float(np.median(tsq_main))
    received, at = decide(tk, waves["main"][keep], clk_edges, delay, half)
    sent = np.array(info["bits"][:prbs.PERIOD])
    shift, errors = align(received, sent)
    out["bits"] = len(received)
    out["errors"] = errors
    out["shift"] = shift

    # pre leads main by one UI and post trails it
    for tap, lag in (("pre", -1), ("post", 1)):
        rx, _ = decide(tk, waves[tap][keep], clk_edges, delay, half)
        s2, e2 = align(rx, sent)
        out[f"{tap}_lag"] = (shift - s2) % prbs.PERIOD
        out[f"{tap}_errors"] = e2

    # ckr rising to the main transition that follows the next clk rising edge
    ckr_rise = edges("ckr", "rise")
    main_edges = edges("main")
    lags = []
    for r in ckr_rise:
        later = main_edges[(main_edges > r + info["offset"]) & (main_edges < r + info["offset"] + UI)]
        if len(later):
            lags.append(later[0] - r)
    if not lags:
        raise RuntimeError("no main transition after a ckr rising edge")
    out["ckr_to_main"] = float(np.median(lags))
    out["tap_skew"] = max(abs(np.median(select_to_output(clk_edges, edges(tap), UI)) - delay)
                          for tap in ("pre", "post"))
    return out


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
    lines.append(f"ckr_to_main = {res['ckr_to_main'] * 1e12:.1f}  (ps)")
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


def run(corner="tt", words=14, offset=None, folder=None):
    folder = Path(folder or ROOT / "build" / "tree" / f"tb_{corner}")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck, info = build_deck(corner, folder, words, offset)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    kit.run(deck, folder, "tree_tb")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    waves = load_waves(folder / "waves.txt", info["nodes"])
    settle = info["first_rise"] + 3 * 16 * UI
    res = analyse(waves, info, settle)
    return res, cpu


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("corner", nargs="?", default="tt", choices=sorted(kit.CORNERS))
    ap.add_argument("--offset", type=float, help="ckr rising to clk rising, ps")
    ap.add_argument("--words", type=int, default=14)
    a = ap.parse_args()
    offset = a.offset * 1e-12 if a.offset is not None else None
    res, cpu = run(a.corner, a.words, offset)
    report(a.corner, res, cpu)
    return 0 if res["errors"] == 0 and res["bits"] >= prbs.PERIOD else 1


if __name__ == "__main__":
    sys.exit(main())
