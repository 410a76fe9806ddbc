import re

import numpy as np
import pytest

from bench import cmp_tb, kit

BUILD = kit.ROOT / "build" / "cmp" / "test"


def comparator(levels, rising_trip, falling_trip):
    """Decisions of an ideal comparator on a staircase that trips at rising_trip while
    the levels go up and at falling_trip while they come down."""
    out, previous = [], None
    for level in levels:
        going_up = previous is None or level > previous
        out.append(int(level > (rising_trip if going_up else falling_trip)))
        previous = level
    return out


def log_of(values):
    return "\n".join(f"out_{k}               =  {v}" for k, v in enumerate(values)) + "\n"


# staircase and trip known answers

def test_staircase_goes_up_and_back():
    assert np.allclose(cmp_tb.staircase(-1, 1, 0.5), [-1, -0.5, 0, 0.5, 1, 0.5, 0, -0.5, -1])
    with pytest.raises(ValueError):
        cmp_tb.staircase(1, -1, 0.5)
    with pytest.raises(ValueError):
        cmp_tb.staircase(-1, 1, 0)


@pytest.mark.parametrize("rising, falling", [(0.73, 0.53), (0.53, 0.33), (-3.27, -3.07)])
def test_trip_points_known_answer(rising, falling):
    levels = cmp_tb.staircase(-5, 5, 0.1)
    up, down = cmp_tb.trip_points(levels, comparator(levels, rising, falling))
    # each trip is the midpoint of the two levels around it
    assert up == pytest.approx(np.floor(rising * 10 + 1e-9) / 10 + 0.05, abs=1e-9)
    assert down == pytest.approx(np.floor(falling * 10 + 1e-9) / 10 + 0.05, abs=1e-9)


def test_trip_points_in_both_orders_of_hysteresis():
    levels = cmp_tb.staircase(-2, 2, 0.1)
    assert cmp_tb.trip_points(levels, comparator(levels, 0.42, -0.38)) == pytest.approx((0.45, -0.35))
    assert cmp_tb.trip_points(levels, comparator(levels, -0.38, 0.42)) == pytest.approx((-0.35, 0.45))


def test_trip_points_catch_a_swapped_output():
    levels = cmp_tb.staircase(-2, 2, 0.1)
    outs = [1 - d for d in comparator(levels, 0.42, 0.42)]
    with pytest.raises(ValueError, match="wrong way"):
        cmp_tb.trip_points(levels, outs)


@pytest.mark.parametrize("stuck", [0, 1])
def test_trip_points_refuse_a_stuck_comparator(stuck):
    levels = cmp_tb.staircase(-2, 2, 0.1)
    with pytest.raises(ValueError, match="does not turn over"):
        cmp_tb.trip_points(levels, [stuck] * len(levels))


def test_trip_points_take_narrow_chatter_and_refuse_wide():
    levels = cmp_tb.staircase(-1, 1, 0.1)
    outs = comparator(levels, 0.02, 0.02)
    top = int(np.argmax(levels))
    narrow = list(outs)
    narrow[top - 10], narrow[top - 9] = 1, 0
    up, down = cmp_tb.trip_points(levels, narrow)
    assert up == pytest.approx(0.05) and down == pytest.approx(0.05)
    wide = list(outs)
    wide[top - 17] = 1
    with pytest.raises(ValueError, match="back and forth"):
        cmp_tb.trip_points(levels, wide)


def test_trip_points_refuse_unequal_lists():
    levels = cmp_tb.staircase(-1, 1, 0.1)
    with pytest.raises(ValueError):
        cmp_tb.trip_points(levels, comparator(levels, 0, 0)[:-1])


def test_level_sources_put_each_level_across_the_inputs():
    levels = [3.0, -7.5, 12.25, 0.0]
    lines = cmp_tb.level_sources(levels, 0.9)
    waves = {}
    for line in lines:
        name = line.split()[0]
        values = [float(x) for x in re.search(r"pwl\((.*)\)", line).group(1).split()]
        waves[name] = (np.array(values[0::2]), np.array(values[1::2]))
    for k, level in enumerate(levels):
        at = cmp_tb.strobe_rise(k)
        vp = np.interp(at, *waves["vinp"])
        vn = np.interp(at, *waves["vinn"])
        assert 1e3 * (vp - vn) == pytest.approx(level, abs=1e-6)
        assert (vp + vn) / 2 == pytest.approx(0.9, abs=1e-9)


