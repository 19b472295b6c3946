from pathlib import Path

import pytest

from vintre import blocks, spice

OWNERS = ("vintre.bench model", "vintre.bench lane")


@pytest.fixture
def simulated(monkeypatch):
    """spice.run stood in for: every deck lands in the folder it is given, and each call is kept."""
    calls = []

    def run(text, folder, name):
        calls.append(Path(folder))
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / f"{name}.log").write_text(f"la_in_cm = 0.5\nla_out_cm = 0.5\n{spice.FINISHED}\n")
        return (Path(folder) / f"{name}.log").read_text()

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(blocks, "build", lambda folder, *rest: ("front end", "figures"))
    for name in ("front_end_deck", "la_deck", "timing_deck", "slicer_deck", "stage_deck"):
        monkeypatch.setattr(blocks, name, lambda *args, name=name: f"* {name}\n")
    return calls


def test_each_bench_simulates_every_block_deck_in_its_own_folder(tmp_path, simulated):
    for owner in OWNERS:
        folder = tmp_path / owner.split()[-1] / "blocks"
        blocks.run_all(folder, "header.spice", "cells.spice", 0.7, owner, workers=1)
        mine = [call for call in simulated if call.is_relative_to(folder)]
        assert sorted(call.name for call in mine) == sorted(blocks.BLOCK_RUNS)
        assert (folder / blocks.OWNER).read_text().strip() == owner
    assert len(simulated) == len(OWNERS) * len(blocks.BLOCK_RUNS)


def test_a_bench_reads_no_block_runs_that_another_command_made(tmp_path, simulated):
    folder = tmp_path / "blocks"
    blocks.run_all(folder, "header.spice", "cells.spice", 0.7, "vintre.bench lane", workers=1)
    with pytest.raises(blocks.BlockError, match="made by vintre.bench lane, not by vintre.bench model"):
        blocks.load(folder, 0.7, "vintre.bench model")
    (folder / blocks.OWNER).unlink()
    with pytest.raises(blocks.BlockError, match="no finished block runs of vintre.bench model"):
        blocks.load(folder, 0.7, "vintre.bench model")


def test_a_rerun_forgets_the_earlier_owner_until_it_finishes(tmp_path, simulated, monkeypatch):
    folder = tmp_path / "blocks"
    blocks.run_all(folder, "header.spice", "cells.spice", 0.7, "vintre.bench model", workers=1)

    def stopped(text, folder, name):
        raise spice.SimulationError("ngspice did not finish")

    monkeypatch.setattr(spice, "run", stopped)
    with pytest.raises(spice.SimulationError):
        blocks.run_all(folder, "header.spice", "cells.spice", 0.7, "vintre.bench model", workers=1)
    with pytest.raises(blocks.BlockError, match="no finished block runs"):
        blocks.load(folder, 0.7, "vintre.bench model")
