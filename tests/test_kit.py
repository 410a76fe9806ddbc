import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import child, kit, logic_run  # noqa: E402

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


def test_exit_cause_names_the_status_or_the_signal():
    assert child.exit_cause("ngspice", 0) == "ngspice exited with 0"
    assert child.exit_cause("ngspice", 9) == "ngspice exited with 9"
    assert child.exit_cause("ngspice", -9) == "ngspice was killed by signal 9 (SIGKILL)"
    assert child.exit_cause("vvp", -15) == "vvp was killed by signal 15 (SIGTERM)"
    assert child.exit_cause("make", -6) == "make was killed by signal 6 (SIGABRT)"
    assert child.exit_cause("make", -200) == "make was killed by signal 200 (not a named signal)"
    with pytest.raises(TypeError):
        child.exit_cause("ngspice", None)


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """Put a shell script of a tool's name first on PATH, in place of the tool."""
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def write(program, body):
        path = folder / program
        path.write_text(f"#!/bin/sh\n{body}\n")
        path.chmod(0o755)
        return path

    return write


# a child that kills itself stands for one that the kernel kills for memory

def test_run_names_the_signal_that_killed_ngspice(tmp_path, stand_in):
    stand_in("ngspice", "kill -KILL $$")
    with pytest.raises(RuntimeError, match=r"^ngspice was killed by signal 9 \(SIGKILL\) on .*rc\.spice: "
                                           r"see .*rc\.log$"):
        kit.run(rc_deck(["tran 10p 5n", "wrdata wave.txt v(b)"]), tmp_path / "rc", "rc")
    assert (tmp_path / "rc" / "rc.log").read_text() == ""

    stand_in("ngspice", "kill -TERM $$")
    with pytest.raises(RuntimeError, match=r"signal 15 \(SIGTERM\)"):
        kit.run(rc_deck(["tran 10p 5n"]), tmp_path / "rc", "rc")


def test_run_gives_the_exit_status_of_ngspice(tmp_path, stand_in):
    stand_in("ngspice", "echo 'note: no circuit'\nexit 3")
    with pytest.raises(RuntimeError, match=r"^ngspice exited with 3 on "):
        kit.run(rc_deck(["tran 10p 5n"]), tmp_path / "rc", "rc")


def test_logic_runs_name_the_signal_that_killed_icarus(tmp_path, stand_in):
    stand_in("iverilog", "kill -KILL $$")
    with pytest.raises(RuntimeError, match=r"^iverilog was killed by signal 9 \(SIGKILL\) on calibrate_tb"):
        logic_run.compile_bench(tmp_path / "compile", "calibrate_tb")

    image = tmp_path / "bench.vvp"
    image.write_text("")
    stand_in("vvp", "kill -TERM $$")
    with pytest.raises(RuntimeError, match=r"^vvp was killed by signal 15 \(SIGTERM\) on bench\.vvp"):
        logic_run.simulate(image)
    stand_in("vvp", "exit 2")
    with pytest.raises(RuntimeError, match=r"^vvp exited with 2 on bench\.vvp"):
        logic_run.simulate(image)
