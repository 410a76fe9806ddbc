"""Clock path bench: the lane's clock path and its loads at one corner, bench clock duty and code."""

import argparse
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import kit, measure, prbs, sources

ROOT = kit.ROOT
PERIOD = 800e-12
EDGE = 60e-12
CODE_EDGE = 50e-12
BITS = 7
# the DCC code that the lane bench found at tt in the clean-clone sign-off run of 0e4765e
TT_CODE = 65
DIVIDED = ["ck625", "ck312", "ck156", "ck78"]
# the lane's bench clock rises from the operating point
CLOCK_START = 0.0
# the words only load the tree, so every corner takes the first ck156 edge of the edge
# run at tt rather than a run of its own
WORD_EDGE = 4.51e-9

# the clock path with the lane's loads: clock_ffe as the lane instances it, the driver's
# tap buffers on the tap lines, and with tree the serialiser tree on the divided clocks
CORE = ["xcore ck_in rst dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 even odd pre main post",
        "+ ck625 ck625b ck312 ck312b ck156 ck156b ck78 dcc_cmp vtree vclk vdiv vdcc vss clock_ffe"]
TAP_LOADS = ["xtaps pre main post pre_t pre_c main_t main_c post_t post_c vdrv vss tap_buffers"]
TREE = ["xtree " + " ".join(f"d{bit}" for bit in range(16)),
        "+ ck156 ck156b ck312 ck312b ck625 ck625b even odd vtree vss tree16"]
SUPPLIES = ["vclk", "vdcc", "vdiv", "vtree", "vdrv"]
# nets of the deck itself; every other net is read inside xcore
DECK_NETS = {"ck_in", "rst", "even", "odd", "pre", "main", "post", "ck625", "ck625b", "ck312",
             "ck312b", "ck156", "ck156b", "ck78", "dcc_cmp"}


def levels(tree=False):
    return ("clock_ffe", "tap_buffers") + (("tree16",) if tree else ())


def leaves(tree=False):
    """Leaf cells of the levels that a clock path deck instances."""
    out = []
    for level in levels(tree):
        out += [cell for cell in kit.level_parts(level)[1] if cell not in out]
    return out


def node(name):
    """Deck name of a clock path net: ckr, clk, clkb, avp, avn and the like sit in xcore."""
    return name if name in DECK_NETS or name.startswith("xcore.") else f"xcore.{name}"


def code_bits(code):
    if not 0 <= int(code) < 2 ** BITS:
        raise ValueError(f"code {code} outside 0..{2 ** BITS - 1}")
    return [(int(code) >> k) & 1 for k in range(BITS)]


def code_sources(schedule, vdd):
    """PWL sources on the code lines from a list of (time, code), first entry at time 0."""
    if not schedule or schedule[0][0] != 0:
        raise ValueError("code schedule must start at time 0")
    lines = []
    for k in range(BITS):
        points = [(0.0, code_bits(schedule[0][1])[k])]
        for time, code in schedule[1:]:
            level = code_bits(code)[k]
            if level != points[-1][1]:
                points.append((time, points[-1][1]))
                points.append((time + CODE_EDGE, level))
        pwl = " ".join(f"{t:.4e} {v * vdd:.3f}" for t, v in points)
        lines.append(f"vdcc{k} dcc{k}_src 0 pwl({pwl})")
        lines.append(f"rdcc{k} dcc{k}_src dcc{k} 200")
    return lines


def lane_sources(vdd, duty, words=None, arrival=None):
    """The lane's bench clock at duty, its divider reset and, given words, its word lines,
    changing arrival after each ck156 rising edge."""
    if sources.PERIOD != PERIOD or sources.EDGE != EDGE:
        raise RuntimeError(f"the lane's clock is {sources.PERIOD} s with {sources.EDGE} s edges, "
                           f"not {PERIOD} and {EDGE}")
    if words is None:
        return sources.bench_clock(vdd, duty) + sources.divider_reset(vdd)
    if arrival is None:
        raise ValueError("word lines need an arrival")
    return sources.serialiser_sources(vdd, words, WORD_EDGE, arrival, duty)


