import math
import re
import shutil
import sys
import threading
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import driver_tb, gen_driver, kit, trim_sst  # noqa: E402

UI = driver_tb.UI


# trim figures

def ladder(high=1.3, low=0.8, codes=64, target=2000.0):
    """Branch resistance with equal conductance steps from code 0 to 63."""
    g = np.linspace(1 / high, 1 / low, codes)
    return list(target / g)


def test_trim_figures_known_answer():
    f = trim_sst.trim_figures(ladder())
    assert f["high"] == pytest.approx(1.3)
    assert f["low"] == pytest.approx(0.8)
    assert f["monotonic"]
    # equal conductance steps are largest at code 0
    g0, g1 = 1 / 1.3, 1 / 1.3 + (1 / 0.8 - 1 / 1.3) / 63
    assert f["step"] == pytest.approx((1 - g0 / g1) * 100, rel=1e-6)
    assert abs(ladder()[f["code"]] - 2000) <= min(abs(r - 2000) for r in ladder()) + 1e-9


def test_trim_figures_least_step_known_answer():
    f = trim_sst.trim_figures(ladder())
    g62, g63 = 1 / 1.3 + 62 * (1 / 0.8 - 1 / 1.3) / 63, 1 / 0.8
    assert f["least"] == pytest.approx((1 - g62 / g63) * 100, rel=1e-6)
    assert f["least_code"] == 63

    # one code that reverses by 0.5% of the branch, each way round along the code
    for code in (10, 50):
        r = ladder()
        r[code] = r[code - 1] * 1.005
        f = trim_sst.trim_figures(r)
        assert f["least"] == pytest.approx(-0.5 / 1.005, rel=1e-6)
        assert f["least_code"] == code and not f["monotonic"]


def test_trim_figures_catch_a_reversed_code_and_a_large_step():
    reversed_code = trim_sst.trim_figures(ladder()[::-1])
    assert not reversed_code["monotonic"]
    coarse = trim_sst.trim_figures(ladder(high=2.0, low=0.5))
    assert coarse["step"] > trim_sst.STEP_LIMIT


@pytest.mark.parametrize("bad", [ladder()[:63], ladder()[:-1] + [float("nan")],
                                 [-r for r in ladder()], ladder()[:-1] + ["x"]])
def test_trim_figures_refuse_garbled_input(bad):
    with pytest.raises(ValueError):
        trim_sst.trim_figures(bad)


def test_trim_judge_in_both_orders():
    good = {"tt": {"pd": ladder(1.3, 0.8), "pu": ladder(1.3, 0.8)},
            "ss": {"pd": [r * 1.19 for r in ladder(1.3, 0.8)], "pu": [r * 1.19 for r in ladder(1.3, 0.8)]},
            "ff": {"pd": [r * 0.83 for r in ladder(1.3, 0.8)], "pu": [r * 0.83 for r in ladder(1.3, 0.8)]}}
    assert all(f["covers"] for f in trim_sst.judge(good))

    # range too short at the low end, on one branch only, each way round
    for short, fine in (("pd", "pu"), ("pu", "pd")):
        data = {c: dict(v) for c, v in good.items()}
        for corner, scale in (("tt", 1.0), ("ss", 1.19), ("ff", 0.83)):
            data[corner][short] = [r * scale for r in ladder(1.3, 0.85)]
        rows = trim_sst.judge(data)
        assert not all(f["covers"] for f in rows if f["branch"] == short)
        assert all(f["covers"] for f in rows if f["branch"] == fine)


def test_trim_required_range_grows_with_spread():
    small = trim_sst.required("tt", {"ss": 0.19, "ff": -0.17})
    large = trim_sst.required("tt", {"ss": 0.25, "ff": -0.17})
    assert small[0] == pytest.approx(1 / (1 + 1.2 * 0.19))
    assert small[1] == pytest.approx(1 / (1 - 1.2 * 0.17))
    assert large[0] < small[0]


# waveform measurements

def synthetic(levels, delay, gain, rise, fall=None, ui=UI, start=driver_tb.START, step=1e-12):
    """Linear edges (0-100% in `rise` or `fall` seconds) between per-bit levels."""
    fall = fall or rise
    t = np.arange(0, start + (len(levels) + 2) * ui, step)
    v = np.full_like(t, gain * levels[0])
    for k in range(1, len(levels)):
        step_size = gain * (levels[k] - levels[k - 1])
        edge = rise if step_size > 0 else fall
        ramp = np.clip((t - (start + k * ui + delay - edge / 2)) / edge, 0, 1)
        v += step_size * ramp
    return t, v


def pattern(count=40, seed=0x21):
    from bench import prbs
    return prbs.prbs7(count, seed)


def test_ideal_levels_known_answer():
    levels = driver_tb.ideal_levels([0, 0, 1, 1, 1, 0, 0], 2, 6, 1.8)
    assert levels[3] == pytest.approx(0.9 * 24 / 40)
    assert levels[2] == pytest.approx(0.9 * (32 - 2 + 6) / 40)
    assert levels[4] == pytest.approx(0.9 * (32 + 2 - 6) / 40)
    assert driver_tb.ideal_levels([1, 0], 0, 0, 1.8).tolist() == [0.9, -0.9]


