import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import kit  # noqa: E402

RUN = ROOT / "build" / "test_kit"


@pytest.mark.parametrize("text, value", [("7.84e-08", 7.84e-8), ("2p", 2e-12), ("20ps", 20e-12),
                                         ("1.5meg", 1.5e6), ("3M", 3e-3), ("100", 100.0),
                                         ("-0.5n", -0.5e-9), (".25u", 0.25e-6)])
def test_spice_value_known_answers(text, value):
    assert kit.spice_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "p", "1..2n", "n5", "e5"])
def test_spice_value_refuses_garbled_numbers(text):
    with pytest.raises(ValueError):
        kit.spice_value(text)


DECK = """* two analyses
.tran 1p 40n 0 5p
.control
run
wrdata first.txt v(a)
op
wrdata point.txt v(a)
ac dec 10 1meg 1g
wrdata ac.txt v(a)
tran 2p 25n 0 20p
wrdata second.txt v(a) v(b)
.endc
.end
"""


def test_transient_files_take_the_stop_of_the_transient_before_them():
    files = kit.transient_files(DECK)
    assert [name for name, _ in files] == ["first.txt", "second.txt"]
    assert [stop for _, stop in files] == pytest.approx([40e-9, 25e-9], rel=1e-12)


def write_wave(path, stop, step=0.1e-9):
    t = np.arange(0, stop + step / 2, step)
    np.savetxt(path, np.column_stack((t, np.sin(t * 1e9))))


def test_check_transient_files_passes_whole_runs_and_fails_cut_ones(tmp_path):
    deck = "tran 2p 25n 0 20p\nwrdata wave.txt v(a)\n"
    write_wave(tmp_path / "wave.txt", 25e-9)
    kit.check_transient_files(tmp_path, deck)

    # a step run cut at 16, 18 and 20 ns of 25
    for cut in (16e-9, 18e-9, 20e-9):
        write_wave(tmp_path / "wave.txt", cut)
        with pytest.raises(RuntimeError, match="before the stop time"):
            kit.check_transient_files(tmp_path, deck)


def test_check_transient_files_fails_on_a_missing_empty_or_garbled_file(tmp_path):
    deck = "tran 2p 25n 0 20p\nwrdata wave.txt v(a)\n"
    with pytest.raises(RuntimeError, match="no data"):
        kit.check_transient_files(tmp_path, deck)
    (tmp_path / "wave.txt").write_text("\n")
    with pytest.raises(RuntimeError, match="no data"):
        kit.check_transient_files(tmp_path, deck)
    (tmp_path / "wave.txt").write_text(" 1e-9 0.5\n x 0.5\n")
    with pytest.raises(RuntimeError, match="not numeric"):
        kit.check_transient_files(tmp_path, deck)


def rc_deck(control):
    return "\n".join(["* rc step", "v1 a 0 pwl(0 0 1n 1)", "r1 a b 1k", "c1 b 0 1p", ".control",
                      "set num_threads=1"] + control + [".endc", ".end"]) + "\n"


@pytest.fixture
def run_folder():
    folder = RUN / "rc"
    shutil.rmtree(folder, ignore_errors=True)
    return folder


def test_run_takes_a_whole_transient(run_folder):
    kit.run(rc_deck(["tran 10p 5n", "wrdata wave.txt v(b)"]), run_folder, "rc")
    assert (run_folder / ".spiceinit").read_text().rstrip().endswith("set strict_errorhandling")


def test_run_fails_on_a_transient_stopped_early(run_folder):
    # ngspice halts at the breakpoint, exits 0 and writes the vectors it has
    deck = rc_deck(["stop when time > 3n", "tran 10p 5n", "wrdata wave.txt v(b)"])
    with pytest.raises(RuntimeError, match="before the stop time"):
        kit.run(deck, run_folder, "rc")
    assert (run_folder / "wave.txt").is_file()


def test_run_fails_on_an_abort_line_in_the_log(run_folder):
    deck = rc_deck(["tran 10p 5n", "wrdata wave.txt v(b)", "echo doAnalyses: TRAN:  Timestep too small"])
    with pytest.raises(RuntimeError, match="Timestep too small"):
        kit.run(deck, run_folder, "rc")
