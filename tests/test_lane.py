import pytest

import numpy as np

from bench import driver_tb, gen_driver, kit, lane, link_tb

PROFILE = """Total analysis time (seconds) = 365.8
Transient timepoints = 4589
Accepted timepoints = 4476
Rejected timepoints = 113
Transient iterations = 24906
"""


def test_profile_known_answer():
    p = kit.transient_profile(PROFILE)
    assert p == {"time_points": 4589, "accepted": 4476, "rejected": 113,
                 "iterations": 24906, "analysis_s": 365.8}


@pytest.mark.parametrize("text", [PROFILE.replace("Rejected timepoints = 113\n", ""),
                                  PROFILE + "Transient iterations = 5\n",
                                  PROFILE.replace("24906", "many")])
def test_profile_refuses_a_missing_doubled_or_garbled_line(text):
    with pytest.raises(RuntimeError):
        kit.transient_profile(text)


def test_code_levels_polarity():
    levels = driver_tb.code_levels(0b000001, 0b100000, 1.8)
    assert set(levels) == set(gen_driver.code_lines())
    assert levels["zpub0"] == 0.0 and levels["zpub1"] == 1.8
    assert levels["zpd5"] == 1.8 and levels["zpd0"] == 0.0


def test_static_lines_select_one_tap_a_slice():
    taps = driver_tb.slice_map(1, 12)
    rails = link_tb.static_lines(taps, 28, 28)
    assert set(gen_driver.select_lines() + gen_driver.code_lines()) <= set(rails)
    for s, tap in enumerate(taps):
        high = [b for b in range(3) if rails[f"sel{s}_{b}"] == "vdrv"]
        assert high == [driver_tb.TAPS.index(tap)]
        assert all(rails[f"selb{s}_{b}"] != rails[f"sel{s}_{b}"] for b in range(3))
    assert driver_tb.tap_weights(taps) == {"pre": 1, "main": 27, "post": 12}
    # code 28: legs 2, 3 and 4 on; pull-up lines active low
    assert [rails[f"zpub{k}"] for k in range(6)] == ["vdrv", "vdrv", "vss", "vss", "vss", "vdrv"]
    assert [rails[f"zpd{k}"] for k in range(6)] == ["vss", "vss", "vdrv", "vdrv", "vdrv", "vss"]


def test_first_data_counts_back_from_the_window():
    time = np.arange(0, 30e-9, 2e-12)
    diff = np.where(time < 14e-9, -0.3, 0.2)
    assert lane.first_data_ui(time, diff, 25.2e-9) == pytest.approx(28.0, abs=0.01)
    late = np.where(time < 20e-9, -0.3, -0.2)
    assert lane.first_data_ui(time, late, 25.2e-9) == pytest.approx(13.0, abs=0.01)
    with pytest.raises(ValueError):
        lane.first_data_ui(time, np.full(time.size, -0.3), 25.2e-9)
