import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "tools"))
import run_deck  # noqa: E402


@pytest.fixture
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH, and the deck runner's tests need it")


def run(deck, folder, path=None):
    environment = os.environ | ({"PATH": path} if path is not None else {})
    return subprocess.run([sys.executable, str(ROOT / "tools" / "run_deck.py"), str(deck), "--corner", "tt",
                           "--out", str(folder)], cwd=ROOT, capture_output=True, text=True, timeout=300,
                          env=environment)


def test_a_deck_that_ends_passes(ngspice, tmp_path):
    done = run(CASES / "deck_ends.sp", tmp_path)
    assert done.returncode == 0, done.stderr
    delay = float(done.stdout.split("delay = ")[1].split()[0])

    # 1 kohm into 100 fF from the middle of a short edge: RC ln 2
    assert delay == pytest.approx(100e-12 * 0.693, rel=0.03)
    assert run_deck.FINISHED in done.stdout
    assert done.stdout.count("Doing analysis") == 1


def test_a_deck_that_stops_early_fails(ngspice, tmp_path):
    done = run(CASES / "deck_stops_early.sp", tmp_path)
    assert done.returncode != 0
    assert "did not reach the end" in done.stderr


def test_a_failed_measure_fails(ngspice, tmp_path):
    done = run(CASES / "deck_measure_fails.sp", tmp_path)
    assert done.returncode != 0
    assert "failed" in done.stderr


def test_a_figure_that_is_not_a_number_fails(ngspice, tmp_path):
    done = run(CASES / "deck_not_a_number.sp", tmp_path)
    assert done.returncode != 0
    assert "not a number" in done.stderr


def test_a_missing_ngspice_fails(tmp_path):
    done = run(CASES / "deck_ends.sp", tmp_path, path=str(tmp_path))
    assert done.returncode != 0
    assert "ngspice is not on the PATH" in done.stderr


def test_log_rules():
    ended = f"x = 1.0\n{run_deck.FINISHED}\n"
    assert run_deck.problems(ended) == []
    assert run_deck.problems("x = 1.0\n")
    assert run_deck.problems(ended + " meas tran x when v(a)=2 rise=1 failed!\n")
    assert run_deck.problems(ended + "Error: measure  x  when(WHEN) : out of interval\n")
    assert run_deck.problems(ended + "x = -nan\n")
    assert run_deck.problems(ended + "x = inf\n")
    assert run_deck.problems(f"x = 1.0\necho {run_deck.FINISHED}\n")


def test_end_is_marked_inside_the_control_section():
    marked = run_deck.with_end("v1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n").split("\n")
    assert marked[marked.index(".endc") - 2:marked.index(".endc")] == [f"echo {run_deck.FINISHED}", "quit"]
    with pytest.raises(run_deck.DeckError):
        run_deck.with_end("v1 a 0 1\n.op\n.end\n")
    with pytest.raises(run_deck.DeckError):
        run_deck.with_end(".control\nop\n.endc\n.control\nop\n.endc\n")
    with pytest.raises(run_deck.DeckError):
        run_deck.with_end(".control\nprint v(a)\n.endc\n")


@pytest.mark.parametrize("deck", sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "benches" / "blocks").glob("*.sp")),
                         ids=lambda path: path.name)
def test_every_bench_deck_can_show_its_end(deck):
    assert f"echo {run_deck.FINISHED}" in run_deck.with_end(deck.read_text())


def test_a_given_header_replaces_the_corner_own(ngspice, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text((ROOT / "build" / "corners" / "tt.spice").read_text().replace("cwire=1.5e-16", "cwire=3e-16"))
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "run_deck.py"), str(CASES / "deck_ends.sp"), "--corner",
                           "tt", "--out", str(tmp_path / "run"), "--header", str(header)], cwd=ROOT, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "run" / "corner.spice").read_text() == header.read_text()
