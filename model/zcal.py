"""Impedance calibration on the replica's measured sweeps."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bench import cmp_tb, gen_driver, kit, trim_sst

ROOT = kit.ROOT
BITS = gen_driver.BITS
CODES = 2 ** BITS
MID = CODES // 2
# the replicas are this many unit slices in parallel (spice/zcal.spice), and the bench
# resistor on zq is a unit's 2 kohm over that count
REPLICA_UNITS = 8
UNIT_OHMS = 2000.0
RBENCH = UNIT_OHMS / REPLICA_UNITS
LEAVES = ("slice_sst", "cal_sel", "ref_div", "cmp")

# the two sweeps of the internal node must agree where they share a code pair
COMMON_TOLERANCE = 1e-3


@dataclass
class Blocks:
    """Operating points of the zcal level at one corner and sample.

    zq and ref are taken at every pull-up code with zsel low, node_pd at every
    pull-down code with the pull-up code at pu_fixed, and node_pu at every pull-up
    code with the pull-down code at pd_fixed, both with zsel high.
    """
    vdd: float
    rbench: float
    zq: np.ndarray
    ref: np.ndarray
    node_pd: np.ndarray
    node_pu: np.ndarray
    pu_fixed: int = MID
    pd_fixed: int = MID
    offset_mv: float = 0.0


def check(blocks):
    """The record with its sweeps as float arrays; raises ValueError on a missing or garbled part."""
    vdd = float(blocks.vdd)
    if not 0 < vdd < 5:
        raise ValueError(f"vdd {blocks.vdd} is not a supply")
    if not (blocks.rbench > 0 and math.isfinite(blocks.rbench)):
        raise ValueError(f"bench resistor {blocks.rbench} ohm")
    if not math.isfinite(blocks.offset_mv):
        raise ValueError(f"comparator offset {blocks.offset_mv} mV")
    for name in ("pu_fixed", "pd_fixed"):
        code = getattr(blocks, name)
        if int(code) != code or not 0 <= code < CODES:
            raise ValueError(f"{name} {code} is no code")
    sweeps = {}
    for name in ("zq", "ref", "node_pd", "node_pu"):
        try:
            values = np.asarray(getattr(blocks, name), dtype=float)
        except (TypeError, ValueError):
            raise ValueError(f"{name} is not a list of voltages") from None
        if values.shape != (CODES,):
            raise ValueError(f"{name} holds {values.size} points, not {CODES}")
        if not np.all((values > 0) & (values < vdd)):
            raise ValueError(f"{name} leaves the rails or is not finite")
        sweeps[name] = values
    common = (sweeps["node_pd"][blocks.pd_fixed], sweeps["node_pu"][blocks.pu_fixed])
    if abs(common[0] - common[1]) > COMMON_TOLERANCE:
        raise ValueError(f"the node sweeps disagree at their common codes: {common[0]:.4f} "
                         f"and {common[1]:.4f} V")
    return Blocks(vdd=vdd, rbench=float(blocks.rbench), pu_fixed=int(blocks.pu_fixed),
                  pd_fixed=int(blocks.pd_fixed), offset_mv=float(blocks.offset_mv), **sweeps)


# equations

def divider_ratio(v, vdd):
    """Lower branch over upper branch of a divider whose middle sits at v."""
    return v / (vdd - v)


def pull_up_ohms(blocks):
    """Replica pull-up at every code from the zq divider, Rpu = Rbench (vdd - zq) / zq."""
    b = check(blocks)
    return b.rbench / divider_ratio(b.zq, b.vdd)


def pull_down_ohms(blocks):
    """Replica pull-down at every code, Rpd = Rpu(pu_fixed) k_pd, where k_pd is the ratio
    of the pull-down sweep. The second pull-up replica is taken equal to the one on zq."""
    b = check(blocks)
    return pull_up_ohms(b)[b.pu_fixed] * divider_ratio(b.node_pd, b.vdd)


def zq_volts(blocks, rzq=None):
    """zq at every pull-up code with rzq, by default the record's bench resistor, from the
    pad to vss: vdd rzq / (Rpu + rzq)."""
    b = check(blocks)
    rzq = b.rbench if rzq is None else float(rzq)
    if not rzq >= 0:
        raise ValueError(f"rzq {rzq} ohm")
    return b.vdd / (1 + pull_up_ohms(b) / rzq) if rzq > 0 else np.zeros(CODES)


def node_volts(blocks):
    """Internal node for every pair of codes, indexed [pull-up code, pull-down code].

    Each sweep's divider ratio is Rpd/Rpu, so a pair's ratio is the product of the
    pull-up sweep's ratio at its pull-up code and the pull-down sweep's at its pull-down
    code, over the ratio at their common pair.
    """
    b = check(blocks)
    k_pd = divider_ratio(b.node_pd, b.vdd)
    k_pu = divider_ratio(b.node_pu, b.vdd)
    k_common = math.sqrt(k_pd[b.pd_fixed] * k_pu[b.pu_fixed])
    k = np.outer(k_pu, k_pd) / k_common
    return b.vdd * k / (1 + k)


def decisions(blocks, rzq=None):
    """Comparator outputs, pu (64, by pull-up code) and pd (4096, pull-up code * 64 +
    pull-down code), as lists of 0 and 1.

    A decision is 1 when the weighed node exceeds the reference by more than the
    offset. rzq is the record's bench resistor unless given, and may be inf (pad
    open) or 0 (pad shorted); it moves the pull-up step only, because the pull-down
    step weighs the internal node.
    """
    b = check(blocks)
    offset = b.offset_mv / 1000
    pu = zq_volts(b, rzq) - b.ref > offset
    pd = node_volts(b) - b.ref.mean() > offset
    return [int(x) for x in pu], [int(x) for x in pd.ravel()]


def trim(blocks):
    """Range and largest step of the replica's pull-up and pull-down against the bench resistor."""
    b = check(blocks)
    return {"pu": trim_sst.trim_figures(pull_up_ohms(b), target=b.rbench),
            "pd": trim_sst.trim_figures(pull_down_ohms(b), target=b.rbench)}


