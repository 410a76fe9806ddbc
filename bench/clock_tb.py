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
TT_CODE = 68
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


def path_lines(vdd, duty, schedule, words=None, arrival=None):
    """Sources and instances of a clock path deck: the lane's supplies and sources with the
    bench clock at duty, the code lines on a schedule of (time, code), clock_ffe, the tap
    buffers and, given words, tree16 on the lane's word lines at arrival."""
    if not 0.3 <= duty <= 0.7:
        raise ValueError(f"duty {duty} out of bench range")
    lines = ["* supplies"] + [f"{supply} {supply} 0 {vdd}" for supply in SUPPLIES] + ["vss vss 0 0"]
    lines += ["", "* bench sources as in the lane"]
    lines += lane_sources(vdd, duty, words, arrival)
    lines += ["", "* dcc code lines"] + code_sources(schedule, vdd)
    lines += ["", "* clock path, retimer, final muxes, duty detector and its comparator"] + CORE
    lines += ["", "* tap line loads"] + TAP_LOADS
    if words is None:
        # the tree loads only the divided clocks, so its 4:2 mux is replaced by a 1010
        # pattern from 500 ohm into the retimer
        lines += ["", "* retimer data", f"veven even_src 0 {vdd}", "reven even_src even 500",
                  "rodd odd vss 500"]
    else:
        lines += ["", "* serialiser tree"] + TREE
    return lines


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
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--duty", type=float, default=50, help="bench clock duty in percent")
    parser.add_argument("--code", type=int, default=TT_CODE)
    parser.add_argument("--stop", type=float, default=40, help="simulated time in ns")
    args = parser.parse_args(argv)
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