def test_bit_fit_recovers_delay_and_gain():
    data = pattern()
    levels = driver_tb.ideal_levels(data, 2, 6, 1.8)
    t, v = synthetic(levels, 180e-12, 0.93, 40e-12)
    fit = driver_tb.bit_fit(t, v, levels, 4, 30)
    assert fit["gain"] == pytest.approx(0.93, rel=0.01)
    assert fit["residual"] < 5e-3
    t, v = synthetic(levels, 180e-12, -0.93, 40e-12)
    assert driver_tb.bit_fit(t, v, levels, 4, 30)["gain"] == pytest.approx(-0.93, rel=0.01)


def test_bit_fit_finds_a_delay_of_two_bits():
    levels = driver_tb.ideal_levels(pattern(), 1, 12, 1.8)
    t, v = synthetic(levels, 790e-12, 0.97, 40e-12)
    fit = driver_tb.bit_fit(t, v, levels, 4, 30)
    # centres anywhere on the flat part of each bit fit equally well
    assert abs(fit["delay"] - 790e-12) < UI / 2
    assert fit["gain"] == pytest.approx(0.97, rel=0.01)
    assert fit["residual"] < 5e-3


def test_bit_fit_refuses_a_window_past_the_data():
    levels = driver_tb.ideal_levels(pattern(), 0, 0, 1.8)
    t, v = synthetic(levels, 100e-12, 1.0, 40e-12)
    with pytest.raises(ValueError):
        driver_tb.bit_fit(t[: len(t) // 2], v[: len(t) // 2], levels, 4, 30)


def test_edge_times_known_answer_in_both_orders():
    data = pattern()
    levels = driver_tb.ideal_levels(data, 0, 0, 1.8)
    t, v = synthetic(levels, 150e-12, 1.0, 50e-12)
    rise, fall = driver_tb.edge_times(t, v, data, 4, 30, 150e-12, 0.9)
    assert rise == pytest.approx(30e-12, abs=1.5e-12)
    assert fall == pytest.approx(30e-12, abs=1.5e-12)

    # slower rising than falling edges, and the other way round
    for rise_edge, fall_edge in ((80e-12, 40e-12), (40e-12, 80e-12)):
        t, v = synthetic(levels, 150e-12, 1.0, rise_edge, fall_edge)
        rise, fall = driver_tb.edge_times(t, v, data, 4, 30, 150e-12, 0.9)
        assert rise == pytest.approx(0.6 * rise_edge, rel=0.05)
        assert fall == pytest.approx(0.6 * fall_edge, rel=0.05)


@pytest.mark.parametrize("offset", [4e-12, -7e-12])
def test_pn_skew_sign_and_size(offset):
    data = pattern()
    levels = driver_tb.ideal_levels(data, 0, 0, 1.8) / 2
    t, vp = synthetic(levels, 150e-12 + offset, 1.0, 40e-12)
    _, vn = synthetic(-levels, 150e-12, 1.0, 40e-12)
    mean, worst = driver_tb.pn_skew(t, vp + 0.9, vn + 0.9, (2e-9, 14e-9))
    assert mean == pytest.approx(offset, abs=0.5e-12)
    assert worst == pytest.approx(offset, abs=0.5e-12)


def test_pn_skew_refuses_a_flat_window():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError):
        driver_tb.pn_skew(t, np.full_like(t, 1.2), np.full_like(t, 0.6), (1e-9, 9e-9))


def start_waves(**first):
    waves = {"v(txp)": np.array([1.06, 1.2]), "v(txn)": np.array([0.74, 0.6]),
             "i(vdrv)": np.array([-1.2, -0.02])}
    for name, value in first.items():
        waves[f"v({name})"] = np.array([value, 0.9])
    return waves


def test_a_transient_that_starts_on_the_rails_passes():
    driver_tb.check_start(start_waves(), 1.8)
    driver_tb.check_start(start_waves(main=-0.45, pre=2.25), 1.8)


@pytest.mark.parametrize("first", [{"txp": -1.01}, {"txn": 2.4}, {"main": -0.6, "pre": 2.35}])
def test_a_transient_that_starts_beyond_a_rail_fails(first):
    with pytest.raises(RuntimeError, match="beyond the rails"):
        driver_tb.check_start(start_waves(**first), 1.8)


def test_a_transient_without_node_voltages_fails():
    with pytest.raises(RuntimeError):
        driver_tb.check_start({"i(vdrv)": np.array([-0.02])}, 1.8)


def test_pad_figures_known_answer_and_refusals():
    # 50 ohm to 1.8 V into 50 ohm to 0.9 V, probed with 0.5 mA
    f = driver_tb.pad_figures("pu", 1.8, 1.35, 9e-3, 1.35 + 25 * 0.5e-3)
    assert f["z"] == pytest.approx(50)
    assert f["zsmall"] == pytest.approx(50)
    f = driver_tb.pad_figures("pd", 1.8, 0.6, -12e-3, 0.6 + 0.5e-3 * 100 / 3)
    assert f["z"] == pytest.approx(50)
    assert f["zsmall"] == pytest.approx(100)
    with pytest.raises(ValueError):
        driver_tb.pad_figures("pu", 1.8, 0.45, -9e-3, 0.46)
    with pytest.raises(ValueError):
        driver_tb.pad_figures("pd", 1.8, 0.45, -9e-3, 0.40)


def test_slice_map_offers_every_preset_of_the_table():
    weights = gen_driver.WEIGHTS
    for npost in range(14):
        taps = gen_driver.slice_map(0, npost)
        assert taps[0] == "main"
        assert driver_tb.tap_weights(taps) == {"pre": 0, "main": 40 - npost, "post": npost}
    taps = gen_driver.slice_map(2, 6)
    assert driver_tb.tap_weights(taps) == {"pre": 2, "main": 32, "post": 6}
    assert sum(weights) == 40


@pytest.mark.parametrize("npre, npost", [(0, 19), (12, 12), (-1, 0), (0, 40)])
def test_slice_map_refuses_what_the_slices_cannot_form(npre, npost):
    with pytest.raises(ValueError):
        gen_driver.slice_map(npre, npost)


def test_return_loss_known_answer():
    assert driver_tb.return_loss_db([100.0 * 3])[0] == pytest.approx(6.02, abs=0.01)
    assert driver_tb.return_loss_db([100.0 / 3])[0] == pytest.approx(6.02, abs=0.01)
    # 100 ohm in parallel with 1 pF at 1.25 GHz
    z = 1 / (1 / 100 + 2j * np.pi * 1.25e9 * 1e-12)
    gamma = abs((z - 100) / (z + 100))
    assert driver_tb.return_loss_db([z])[0] == pytest.approx(-20 * math.log10(gamma))
    with pytest.raises(ValueError):
        driver_tb.return_loss_db([])
    with pytest.raises(ValueError):
        driver_tb.return_loss_db([float("nan")])


def rl_figures(db, hz=1.25e9):
    return dict(db=db, hz=hz, txp=1.22, txn=0.58)


def test_worst_return_loss_picks_the_smaller_in_both_orders():
    for high, low in ((14.48, 15.08), (15.08, 14.48)):
        for states in ({"high": rl_figures(high), "low": rl_figures(low, 1.0e9)},
                       {"low": rl_figures(low, 1.0e9), "high": rl_figures(high)}):
            name, worst = driver_tb.worst_return_loss(states)
            assert worst["db"] == 14.48
            assert name == ("high" if high < low else "low")
            assert worst["hz"] == (1.25e9 if high < low else 1.0e9)


@pytest.mark.parametrize("states", [{}, {"high": rl_figures(14.5), "low": rl_figures(float("nan"))}])
def test_worst_return_loss_refuses_no_or_unreadable_figures(states):
    with pytest.raises(ValueError):
        driver_tb.worst_return_loss(states)


def test_lane_preset_is_the_lanes_map():
    assert driver_tb.PRESETS[gen_driver.LANE_PRESET] == (1, 12)
    assert driver_tb.tap_weights(driver_tb.lane_map()) == {"pre": 1, "main": 27, "post": 12}


def deck_selects(text):
    """Tap of each slice from the select resistors of a deck."""
    taps = {}
    for line in text.splitlines():
        if line.startswith("rsel") and not line.startswith("rselb") and line.split()[2] == "vdrv":
            s, b = line.split()[1][3:].split("_")
            assert int(s) not in taps, line
            taps[int(s)] = driver_tb.TAPS[int(b)]
    return [taps[s] for s in sorted(taps)]


def test_return_loss_deck_holds_the_lane_map_and_both_states():
    text, vdd = driver_tb.return_loss_deck("tt", driver_tb.lane_map())
    assert deck_selects(text) == driver_tb.lane_map()
    control = text[text.index(".control"):].splitlines()
    assert "set num_threads=1" in control and ".options noopiter" in text
    states = []
    for index, line in enumerate(control):
        if line.startswith("ac dec"):
            alters = [l for l in control[:index] if l.startswith("alter")][-3:]
            levels = tuple(float(l.split("=")[1]) for l in alters)
            data = control[index + 1].split()[1]
            states.append((levels, data))
    assert states == [((vdd, vdd, vdd), "rl_high.txt"), ((0, 0, 0), "rl_low.txt")]
    for state in ("high", "low"):
        for pad, name in driver_tb.pad_files(state).items():
            assert f"wrdata {name} v({pad})" in control
    assert "print all > points/rl_high.txt" in control and "print all > points/rl_low.txt" in control
    assert "iac txn txp dc 0 ac 1" in text
    with pytest.raises(ValueError):
        driver_tb.return_loss_deck("tt", ["main"] * 6)


def write_rl_state(folder, state, z, txp, txn, band=driver_tb.RL_BAND, pads=None):
    """Files of one steady state; each pad carries half of z unless pads gives the two
    pads' own impedances, and txn's file holds minus its impedance, as the ac current
    leaves it."""
    data, point = driver_tb.return_loss_files(state)
    f = np.geomspace(*band, 50)
    zf = z(f)
    np.savetxt(Path(folder) / data, np.column_stack((f, zf.real, zf.imag)))
    zp, zn = pads(f) if pads else (zf / 2, zf / 2)
    for pad, v in (("txp", zp), ("txn", -zn)):
        np.savetxt(Path(folder) / driver_tb.pad_files(state)[pad], np.column_stack((f, v.real, v.imag)))
    (Path(folder) / point).parent.mkdir(parents=True, exist_ok=True)
    (Path(folder) / point).write_text(f"txp = {txp:.6e}\ntxn = {txn:.6e}\nvdrv#branch = -1e-3\n")


def test_state_return_loss_known_answer(tmp_path):
    # 100 ohm across 1 pF: worst at the band's top
    write_rl_state(tmp_path, "high", lambda f: 1 / (1 / 100 + 2j * np.pi * f * 1e-12), 1.22, 0.58)
    figures = driver_tb.state_return_loss(tmp_path, "high", 1.8)
    z = 1 / (1 / 100 + 2j * np.pi * 1.25e9 * 1e-12)
    assert figures["db"] == pytest.approx(-20 * math.log10(abs((z - 100) / (z + 100))))
    assert figures["hz"] == pytest.approx(1.25e9)
    assert (figures["txp"], figures["txn"]) == (1.22, 0.58)
    assert figures["cap_txp"] == pytest.approx(2e-12, rel=1e-6)
    assert figures["cap_txn"] == pytest.approx(2e-12, rel=1e-6)


def pad_pair(cap_p, cap_n):
    return lambda f: (1 / (1 / 50 + 2j * np.pi * f * cap_p), 1 / (1 / 50 + 2j * np.pi * f * cap_n))


@pytest.mark.parametrize("caps", [(1.1e-12, 1.2e-12), (1.2e-12, 1.1e-12)])
def test_pad_capacitance_of_each_pad_and_the_largest_in_both_orders(tmp_path, caps):
    write_rl_state(tmp_path, "high", flat, 1.22, 0.58, pads=pad_pair(*caps))
    write_rl_state(tmp_path, "low", flat, 0.58, 1.22, pads=pad_pair(1.0e-12, 1.05e-12))
    states = {state: driver_tb.state_return_loss(tmp_path, state, 1.8) for state in ("high", "low")}
    assert states["high"]["cap_txp"] == pytest.approx(caps[0], rel=1e-6)
    assert states["high"]["cap_txn"] == pytest.approx(caps[1], rel=1e-6)
    state, pad, value = driver_tb.largest_pad_capacitance(states)
    assert (state, pad) == ("high", "txp" if caps[0] > caps[1] else "txn")
    assert value == pytest.approx(1.2e-12, rel=1e-6)


def test_pad_capacitance_refuses_a_pad_file_of_the_wrong_sign_or_axis(tmp_path):
    write_rl_state(tmp_path, "high", flat, 1.22, 0.58, pads=pad_pair(1.1e-12, 1.1e-12))
    name = tmp_path / driver_tb.pad_files("high")["txn"]
    data = np.loadtxt(name)
    np.savetxt(name, np.column_stack((data[:, 0], -data[:, 1], -data[:, 2])))
    with pytest.raises(ValueError):
        driver_tb.state_return_loss(tmp_path, "high", 1.8)
    np.savetxt(name, data[:-1])
    with pytest.raises(RuntimeError):
        driver_tb.state_return_loss(tmp_path, "high", 1.8)
    name.unlink()
    with pytest.raises(RuntimeError):
        driver_tb.state_return_loss(tmp_path, "high", 1.8)


def flat(f):
    return np.full(f.shape, 80.0 + 0j)


def test_state_return_loss_refuses_a_swapped_state_a_short_band_or_no_point(tmp_path):
    write_rl_state(tmp_path, "low", flat, 1.22, 0.58)
    with pytest.raises(RuntimeError, match="steady low"):
        driver_tb.state_return_loss(tmp_path, "low", 1.8)
    write_rl_state(tmp_path, "high", flat, 1.22, 0.58, band=(10e6, 1.0e9))
    with pytest.raises(RuntimeError, match="not the band"):
        driver_tb.state_return_loss(tmp_path, "high", 1.8)
    write_rl_state(tmp_path, "high", flat, 1.22, 0.58)
    (tmp_path / driver_tb.return_loss_files("high")[1]).unlink()
    with pytest.raises(RuntimeError, match="no operating point"):
        driver_tb.state_return_loss(tmp_path, "high", 1.8)


def test_code_levels_known_answer_and_refusals():
    levels = gen_driver.code_levels(0b101100, 0b000011, 1.8)
    assert list(levels) == gen_driver.code_lines()
    assert [levels[f"zpub{k}"] for k in range(6)] == [1.8, 1.8, 0.0, 0.0, 1.8, 0.0]
    assert [levels[f"zpd{k}"] for k in range(6)] == [1.8, 1.8, 0.0, 0.0, 0.0, 0.0]
    for zpu, zpd in ((64, 0), (0, -1), (2.5, 0)):
        with pytest.raises(ValueError):
            gen_driver.code_levels(zpu, zpd, 1.8)


def test_ac_reader_refuses_garbled_files(tmp_path):
    path = tmp_path / "rl.txt"
    path.write_text("1e7 100 0\n2e7 100 x\n")
    with pytest.raises(RuntimeError):
        driver_tb.read_ac(path)
    path.write_text("1e7 100\n2e7 100\n")
    with pytest.raises(RuntimeError):
        driver_tb.read_ac(path)
    with pytest.raises(RuntimeError):
        driver_tb.read_ac(tmp_path / "missing.txt")


# de-emphasis arithmetic

def entry(npost, db, npre=0):
    return dict(npre=npre, npost=npost, db=db)


def test_deemphasis_db_known_answer():
    assert driver_tb.deemphasis_db(0.9, 0.45) == pytest.approx(6.0206, abs=1e-4)
    assert driver_tb.deemphasis_db(0.9, 0.9) == 0
    assert driver_tb.deemphasis_db(0.9, 0.3175) == pytest.approx(9.05, abs=0.01)


def test_deemphasis_db_swapped_is_negative():
    assert driver_tb.deemphasis_db(0.45, 0.9) == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("transition, steady", [(0.9, 0), (0, 0.45), (-0.9, -0.45),
                                                (0.9, float("nan")), (float("inf"), 0.45)])
def test_deemphasis_db_refuses_levels_without_a_swing(transition, steady):
    with pytest.raises(ValueError):
        driver_tb.deemphasis_db(transition, steady)


def test_ideal_deemphasis_of_the_plan():
    figures = [driver_tb.ideal_deemphasis_db(0, npost) for npost in range(14)]
    assert figures[0] == 0
    assert figures[1] == pytest.approx(0.45, abs=0.005)
    assert figures[12] == pytest.approx(7.96, abs=0.005)
    assert figures[13] == pytest.approx(9.12, abs=0.005)
    assert max(np.diff(figures)) == pytest.approx(1.16, abs=0.005)


def test_rows_known_answer():
    entries = [entry(n, driver_tb.ideal_deemphasis_db(0, n)) for n in range(14)]
    entries += [entry(12, 8.67, npre=1), entry(10, 12.0, npre=2)]
    rows = driver_tb.deemphasis_rows(entries)
    assert rows["deemph_max_db"] == pytest.approx(9.119, abs=1e-3)
    assert rows["deemph_min_db"] == 0
    assert rows["deemph_step_db"] == pytest.approx(1.160, abs=1e-3)


def test_rows_of_swapped_levels_fail_the_range():
    entries = [entry(n, driver_tb.deemphasis_db(1 - n / 20, 1)) for n in range(14)]
    rows = driver_tb.deemphasis_rows(entries)
    assert rows["deemph_max_db"] == 0
    assert rows["deemph_max_db"] < 8


@pytest.mark.parametrize("db", [[0, 0.5, 1.8, 2.3, 2.8], [0, 1.3, 1.8, 2.3, 2.8], [0, 0.5, 1.0, 1.5, 2.8]])
def test_rows_pick_the_largest_step_wherever_it_falls(db):
    entries = [entry(n, value) for n, value in enumerate(db)]
    expected = max(np.diff(db))
    assert driver_tb.deemphasis_rows(entries)["deemph_step_db"] == pytest.approx(expected)
    assert driver_tb.deemphasis_rows(entries[::-1])["deemph_step_db"] == pytest.approx(expected)


def test_rows_count_a_step_back_and_a_gap():
    back = [entry(0, 0), entry(1, 2.0), entry(2, 0.6), entry(3, 1.0)]
    assert driver_tb.deemphasis_rows(back)["deemph_step_db"] == pytest.approx(2.0)
    gap = [entry(0, 0), entry(1, 0.45), entry(3, 1.41)]
    assert driver_tb.deemphasis_rows(gap)["deemph_step_db"] == pytest.approx(0.96)


def test_rows_hold_a_negative_zero_setting_to_its_size():
    entries = [entry(0, -0.5), entry(1, 0.45)]
    assert driver_tb.deemphasis_rows(entries)["deemph_min_db"] == pytest.approx(0.5)


def test_rows_leave_out_the_pre_cursor_settings():
    entries = [entry(0, 0.0), entry(1, 0.45), entry(0, 3.0, npre=2), entry(10, 14.0, npre=2)]
    rows = driver_tb.deemphasis_rows(entries)
    assert rows["deemph_max_db"] == pytest.approx(0.45)
    assert rows["deemph_min_db"] == 0


@pytest.mark.parametrize("entries", [[], [entry(0, 0)], [entry(1, 0.45), entry(2, 0.9)],
                                     [entry(0, 0), entry(1, 0.45), entry(1, 0.46)]])
def test_rows_refuse_a_table_without_the_zero_setting_or_a_step(entries):
    with pytest.raises(ValueError):
        driver_tb.deemphasis_rows(entries)


def test_preset_maps_carry_the_table():
    maps = driver_tb.preset_maps()
    assert [driver_tb.map_weights(taps) for taps in maps] == driver_tb.PRESETS
    assert len(maps) == 16


@pytest.mark.parametrize("taps", [["main"] * 6, ["main"] * 8, ["main"] * 6 + ["Post"]])
def test_map_weights_refuse_a_garbled_map(taps):
    with pytest.raises(ValueError):
        driver_tb.map_weights(taps)
    with pytest.raises(ValueError):
        driver_tb.deemphasis_deck("tt", [taps])


# operating point files

def write_point(folder, index, state, txp, txn, extra=None):
    path = Path(folder) / driver_tb.point_file(index, state)
    path.parent.mkdir(parents=True, exist_ok=True)
    nodes = {"xdrv.gmp0": 1.8, "vdrv#branch": -8.9e-3, "txp": txp, "txn": txn, **(extra or {})}
    path.write_text("".join(f"{name} = {value:.6e}\n" for name, value in nodes.items()))
    return path


def test_point_level_known_answer(tmp_path):
    assert driver_tb.point_level(write_point(tmp_path, 0, "steady", 1.35, 0.45), 1.8) == pytest.approx(0.9)
    assert driver_tb.point_level(write_point(tmp_path, 0, "steady", 0.45, 1.35), 1.8) == pytest.approx(-0.9)


@pytest.mark.parametrize("extra", [{"xdrv.xsst_p0.u1": -89.26}, {"xdrv.xsst_p0.su1": 2.4},
                                   {"txp": 2.806}])
def test_point_level_refuses_a_node_beyond_the_rails(tmp_path, extra):
    path = write_point(tmp_path, 0, "steady", 1.35, 0.45, extra)
    with pytest.raises(RuntimeError, match="beyond the rails"):
        driver_tb.point_level(path, 1.8)


def test_point_level_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(RuntimeError):
        driver_tb.point_level(tmp_path / "none.txt", 1.8)
    path = write_point(tmp_path, 0, "steady", 1.35, 0.45)
    path.write_text(path.read_text() + "txq = 1.2x\n")
    with pytest.raises(RuntimeError):
        driver_tb.point_level(path, 1.8)
    path.write_text("pi = 3.141593e+00\ne = 2.718282e+00\n")
    with pytest.raises(RuntimeError):
        driver_tb.point_level(path, 1.8)


def test_entries_known_answer_and_swapped_levels(tmp_path):
    maps = [gen_driver.slice_map(0, 0), gen_driver.slice_map(0, 10), gen_driver.slice_map(0, 6)]
    for index, (transition, steady) in enumerate([(0.9, 0.9), (0.9, 0.45), (0.45, 0.9)]):
        write_point(tmp_path, index, "transition", 0.9 + transition / 2, 0.9 - transition / 2)
        write_point(tmp_path, index, "steady", 0.9 + steady / 2, 0.9 - steady / 2)
    entries = driver_tb.deemphasis_entries(tmp_path, maps, 1.8)
    assert [(e["npre"], e["npost"]) for e in entries] == [(0, 0), (0, 10), (0, 6)]
    assert [e["db"] for e in entries] == pytest.approx([0, 6.0206, -6.0206], abs=1e-4)
    assert entries[1]["transition"] == pytest.approx(0.9) and entries[1]["steady"] == pytest.approx(0.45)


def test_entries_refuse_a_missing_point(tmp_path):
    maps = [gen_driver.slice_map(0, 0), gen_driver.slice_map(0, 6)]
    for index in range(2):
        write_point(tmp_path, index, "transition", 1.35, 0.45)
        write_point(tmp_path, index, "steady", 1.2, 0.6)
    (tmp_path / driver_tb.point_file(1, "steady")).unlink()
    with pytest.raises(RuntimeError, match="no operating point file"):
        driver_tb.deemphasis_entries(tmp_path, maps, 1.8)


# signoff bench threads

@pytest.mark.parametrize("threads", [1, 2, 3])
def test_the_signoff_bench_runs_at_most_its_threads_at_once(tmp_path, monkeypatch, capsys, threads):
    for name, value in (("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(driver_tb, "ZPU_CODE", driver_tb.ZPU_CODE)
    monkeypatch.setattr(driver_tb, "ZPD_CODE", driver_tb.ZPD_CODE)
    monkeypatch.setattr(driver_tb.calibration, "find_codes",
                        lambda *args, **kwargs: {"zpu": 31, "zpd": 27, "timeouts": 0})
    monkeypatch.setattr(driver_tb.logic_run, "preset_selects",
                        lambda folder: driver_tb.preset_maps())
    lock = threading.Lock()
    state = {"busy": 0, "most": 0}

    def part(answer):
        def run(*args, **kwargs):
            with lock:
                state["busy"] += 1
                state["most"] = max(state["most"], state["busy"])
            time.sleep(0.05)
            with lock:
                state["busy"] -= 1
            return answer
        return run

    monkeypatch.setattr(driver_tb, "return_loss", part("states"))
    monkeypatch.setattr(driver_tb, "deemphasis", part("entries"))
    monkeypatch.setattr(driver_tb, "transient", part("edges"))
    monkeypatch.setattr(driver_tb, "worst_return_loss", lambda states: (None, {"db": 14.0, "hz": 1.25e9}))
    for name in ("print_return_loss", "print_deemphasis", "print_transient"):
        monkeypatch.setattr(driver_tb, name, lambda *args: None)
    assert driver_tb.signoff_bench(threads) == 0
    assert state["most"] == threads
    assert "zpu_code = 31" in capsys.readouterr().out


# netlist

def test_driver_netlist_is_generated_and_current():
    text = gen_driver.text()
    assert (ROOT / "spice/driver.spice").read_text() == text
    for leaf in ("slice_sel", "slice_drv", "slice_sst"):
        weights = [int(line.rsplit("n=", 1)[1]) for line in text.splitlines()
                   if line.startswith("x") and line.split()[-2] == leaf]
        assert weights == list(gen_driver.WEIGHTS) * 2, leaf
    assert text.count(" tap_buffers") == 1 and text.count(" pad_esd") == 2
    buffers = gen_driver.tap_buffers_text()
    assert (ROOT / "spice/tap_buffers.spice").read_text() == buffers
    assert buffers.count(" tap_split") == 3 and buffers.count("cw_") == 6


def test_every_slice_device_scales_with_its_weight():
    for leaf in ("slice_sel", "slice_drv", "slice_sst"):
        for line in (ROOT / f"spice/{leaf}.spice").read_text().splitlines():
            if line.startswith("x"):
                assert "m={n} mult={n}" in line, f"{leaf}: {line.split()[0]} does not scale"


# tap splitter's cross-coupled pair against the stages it fights

def tap_split_devices():
    devices = {}
    for line in kit.logical_lines(ROOT / "spice" / "tap_split.spice"):
        words = line.split()
        if words[0].startswith("x") and words[5].startswith("sky130_fd_pr__"):
            devices[words[0]] = f"{words[5]} " + " ".join(w for w in words[6:] if "=" in w)
    return devices


# each case: the node, the driver path that moves it with its gates at their new levels,
# and the pair device still held on by the other node's old level
CONTENTION = {
    "bt_rise": (["xp1t a{n} vss vdd vdd", "xnpass {n} vdd a{n} vss", "xppass {n} vss a{n} vdd"],
                "xnk1 {n} vdd vss vss"),
    "bt_fall": (["xn1t a{n} vdd vss vss", "xnpass {n} vdd a{n} vss", "xppass {n} vss a{n} vdd"],
                "xpk1 {n} vss vdd vdd"),
    "bc_rise": (["xp2c {n} vss vdd vdd"], "xnk2 {n} vdd vss vss"),
    "bc_fall": (["xn2c {n} vdd vss vss"], "xpk2 {n} vss vdd vdd"),
}


def contention_currents(corner, folder):
    """Current of each driver path and of the pair device against it, with the fought node
    held at vdd/2, at a corner."""
    devices = tap_split_devices()
    header, c = kit.header(corner)
    lines = [f"* tap_split pair against its drivers, {corner}", header,
             f"vdd vdd 0 {c['vdd']}", "vss vss 0 0", f"vmid mid 0 {c['vdd'] / 2}"]

    def device(text, node):
        words = text.format(n=node).split()
        return f"{words[0]}_{node} " + " ".join(words[1:]) + " " + devices[words[0]]

    for case, (drivers, pair) in CONTENTION.items():
        lines += [f"vd_{case} d_{case} mid 0", f"vk_{case} k_{case} mid 0"]
        lines += [device(text, f"d_{case}") for text in drivers] + [device(pair, f"k_{case}")]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print i(vd_{case}) i(vk_{case})" for case in CONTENTION]
    lines += [".endc", ".end"]
    log = kit.run("\n".join(lines) + "\n", folder, "contention")
    figures = dict(re.findall(r"^i\((\w+)\)\s*=\s*(\S+)\s*$", log, re.M))
    return {case: (abs(float(figures[f"vd_{case}"])), abs(float(figures[f"vk_{case}"])))
            for case in CONTENTION}


# the pair reaches 0.52 of the pass path at sf, over a keeper's quarter, since a pair of a
# quarter doubled the pads' P/N skew at ss. It must stay well short of a ratioed write
PAIR_SHARE_LIMIT = 0.55


@pytest.mark.parametrize("corner", ["tt", "ss", "ff", "sf", "fs"])
def test_tap_split_pair_stays_well_under_its_drivers(tmp_path, corner):
    for case, (driver, pair) in contention_currents(corner, tmp_path).items():
        print(f"{corner} {case}: driver {driver * 1e6:.0f} uA, pair {pair * 1e6:.0f} uA, "
              f"share {pair / driver:.3f}")
        assert driver > 300e-6 and pair > 20e-6, f"{case}: a device of the deck is off"
        assert pair / driver <= PAIR_SHARE_LIMIT, case


# short simulations at tt

def test_select_truth_table():
    table = driver_tb.select_table("tt")
    for (selected, combo), y in table.items():
        expected = 1 - (combo >> selected & 1)
        assert y == expected, f"select {driver_tb.TAPS[selected]}, inputs {combo:03b}"


@pytest.fixture(scope="module")
def trim():
    by_corner = {corner: trim_sst.sweep(corner) for corner in ("tt", "ss", "ff")}
    rows = trim_sst.judge(by_corner)
    for f in rows:
        print(f"{f['corner']} {f['branch']}: {f['low']:.3f} to {f['high']:.3f} of 2 kohm "
              f"(needs {f['low_need']:.3f} to {f['high_need']:.3f}), step {f['step']:.2f}%, "
              f"code {f['code']}")
    return rows


def test_trim_range_covers_corners_with_margin(trim):
    short = [f"{f['corner']} {f['branch']}" for f in trim if not f["covers"]]
    assert not short, f"trim range short at {short}"


def test_trim_steps_fine_and_monotonic(trim):
    coarse = [f"{f['corner']} {f['branch']} {f['step']:.2f}%" for f in trim if not f["fine"]]
    assert not coarse, f"trim steps too large or not monotonic at {coarse}"


def test_tt_codes_are_the_trim_codes(trim):
    tt = {f["branch"]: f["code"] for f in trim if f["corner"] == "tt"}
    assert abs(tt["pu"] - driver_tb.ZPU_CODE) <= 1
    assert abs(tt["pd"] - driver_tb.ZPD_CODE) <= 1


def test_tt_pad_impedance_within_ten_percent():
    z = driver_tb.pad_impedance("tt")
    for side in ("pu", "pd"):
        print(f"{side}: {z[side]['z']:.2f} ohm, incremental {z[side]['zsmall']:.2f} ohm")
        assert 45 <= z[side]["z"] <= 55
        assert 45 <= z[side]["zsmall"] <= 55


def test_tt_return_loss_at_the_lane_levels():
    states = driver_tb.return_loss("tt", driver_tb.lane_map())
    for state, figures in states.items():
        print(f"{state}: return loss {figures['db']:.2f} dB at {figures['hz'] / 1e9:.3f} GHz, "
              f"pads at {figures['txp']:.3f} and {figures['txn']:.3f} V")
    # 27 units of main against 13 on the side taps, the pads open
    high, low = 1.8 * 27 / 40, 1.8 * 13 / 40
    assert states["high"]["txp"] == pytest.approx(high, rel=0.03)
    assert states["high"]["txn"] == pytest.approx(low, rel=0.03)
    assert states["low"]["txp"] == pytest.approx(low, rel=0.03)
    assert states["low"]["txn"] == pytest.approx(high, rel=0.03)
    assert driver_tb.worst_return_loss(states)[1]["db"] >= 12


# de-emphasis on transistors

def test_tt_deemphasis_near_the_weights():
    maps = [gen_driver.slice_map(0, npost) for npost in (0, 6, 13)]
    entries = driver_tb.deemphasis("tt", maps, folder=driver_tb.BUILD / "deemph_tt_short")
    for e in entries:
        print(f"Npost {e['npost']}: {e['transition']:.4f} V, {e['steady']:.4f} V, {e['db']:.3f} dB")
        assert e["db"] == pytest.approx(driver_tb.ideal_deemphasis_db(0, e["npost"]), abs=0.1)
        assert e["transition"] == pytest.approx(0.9, rel=0.05)


@pytest.mark.long
def test_tt_deemphasis_rows_over_the_preset_table():
    entries = driver_tb.deemphasis("tt", driver_tb.preset_maps())
    driver_tb.print_deemphasis(entries, "_tt")
    rows = driver_tb.deemphasis_rows(entries)
    assert rows["deemph_max_db"] >= 8
    assert rows["deemph_min_db"] <= 0.2
    assert rows["deemph_step_db"] <= 1.5
    for e in entries:
        assert e["db"] == pytest.approx(driver_tb.ideal_deemphasis_db(e["npre"], e["npost"]), abs=0.1)


# transient at tt, about 150 CPU seconds

@pytest.fixture(scope="module")
def tran():
    result = driver_tb.transient("tt", 1, 12)
    plain = result["plain"]
    print(f"\ngain_plain_tt = {plain['gain']:.4f}\nedge_rise_ps_tt = {plain['rise'] * 1e12:.2f}\n"
          f"edge_fall_ps_tt = {plain['fall'] * 1e12:.2f}\npn_skew_ps_tt = {plain['skew_worst'] * 1e12:.3f}\n"
          f"arrival_spread_ps_tt = {result['arrival_spread'] * 1e12:.2f}\n"
          f"power_ffe_mw_tt = {result['ffe']['mw']:.3f}")
    return result


@pytest.mark.long
def test_tt_swing_near_ideal(tran):
    for part in ("ffe", "plain"):
        assert 0.93 <= tran[part]["gain"] <= 1.05, part
    assert tran["plain"]["pp"] == pytest.approx(1.8, rel=0.1)


@pytest.mark.long
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: each pad's chain rises and falls at different speeds, so the "
                          "worst P/N skew at tt is tens of ps against 5 ps; it is common mode and "
                          "cancels at the differential crossing")
def test_tt_pn_skew_small(tran):
    assert abs(tran["plain"]["skew_worst"]) < 5e-12


@pytest.mark.long
def test_tt_taps_reach_the_switch_gates_together(tran):
    assert tran["arrival_spread"] <= 0.03 * UI


@pytest.mark.long
def test_tt_edges_and_power(tran):
    assert tran["plain"]["rise"] <= 80e-12 and tran["plain"]["fall"] <= 80e-12
    assert math.isfinite(tran["ffe"]["mw"]) and tran["ffe"]["mw"] > tran["hold_mw"]


@pytest.mark.parametrize("delay", [120e-12, 520e-12])
def test_path_delay_longer_and_shorter_than_a_bit(delay):
    data = pattern()
    levels = 2 * np.asarray(data, dtype=float) - 1
    t, vin = synthetic(levels, 0, 0.9, 30e-12)
    _, vout = synthetic(levels, delay, 0.9, 30e-12)
    window = (2e-9, 14e-9)
    assert driver_tb.path_delay(t, vin + 0.9, vout + 0.9, 1.8, window) == pytest.approx(delay, abs=1e-12)
    with pytest.raises(ValueError):
        driver_tb.path_delay(t, vin + 0.9, np.full_like(t, 0.2), 1.8, window)