def test_out_is_read_in_precharge_before_the_next_strobe():
    for k in range(3):
        assert cmp_tb.strobe_rise(k) + cmp_tb.PERIOD / 2 < cmp_tb.read_time(k) < cmp_tb.strobe_rise(k + 1)


# log readers

def test_decisions_known_answer():
    assert cmp_tb.decisions(log_of([1.79, 0.001, 1.8, 0.0]), 4, 1.8) == [1, 0, 1, 0]


@pytest.mark.parametrize("log", [
    log_of([1.8, 0.0, 1.8])[:-1].rsplit("\n", 1)[0],
    log_of([1.8, 0.0]) + "out_1 = 0.0\n",
    log_of([1.8, "nan?", 1.8]),
    log_of([1.8, 0.9, 1.8]),
    log_of([1.8, 0.0, 1.8, 0.0]),
    "",
])
def test_decisions_refuse_missing_garbled_or_undecided_lines(log):
    with pytest.raises(RuntimeError):
        cmp_tb.decisions(log, 3, 1.8)


def test_ref_parse_known_answer():
    f = cmp_tb.ref_parse("ref_v = 9.018000e-01\nref_ua = 3.000000e+01\n", 1.8)
    assert f["error_mv"] == pytest.approx(1.8)
    assert f["error_pct"] == pytest.approx(0.2)
    assert f["current_ua"] == pytest.approx(30)


@pytest.mark.parametrize("log", ["ref_v = 9.0e-01\n", "ref_ua = 30\n", "ref_v = abc\nref_ua = 30\n",
                                 "ref_v = 1.8\nref_ua = 30\n", "ref_v = 0.9\nref_ua = -30\n"])
def test_ref_parse_refuses_missing_or_garbled_lines(log):
    with pytest.raises(RuntimeError):
        cmp_tb.ref_parse(log, 1.8)


def test_worst_in_both_orders():
    assert cmp_tb.worst({"a": 3.0, "b": -5.0}) == ("b", -5.0)
    assert cmp_tb.worst({"b": -5.0, "a": 3.0}) == ("b", -5.0)
    assert cmp_tb.worst({"a": 5.0, "b": -3.0}) == ("a", 5.0)
    with pytest.raises(ValueError):
        cmp_tb.worst({})


def test_models_need_a_corner_or_an_environment():
    with pytest.raises(ValueError):
        cmp_tb.models()


# simulations

@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_out_follows_the_input_sign(corner):
    lines, vdd = cmp_tb.models(corner)
    # 360 mV is the averagers' split at 40% and 60% duty
    levels = [50.0, -50.0, 360.0, -360.0, 50.0]
    log = kit.run(cmp_tb.deck(lines, vdd, levels), BUILD / f"sign_{corner}", "cmp")
    assert cmp_tb.decisions(log, len(levels), vdd) == [1, 0, 1, 0, 1]


@pytest.fixture(scope="module")
def nominal_offset():
    lines, vdd = cmp_tb.models("tt")
    return cmp_tb.switching_point_mv(BUILD / "offset_tt", lines, vdd)


def test_nominal_offset_is_zero(nominal_offset):
    # the netlist is symmetric, so only mismatch can move the trip
    assert abs(nominal_offset) < 0.1


@pytest.mark.parametrize("added", [6.0, -6.0])
def test_added_bench_offset_moves_the_measurement(nominal_offset, added):
    lines, vdd = cmp_tb.models("tt")
    measured = cmp_tb.switching_point_mv(BUILD / f"offset_tt_{added:+.0f}", lines, vdd, added_offset_mv=added)
    assert measured - nominal_offset == pytest.approx(added, abs=1.0)


def test_reference_sits_at_half_the_supply():
    f = cmp_tb.ref_figures(BUILD / "ref_tt", "tt")
    assert abs(f["error_mv"]) < 0.05
    assert 20 < f["current_ua"] < 45


def test_missing_model_file_fails(tmp_path):
    env = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
           "SIGNOFF_VDD": "1.8"}
    with pytest.raises(RuntimeError):
        cmp_tb.offset_mv(tmp_path / "offset", env=env)
