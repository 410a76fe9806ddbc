import numpy as np
import pytest

from bench import channel

LOSS_TARGET = 14.0
LOSS_TOLERANCE = 0.1
S21_TOLERANCE = 0.3
PEAK_TOLERANCE = 0.03
PEAK_TIME_TOLERANCE = 10e-12
WAVEFORM_TOLERANCE = 0.03
PULSE_STOP = 12e-9
PULSE_STEP = 2e-12


@pytest.fixture(scope="module")
def ac():
    return channel.cable_sdd21(channel.BUILD / "test_ac")


@pytest.fixture(scope="module")
def reference():
    t, v = channel.reference_pulse()
    keep = t <= PULSE_STOP
    return t[keep], v[keep]


@pytest.fixture(scope="module")
def cable(reference):
    t, v = channel.cable_pulse(channel.BUILD / "test_pulse", stop=PULSE_STOP, step=PULSE_STEP)
    return np.interp(reference[0], t, v)


def test_netlist_is_current():
    assert channel.NETLIST.read_text() == channel.netlist()


def test_modes_are_sane():
    f = np.array([1.25e9])
    z_odd, delay_odd = channel.mode_figures(f, "odd")
    z_even, delay_even = channel.mode_figures(f, "even")
    assert abs(abs(z_odd[0]) - 50) < 1.5
    assert 55 < abs(z_even[0]) < 70
    assert abs(delay_odd[0] - 5e-9) < 0.1e-9
    assert abs(delay_even[0] / delay_odd[0] - 1) < 0.02


def test_loss_at_nyquist(ac):
    f, s21 = ac
    index = np.flatnonzero(np.abs(f - 1.25e9) < 1)
    assert len(index) == 1
    loss = channel.loss_db(s21[index[0]])
    print(f"sdd21 loss at 1.25 GHz: {loss:.2f} dB")
    assert abs(loss - LOSS_TARGET) <= LOSS_TOLERANCE, f"loss {loss:.3f} dB at 1.25 GHz"


def test_netlist_is_passive():
    kinds = {line.split()[0][0].lower() for line in channel.netlist().splitlines()
             if line.strip() and not line.startswith(("*", "."))}
    assert kinds <= set("rclt"), f"element kinds {sorted(kinds)}"
    values = [float(line.split()[3]) for line in channel.netlist().splitlines()
              if line[:1] in "rcl"]
    assert min(values) > 0


def test_cable_matches_rlgc(ac):
    f, s21 = ac
    assert f[0] <= 10e6 and f[-1] >= 5e9
    error = np.abs(channel.loss_db(s21) - channel.loss_db(channel.rlgc_sdd21(f)))
    worst = np.argmax(error)
    print(f"sdd21 against the equations: largest error {error[worst]:.3f} dB at {f[worst] / 1e9:.2f} GHz")
    assert error[worst] <= S21_TOLERANCE, f"{error[worst]:.3f} dB at {f[worst] / 1e9:.2f} GHz"


def test_pulse_matches_fft(reference, cable):
    t, expected = reference
    assert 0.05 < expected.max() < 0.5
    errors = channel.compare_pulses(t, expected, cable)
    assert errors["peak"] <= PEAK_TOLERANCE, f"peak off by {errors['peak']:.1%}"
    assert errors["peak_time"] <= PEAK_TIME_TOLERANCE, \
        f"peak time off by {errors['peak_time'] * 1e12:.1f} ps"
    assert errors["waveform"] <= WAVEFORM_TOLERANCE, \
        f"waveform off by {errors['waveform']:.1%} of the peak"


def test_pulse_under_lane_integration(reference):
    t, expected = reference
    t_gear, v_gear = channel.cable_pulse(channel.BUILD / "test_pulse_gear", stop=PULSE_STOP,
                                         step=PULSE_STEP, options="klu method=gear",
                                         max_step=20e-12)
    errors = channel.compare_pulses(t, expected, np.interp(t, t_gear, v_gear))
    print(f"gear pulse: peak off {errors['peak']:.1%}, waveform off {errors['waveform']:.1%}")
    assert errors["peak_time"] <= PEAK_TIME_TOLERANCE
    assert errors["peak"] <= PEAK_TOLERANCE
    assert errors["waveform"] <= WAVEFORM_TOLERANCE


@pytest.mark.parametrize("scale, shift", [(2.0, 0.0), (0.5, 0.0), (1.0, 100e-12), (1.0, -100e-12)])
def test_pulse_check_catches_gross_errors(reference, scale, shift):
    t, expected = reference
    bad = scale * np.interp(t - shift, t, expected)
    errors = channel.compare_pulses(t, expected, bad)
    if scale != 1:
        assert errors["peak"] > PEAK_TOLERANCE
    if shift:
        assert errors["peak_time"] > PEAK_TIME_TOLERANCE
    assert errors["waveform"] > WAVEFORM_TOLERANCE


def test_pulse_check_rejects_bad_input(reference):
    t, expected = reference
    with pytest.raises(ValueError):
        channel.compare_pulses(t, expected, expected[:-1])
    with pytest.raises(ValueError):
        channel.compare_pulses(t, np.zeros_like(expected), expected)


GOOD_AC = (" frequency       sdd21           sdd21\n"
           " 1.00000000e+07  9.5e-01 -1.0e-02\n"
           " 2.00000000e+07  9.4e-01 -2.0e-02\n")


@pytest.mark.parametrize("text", [
    "",
    GOOD_AC.replace("sdd21 ", "vd ", 1),
    GOOD_AC.replace("9.4e-01", "9.4e-O1"),
    GOOD_AC.replace(" -2.0e-02", ""),
    GOOD_AC.replace("2.00000000e+07", "1.00000000e+07"),
    GOOD_AC.replace("9.4e-01", "nan"),
    GOOD_AC.split("\n")[0] + "\n",
])
def test_ac_reader_rejects_garbled(tmp_path, text):
    path = tmp_path / "sdd21.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        channel.read_ac(path)


def test_ac_reader_rejects_short_and_missing(tmp_path):
    path = tmp_path / "sdd21.txt"
    path.write_text(GOOD_AC)
    f, s21 = channel.read_ac(path, points=2)
    assert f[1] == 2e7 and s21[0] == pytest.approx(0.95 - 0.01j)
    with pytest.raises(ValueError):
        channel.read_ac(path, points=3)
    with pytest.raises(FileNotFoundError):
        channel.read_ac(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    " time vd\n 0 0\n 1e-12 x\n",
    " time vd\n 0 0\n 0 1\n",
    " time vd\n 0 0\n",
    " time\n 0\n 1e-12\n",
])
def test_tran_reader_rejects_garbled(tmp_path, text):
    path = tmp_path / "pulse.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        channel.read_tran(path)
    with pytest.raises(FileNotFoundError):
        channel.read_tran(tmp_path / "absent.txt")
