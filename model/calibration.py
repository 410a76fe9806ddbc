"""Codes that the logic finds on the calibration model at one corner and sample."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bench import logic_run
from model import dcc, zcal

LOOPS = ("dcc", "zpu", "zpd")


def find_codes(folder, corner=None, env=None, seed=None, loops=LOOPS, duty_in=0.5):
    """Measure the blocks of the loops asked for, close them in the logic, return its result
    with the count of loops that timed out.

    A loop left out is overridden at mid-scale through the register block, so the
    sequencer skips it and its curve, all zeros here, is never read.
    """
    folder = Path(folder)
    unknown = set(loops) - set(LOOPS)
    if unknown or not loops:
        raise ValueError(f"loops {loops!r} are not a choice of {LOOPS}")
    pu = [0] * logic_run.CURVES["pu"]
    pd = [0] * logic_run.CURVES["pd"]
    curve_dcc = [0] * logic_run.CURVES["dcc"]
    figures = {}
    # the impedance and duty blocks share no node, so their runs go side by side
    with ThreadPoolExecutor(max_workers=1) as pool:
        if "dcc" in loops:
            duty_job = pool.submit(dcc.measure, folder / "dcc", duty_in, corner=corner, env=env,
                                   seed=seed)
        if "zpu" in loops or "zpd" in loops:
            blocks = zcal.measure(folder / "zcal", corner=corner, env=env, seed=seed)
            pu, pd = zcal.decisions(blocks)
            figures["zcal_offset_mv"] = blocks.offset_mv
        if "dcc" in loops:
            blocks = duty_job.result()
            curve_dcc = dcc.decisions(blocks)
            figures["dcc_offset_mv"] = blocks.offset_mv
    override = {loop: logic_run.MID[loop] for loop in LOOPS if loop not in loops}
    result = logic_run.calibrate(folder / "logic", pu, pd, curve_dcc, override=override or None)
    result["timeouts"] = sum(result[f"{loop}_timeout"] for loop in loops)
    result.update(figures)
    return result


def plot_trace(result, path, title=None):
    """The three codes against ck78 cycles through the calibration sequence, as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    trace = result.get("trace")
    if not trace:
        raise ValueError("the result holds no trace")
    end = int(result["cycles"])
    figure, axes = plt.subplots(figsize=(5.0, 3.0), dpi=90)
    for loop, colour in zip(LOOPS, ("tab:blue", "tab:orange", "tab:green")):
        points = sorted((cycle, code) for cycle, name, code in trace if name == loop)
        if not points:
            raise ValueError(f"no {loop} codes in the trace")
        cycles = [cycle for cycle, _ in points] + [end]
        codes = [code for _, code in points] + [points[-1][1]]
        axes.step(cycles, codes, where="post", color=colour, lw=1.2, label=loop)
    axes.set_xlabel("ck78 cycles after reset")
    axes.set_ylabel("code")
    axes.legend(fontsize=8, loc="upper right")
    if title:
        axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
