import numpy as np
import pytest

from bench import channel, link_tb, measure
from model import link, statistical, training

# a bowl with its top at (2, 9): 300 mV there, 10 mV less a unit of Npost and 25 a unit of Npre
TOP = (2, 9)


def bowl(npre, npost):
    return 0.3 - 0.025 * abs(npre - TOP[0]) - 0.010 * abs(npost - TOP[1])


def register(start=(0, 0), moves=None):
    """A logic that keeps the driver's limits and refuses past them."""
    def run(requests):
        states = []
        npre, npost = start
        for request in requests:
            status = {"pre": "not_updated", "main": "not_updated", "post": "not_updated"}
            if "preset" in request:
                npre, npost = start
            for tap in ("post", "pre"):
                if tap not in request:
                    continue
                step = 1 if request[tap] == "increment" else -1
                target = (npre + step, npost) if tap == "pre" else (npre, npost + step)
                if min(target) < 0:
                    status[tap] = "minimum"
                elif not training.legal(*target):
                    status[tap] = "maximum"
                else:
                    npre, npost = target
                    status[tap] = "updated"
            if moves is not None:
                npre, npost = moves(npre, npost)
            states.append({"npre": npre, "npost": npost, "status": status})
        return states
    return run


def test_settings_keep_the_main_slice():
    found = training.settings()
    # of the 190 with Npre + Npost at most 18, ten need a slice twice, (4, 7) the first
    assert len(found) == 180
    assert (0, 18) in found and (18, 0) in found and (9, 9) in found
    assert (1, 18) not in found and (19, 0) not in found and (-1, 0) not in found
    assert (4, 7) not in found and (7, 7) not in found and (3, 7) in found


def test_search_climbs_to_the_top_of_a_bowl():
    result = training.adapt(bowl, register())
    assert result.converged
    assert result.final == TOP
    assert result.height == pytest.approx(0.3)
    # nine up post, one past and back, two up pre, one past and back; at the new Npre
    # post is tried once more each way, and (1, 9) is known
    assert result.count == 9 + 2 + 2 + 2 + 2 + 2
    heights = [step.height for step in result.steps]
    assert heights[0] == pytest.approx(bowl(0, 0))


def test_search_reports_refusals_at_the_limits():
    def edge(npre, npost):
        return 0.1 + 0.01 * npost - 0.02 * npre

    result = training.adapt(edge, register())
    assert result.final == (0, 18)
    refused = [step for step in result.steps if "maximum" in step.status.values()
               or "minimum" in step.status.values()]
    assert [step.status["post"] for step in refused if "post" in step.request] == ["maximum"]
    # at (0, 18) a pre-cursor unit would take main's slice
    assert [step.status["pre"] for step in refused if "pre" in step.request] == ["maximum",
                                                                                 "minimum"]
    assert result.converged


def test_search_stops_on_its_count():
    result = training.adapt(bowl, register(), limit=5)
    assert not result.converged
    assert result.count == 5
    assert result.final == (0, 5)


def test_search_refuses_a_logic_that_moves_elsewhere():
    with pytest.raises(RuntimeError, match="not"):
        training.adapt(bowl, register(moves=lambda npre, npost: (npre, 2 * npost)))


def test_exhaustive_finds_the_best_in_either_order():
    heights, best = training.exhaustive(bowl)
    assert best == TOP and len(heights) == 180
    _, best = training.exhaustive(lambda npre, npost: -bowl(npre, npost))
    assert best == (18, 0)
    with pytest.raises(ValueError, match="nan"):
        training.exhaustive(lambda npre, npost: float("nan"))


def test_loss_is_a_share_of_the_best():
    assert training.loss_pct(0.19, 0.2) == pytest.approx(5.0)
    assert training.loss_pct(0.2, 0.2) == 0.0
    assert training.loss_pct(0.21, 0.2) == pytest.approx(-5.0)
    for bad in ((0.1, 0.0), (0.1, -0.1), (float("nan"), 0.2)):
        with pytest.raises(ValueError):
            training.loss_pct(*bad)


def unit_like():
    tau = np.arange(0, 200) * link.DT
    rise = np.clip(tau / 100e-12, 0, 1) * 0.03
    offsets = {key: 100e-12 if key[0] == "even" else 500e-12 for key in link.CLASSES}
    steps = {"pre": {"rise": -rise, "fall": rise}, "main": {"rise": rise, "fall": -rise},
             "post": {"rise": -rise, "fall": rise}}
    return link.Link(steps=steps, baseline=0.0, offsets={tap: dict(offsets) for tap in link.TAPS})