def path_lines(vdd, duty, schedule, words=None, arrival=None, tree=False):
    """Sources and instances of a clock path deck: the lane's supplies and sources with the
    bench clock at duty, the code lines on a schedule of (time, code), clock_ffe, the tap
    buffers and, given words, tree16 on the lane's word lines at arrival; with tree and no
    words, tree16 with d held low."""
    if not 0.3 <= duty <= 0.7:
        raise ValueError(f"duty {duty} out of bench range")
    lines = ["* supplies"] + [f"{supply} {supply} 0 {vdd}" for supply in SUPPLIES] + ["vss vss 0 0"]
    lines += ["", "* bench sources as in the lane"]
    lines += lane_sources(vdd, duty, words, arrival)
    lines += ["", "* dcc code lines"] + code_sources(schedule, vdd)
    lines += ["", "* clock path, retimer, final muxes, duty detector and its comparator"] + CORE
    lines += ["", "* tap line loads"] + TAP_LOADS
    if words is not None:
        lines += ["", "* serialiser tree"] + TREE
    elif tree:
        lines += ["", "* serialiser tree, d held low"] + [f"vd{bit} d{bit} 0 0" for bit in range(16)]
        lines += TREE
    else:
        # the tree loads only the divided clocks, so its 4:2 mux is replaced by a 1010
        # pattern from 500 ohm into the retimer
        lines += ["", "* retimer data", f"veven even_src 0 {vdd}", "reven even_src even 500",
                  "rodd odd vss 500"]
    return lines


# the lane's own ck156 edge, which the word lines count from
EDGE_DCC_CODE = 64
EDGE_CLOCKS = ("ck156", "ck156b")
# the second ck156 rising edge comes at 11.31 ns at ss, the slowest corner
EDGE_STOP = 11.6e-9
LANE_MAX_STEP = 20e-12
# at ff the dividers' reset lets go only 115 ps ahead of the ckr edge that starts them,
# and the first ck156 rise then comes 18 ps late (2 to 7 ps off at tt, ss and ss_cold).
# The word lines change after the second rise and later ones, so they count from the
# second rise less one period, and the first rise only has to lie near it
EDGE_PERIOD_TOLERANCE = 25e-12
STOP_GUARD = 1e-12