# measurement

def models(corner=None, env=None, seed=None):
    return kit.model_lines(LEAVES, corner, env, seed)


def code_alters(vdd, zpu=None, zpd=None):
    """alter lines that set the pull-up code lines, the pull-down ones, or both."""
    groups = [group for group, code in (("zpub", zpu), ("zpd", zpd)) if code is not None]
    levels = gen_driver.code_levels(zpu or 0, zpd or 0, vdd)
    return [f"alter v{name} dc = {level}" for name, level in levels.items()
            if name.rstrip("0123456789") in groups]


def deck(corner=None, env=None, seed=None, rbench=RBENCH, pu_fixed=MID, pd_fixed=MID):
    lines, vdd = models(corner, env, seed)
    lines = ["* zcal replica operating points"] + lines + [f".include {ROOT}/spice/zcal.spice", ""]
    lines += [f"vdd vdd 0 {vdd}", "vss vss 0 0"]
    lines += [f"v{name} {name} 0 {level}"
              for name, level in gen_driver.code_levels(pu_fixed, pd_fixed, vdd).items()]
    lines += ["vzsel zsel 0 0", f"vzselb zselb 0 {vdd}",
              "vstrobe strobe_src 0 0", "rstrobe strobe_src strobe 100"]
    lines += gen_driver.wrap(["zq"] + gen_driver.code_lines()
                             + ["zsel", "zselb", "strobe", "zcmp", "vdd", "vss", "zcal"], "xzcal")
    # pad_esd stays out of these operating points. Its pd2nw diode has 600e-12 ohm in
    # series on the pad side, where one rounding step of a double is worth about 20 uA,
    # and that moved zq by 20 mV (27 mV under KLU) while the diode itself leaks fA
    lines += ["", "* bench precision resistor, synchroniser input",
              f"rzq zq 0 {rbench}", "cload zcmp 0 5f"]

    lines += ["", ".control", "set num_threads=1"]
    for code in range(CODES):
        lines += code_alters(vdd, zpu=code) + ["op", f"let zq_{code} = v(zq)",
                                               f"let ref_{code} = v(xzcal.ref)",
                                               f"print zq_{code} ref_{code}"]
    lines += ["alter vzsel dc = " + str(vdd), "alter vzselb dc = 0"] + code_alters(vdd, zpu=pu_fixed)
    for code in range(CODES):
        lines += code_alters(vdd, zpd=code) + ["op", f"let npd_{code} = v(xzcal.zint)",
                                               f"print npd_{code}"]
    lines += code_alters(vdd, zpd=pd_fixed)
    for code in range(CODES):
        lines += code_alters(vdd, zpu=code) + ["op", f"let npu_{code} = v(xzcal.zint)",
                                               f"print npu_{code}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", vdd


def read(log, vdd, rbench=RBENCH, pu_fixed=MID, pd_fixed=MID, offset_mv=0.0):
    """The record from the deck's log; raises RuntimeError on a missing point."""
    found = kit.figures(log)
    sweeps = {}
    for field, prefix in (("zq", "zq"), ("ref", "ref"), ("node_pd", "npd"), ("node_pu", "npu")):
        names = [f"{prefix}_{code}" for code in range(CODES)]
        missing = [name for name in names if name not in found]
        if missing:
            raise RuntimeError(f"no {missing[0]} in the zcal log")
        sweeps[field] = np.array([found[name] for name in names])
    return check(Blocks(vdd=vdd, rbench=rbench, pu_fixed=pu_fixed, pd_fixed=pd_fixed,
                        offset_mv=offset_mv, **sweeps))


def measure(folder, corner=None, env=None, seed=None, offset_mv=None):
    """Replica sweeps of the zcal level at a corner and sample, or at the signoff run's,
    and the comparator offset at the measured reference, as a Blocks record. A given
    offset_mv takes the place of the comparator run."""
    folder = Path(folder)
    text, vdd = deck(corner, env, seed)
    blocks = read(kit.run(text, folder / "replica", "zcal"), vdd)
    if offset_mv is None:
        offset_mv = cmp_tb.offset_mv(folder / "offset", corner=corner, env=env, seed=seed,
                                     vcm=float(blocks.ref.mean()))
    blocks.offset_mv = float(offset_mv)
    return check(blocks)