def test_unit_link_undoes_the_scaling_of_each_tap():
    unit = unit_like()
    weighted = statistical.scaled_link(unit, (2, 33, 5))
    assert weighted.steps["main"]["rise"][-1] == pytest.approx(33 * 0.03)
    assert weighted.steps["post"]["rise"][-1] == pytest.approx(-5 * 0.03)
    assert weighted.steps["pre"]["fall"][-1] == pytest.approx(2 * 0.03)
    assert weighted.baseline == pytest.approx(-(33 - 7) * 0.03 / 2)
    back = link.unit_link(weighted, {"pre": 2, "main": 33, "post": 5})
    for tap in link.TAPS:
        assert np.allclose(back.steps[tap]["rise"], unit.steps[tap]["rise"])
    with pytest.raises(ValueError, match="no units"):
        link.unit_link(weighted, {"pre": 0, "main": 35, "post": 5})
    for bad in ((-1, 0), (20, 20), (1.5, 2)):
        with pytest.raises(ValueError):
            link.tap_units(*bad)


def clock_and_line(bits, first_slot, offsets, periods=40, vdd=1.8):
    """A clk from t = 1 ns and a main line that carries bits from first_slot, each edge at
    its parity's offset after the clk rising edge."""
    dt = 1e-12
    time = np.arange(0, 1e-9 + periods * 800e-12, dt)
    clk = np.where(((time - 1e-9) % 800e-12 < 400e-12) & (time >= 1e-9), vdd, 0.0)
    line = np.zeros_like(time)
    for index, bit in enumerate(bits):
        slot = first_slot + index
        start = 1e-9 + (slot // 2) * 800e-12 + offsets["even" if slot % 2 == 0 else "odd"]
        line[time >= start] = bit * vdd
    return time, clk, line


def test_data_start_finds_word_one_in_either_parity():
    offsets = {"even": 150e-12, "odd": 550e-12}
    classes = {key: offsets[key[0]] for key in link.CLASSES}
    words = [0xA5C3, 0x1234, 0xBEEF]
    bits = [(word >> bit) & 1 for word in words for bit in range(16)]
    for first in (6, 7):
        time, clk, line = clock_and_line(bits, first, offsets)
        slot, edge = link_tb.data_start(time, clk, line, 1.8, classes, words)
        assert slot == first + 16
        rises = measure.crossings(time, clk, 0.9, True)
        assert edge == pytest.approx(rises[(first + 16) // 2])


def test_data_start_needs_exactly_one_match():
    offsets = {"even": 150e-12, "odd": 550e-12}
    classes = {key: offsets[key[0]] for key in link.CLASSES}
    words = [0xA5C3, 0x1234, 0xBEEF]
    bits = [(word >> bit) & 1 for word in words for bit in range(16)]
    time, clk, line = clock_and_line(bits, 6, offsets)
    with pytest.raises(ValueError, match="0 slots"):
        link_tb.data_start(time, clk, line, 1.8, classes, [0, 0x5555, 0x5555])
    with pytest.raises(ValueError, match="not one"):
        link_tb.data_start(time, clk, np.zeros_like(line), 1.8, classes, [1, 0, 0, 0])


def test_start_eye_keeps_the_slot_parity_and_the_lane_time():
    unit = unit_like()
    weighted = statistical.scaled_link(unit, (0, 40, 0))
    bits = np.tile([1, 0, 0, 1, 1, 1, 0, 1, 0, 0], 30)
    sent = list(bits[:10])
    for slot in (40, 41):
        edge = 20e-9
        window = (edge + 40 * link.UI, edge + 140 * link.UI)
        eye = link.start_eye(weighted, bits, (slot, edge), window, sent)
        assert eye.errors == 0
        assert eye.height_mv == pytest.approx(2 * 40 * 0.03 * 1e3 / 2 * 2 / 2, rel=0.02)
    with pytest.raises(ValueError, match="outside"):
        link.start_eye(weighted, bits, (40, 20e-9), (1e-9, 30e-9), sent)


def test_a_scaled_cable_keeps_its_sections(tmp_path):
    text = channel.write_scaled(tmp_path / "half.spice", 0.5).read_text()
    assert text.count("\nt") == 3 * 40 and "0.5 m of cable" in text
    assert channel.write_scaled(tmp_path / "one.spice", 1.0).read_text() == channel.netlist()
    with pytest.raises(ValueError, match="whole number"):
        channel.write_scaled(tmp_path / "odd.spice", 0.333)


def test_only_taps_that_hold_a_slice_are_stepped():
    assert link_tb.driven_taps(["main"] * 7) == ["main"]
    assert link_tb.driven_taps(["main", "post", "main", "pre"]) == ["pre", "main", "post"]


def test_the_lane_takes_a_trained_setting_through_the_logic(tmp_path):
    from bench import gen_driver, lane
    assert lane.trained_selects(tmp_path / "taps", 0, 14) == gen_driver.slice_map(0, 14)
    assert lane.trained_selects(tmp_path / "other", 2, 10) == gen_driver.slice_map(2, 10)