def edge_deck(model_lines, vdd, stop=EDGE_STOP, options=kit.TRAN_OPTIONS, max_step=LANE_MAX_STEP):
    """The lane's clock path and its loads, tree16 included with d held low, from the bench
    clock and divider reset at the mid-scale DCC code; options None leaves ngspice's
    defaults. The dividers run from ckr, ahead of dcc_adj, so the code does not move ck156."""
    lines = ["* the lane's first two ck156 rising edges after the divider reset"]
    lines += list(model_lines) + kit.level_includes(*levels(tree=True))
    lines += [""] + path_lines(vdd, 0.5, [(0, EDGE_DCC_CODE)], tree=True)
    vectors = " ".join(f"v({clock})" for clock in EDGE_CLOCKS)
    lines += [""] + ([options] if options else [])
    lines += [".control", "set num_threads=1", f"save {vectors}",
              f"tran 2p {stop:.4e} 0 {max_step:.3g}", f"wrdata edges.txt {vectors}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ck156_edges(time, ck156, vdd, stop=EDGE_STOP):
    """The first two ck156 rising edges at vdd/2 after the divider reset's release, the
    second one ck156 period after the first within EDGE_PERIOD_TOLERANCE."""
    time = np.asarray(time, float)
    if time.size < 2 or time[-1] < stop - STOP_GUARD:
        raise ValueError(f"the edge run ends at {time[-1] if time.size else 0:.4g} s, "
                         f"not at its stop {stop:.4g} s")
    rises = measure.crossings(time, ck156, vdd / 2, True)
    rises = rises[rises > sources.RESET_RELEASE]
    if rises.size < 2:
        raise ValueError(f"{rises.size} ck156 rising edges after the reset by {stop:.4g} s, "
                         "two are needed")
    period = rises[1] - rises[0]
    if abs(period - sources.WORD_PERIOD) > EDGE_PERIOD_TOLERANCE:
        raise ValueError(f"the first ck156 period is {period * 1e9:.4f} ns, "
                         f"not {sources.WORD_PERIOD * 1e9:g} ns")
    return float(rises[0]), float(rises[1])


def steady_edge(time, ck156, vdd, stop=EDGE_STOP):
    """The first rising edge of the lane's steady ck156: its second rise after the reset
    less one ck156 period."""
    return ck156_edges(time, ck156, vdd, stop)[1] - sources.WORD_PERIOD


def edge_run(folder, corner=None, env=None, options=kit.TRAN_OPTIONS, max_step=LANE_MAX_STEP):
    """ck156 and ck156b of the edge run at a corner of the kit or of a signoff run, with
    the supply."""
    model_lines, vdd = kit.model_lines(leaves(tree=True), corner=corner, env=env)
    folder = Path(folder)
    (folder / "edges.txt").unlink(missing_ok=True)
    kit.run(edge_deck(model_lines, vdd, options=options, max_step=max_step), folder, "edge")
    time, waves = measure.read_wrdata(folder / "edges.txt", list(EDGE_CLOCKS))
    return time, waves, vdd


def ck156_edge(folder, corner=None, env=None, options=kit.TRAN_OPTIONS, max_step=LANE_MAX_STEP):
    """The first rising edge of the lane's steady ck156 after the divider reset, under a
    deck's own integration settings."""
    time, waves, vdd = edge_run(folder, corner, env, options, max_step)
    return steady_edge(time, waves["ck156"], vdd)


def deck(corner, duty, schedule, stop, signals=None, start=None, max_step=2e-12):
    """Deck text of the clock path with the lane's loads, tree16 included; the bench clock
    rises from the operating point."""
    header, c = kit.header(corner)
    vdd = c["vdd"]
    signals = signals or ["ckr", "clk", "clkb"] + DIVIDED
    start = 0 if start is None else start
    words = prbs.words16(prbs.prbs7(16 * (int(stop / (16 * PERIOD)) + 2)))
    lines = [f"* clock path bench {corner}", header]
    lines += [f".include {ROOT}/spice/{cell}.spice" for cell in leaves(tree=True)]
    lines += kit.level_includes(*levels(tree=True))
    lines += [""] + path_lines(vdd, duty, schedule, words, sources.arrival(c["process"]))
    vectors = " ".join(f"v({node(s)})" for s in signals)
    lines += ["", f".tran 1p {stop:.4e} {start:.4e} {max_step:.1e}",
              ".control", "set num_threads=1", "run",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"wrdata waves.txt {vectors}",
              "meas tran i_vclk avg i(vclk) from=10n",
              "meas tran i_vdcc avg i(vdcc) from=10n",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", c


def read_waves(path, signals):
    """Columns of a wrdata file by signal name; fails on a missing or short file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file {path}")
    with path.open() as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle)
    if data.ndim != 2 or data.shape[0] < 10:
        raise ValueError(f"{path}: too few samples")
    columns = {name.lower(): data[:, i] for i, name in enumerate(names)}
    waves = {"time": data[:, 0]}
    for s in signals:
        key = f"v({s})"
        if key not in columns:
            raise KeyError(f"{path}: no column {key}")
        waves[s] = columns[key]
    return waves


def read_path_waves(path, signals):
    """read_waves of clock path nets by their short names (clk, not xcore.clk)."""
    waves = read_waves(path, [node(s) for s in signals])
    return {"time": waves["time"], **{s: waves[node(s)] for s in signals}}


def duty_cycles(rises, falls):
    """Duty of each whole period from a rising edge to the next; each period needs exactly one fall."""
    rises, falls = np.asarray(rises, float), np.asarray(falls, float)
    if rises.size < 2:
        raise ValueError("need two rising edges for a period")
    out = []
    for r0, r1 in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > r0) & (falls < r1)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falling edges in the period at {r0:.4g} s")
        out.append((inside[0] - r0) / (r1 - r0))
    return np.array(out)


def edge_delays(reference, edges):
    """Delay of each edge after the latest reference edge before it, and that reference's index."""
    reference, edges = np.asarray(reference, float), np.asarray(edges, float)
    index = np.searchsorted(reference, edges) - 1
    if np.any(index < 0):
        raise ValueError("an edge comes before the first reference edge")
    return edges - reference[index], index


def divider_chain(ckr_rises, edges, start):
    """Check the divided clocks after start and return each one's delay spread.

    edges maps each divided clock, fastest first, to its (rises, falls). Each divided
    clock must change exactly once on every rising edge of the clock that drives it
    (ckr for the first), rises and falls alternating, each direction always the same delay later.
    """
    reference = np.asarray(ckr_rises, float)
    reference = reference[reference >= start]
    spread = {}
    for name, (rises, falls) in edges.items():
        if reference.size < 3:
            raise ValueError(f"{name}: too few driving edges after start")
        rises, falls = np.asarray(rises, float), np.asarray(falls, float)
        changes = np.sort(np.concatenate([rises, falls]))
        changes = changes[changes > reference[0]]
        delay, index = edge_delays(reference, changes)
        if index.size < reference.size - 1 or not np.array_equal(index, np.arange(index.size)):
            raise ValueError(f"{name}: {changes.size} changes on {reference.size} driving edges, "
                             "an edge is lost or extra")
        rising = np.isin(changes, rises)
        if np.any(rising[1:] == rising[:-1]):
            raise ValueError(f"{name}: two changes of the same direction in a row")
        spread[name] = max(float(np.ptp(delay[rising])), float(np.ptp(delay[~rising])))
        reference = changes[rising]
    return spread


def first_rise_after(rises, time):
    later = rises[rises > time]
    if later.size == 0:
        raise ValueError(f"no rising edge after {time:.4g} s")
    return later[0]


def clock_figures(waves, vdd, window):
    """Duty of clk and clkb, ckr-to-clk delay, ckr-to-ck625 delay and divided periods in a window."""
    start, stop = window
    half = vdd / 2
    edges = {}
    for s in ["ckr", "clk", "clkb"] + DIVIDED:
        if s in waves:
            edges[s] = (measure.crossings(waves["time"], waves[s], half, True),
                        measure.crossings(waves["time"], waves[s], half, False))
    inside = lambda t: t[(t >= start) & (t <= stop)]
    out = {}
    for s in ["clk", "clkb"]:
        rises, falls = edges[s]
        out[f"duty_{s}"] = float(np.mean(duty_cycles(inside(rises), falls)))

    # the path from ckr to clk takes between half a period and one and a half
    # (648 to 1084 ps over the corners in make trims), and a running clock cannot
    # tell whole periods apart, so each clk rise is paired with the ckr rise that
    # leads it by at least half a period and less than one and a half
    ckr_rises, _ = edges["ckr"]
    clk_rises, clk_falls = edges["clk"]
    period = float(np.median(np.diff(ckr_rises)))
    rises = inside(clk_rises)
    if rises.size == 0:
        raise ValueError("no clk rising edge in the window")
    delays, _ = edge_delays(ckr_rises, rises - period / 2)
    out["delay_ckr_clk"] = float(np.mean(delays)) + period / 2

    # crossing skew of the pair, clk rising against clkb falling and the reverse
    clkb_rises, clkb_falls = edges["clkb"]
    for key, first, second in [("skew_rise", clk_rises, clkb_falls), ("skew_fall", clk_falls, clkb_rises)]:
        first = inside(first)
        nearest = second[np.abs(second[None, :] - first[:, None]).argmin(axis=1)]
        out[key] = float(np.mean(first - nearest))

    rises625 = inside(edges["ck625"][0])
    if rises625.size:
        delay, _ = edge_delays(ckr_rises, rises625)
        out["delay_ckr_ck625"] = float(np.mean(delay))
    for s in DIVIDED:
        rises = inside(edges[s][0])
        if rises.size >= 2:
            out[f"period_{s}"] = float(np.mean(np.diff(rises)))
    return out


def simulate(corner, duty, schedule, stop, folder, name="clocks", signals=None, start=None,
             max_step=2e-12):
    text, c = deck(corner, duty, schedule, stop, signals, start, max_step)
    folder = Path(folder)
    (folder / "waves.txt").unlink(missing_ok=True)
    log = kit.run(text, folder, name)
    signals = signals or ["ckr", "clk", "clkb"] + DIVIDED
    return read_path_waves(folder / "waves.txt", signals), kit.figures(log), c


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS) + sorted(kit.CROSSINGS))
    parser.add_argument("--edge", action="store_true",
                        help="only the lane's first ck156 rising edges, under the lane's options")
    parser.add_argument("--duty", type=float, default=50, help="bench clock duty in percent")
    parser.add_argument("--code", type=int, default=TT_CODE)
    parser.add_argument("--stop", type=float, default=40, help="simulated time in ns")
    args = parser.parse_args(argv)
    if args.edge:
        before = kit.thread_cpu()
        time, waves, vdd = edge_run(ROOT / "build" / "edge" / args.corner, corner=args.corner)
        first, second = ck156_edges(time, waves["ck156"], vdd)
        print(f"ck156_edge_ns = {(second - sources.WORD_PERIOD) * 1e9:.4f}")
        print(f"ck156_first_rise_ns = {first * 1e9:.4f}")
        print(f"ck156_first_period_ns = {(second - first) * 1e9:.4f}")
        print(f"edge_cpu_s = {kit.thread_cpu() - before:.0f}")
        return
    folder = ROOT / "build" / "clk" / f"tb_{args.corner}_{args.duty:g}_{args.code}"
    waves, logged, c = simulate(args.corner, args.duty / 100, [(0, args.code)], args.stop * 1e-9,
                                folder)
    figures = clock_figures(waves, c["vdd"], (8e-9, args.stop * 1e-9))
    print(f"corner = {args.corner}")
    print(f"duty_in = {args.duty:g}")
    print(f"code = {args.code}")
    for key in ["duty_clk", "duty_clkb"]:
        print(f"{key} = {100 * figures[key]:.2f}")
    for key in ["delay_ckr_clk", "delay_ckr_ck625", "skew_rise", "skew_fall"]:
        print(f"{key} = {figures[key] * 1e12:.1f}")
    for s in DIVIDED:
        print(f"period_{s} = {figures[f'period_{s}'] * 1e9:.4f}")
    for key in ["i_vclk", "i_vdcc"]:
        if key not in logged:
            raise RuntimeError(f"measure {key} failed")
        print(f"power_{key[2:]}_mw = {-logged[key] * c['vdd'] * 1e3:.3f}")


if __name__ == "__main__":
    main()
