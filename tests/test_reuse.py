import pytest

from vintre import spice


def divider(include):
    return "\n".join(["* reuse check", f".include {include}", "V1 top 0 1", "R1 top mid {rtop}", "R2 mid 0 1k",
                      spice.OPTIONS, ".control", "op", "echo \"mid = $&v(mid)\"", f"echo {spice.FINISHED}",
                      ".endc", ".end"]) + "\n"


@pytest.fixture
def store(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "REUSE", tmp_path / "reuse")
    return tmp_path


def mid(log):
    return float(log.split("mid = ")[1].split()[0])


def test_the_fingerprint_reads_included_files_not_their_paths(tmp_path):
    one, two, other = tmp_path / "one.spice", tmp_path / "two.spice", tmp_path / "other.spice"
    one.write_text("* The cells of bench model\n.param rtop=1k\n")
    two.write_text("* The cells of bench lane\n.param rtop=1k\n")
    other.write_text(".param rtop=3k\n")
    assert spice.fingerprint(divider(one)) == spice.fingerprint(divider(two))
    assert spice.fingerprint(divider(one)) != spice.fingerprint(divider(other))
    assert spice.fingerprint(divider(one)) != spice.fingerprint(divider(one).replace("R2 mid 0 1k", "R2 mid 0 2k"))


def test_a_nested_include_is_read_beside_its_parent(tmp_path):
    (tmp_path / "inner.spice").write_text(".param rtop=1k\n")
    outer = tmp_path / "outer.spice"
    outer.write_text(".include inner.spice\n")
    first = spice.fingerprint(divider(outer))
    (tmp_path / "inner.spice").write_text(".param rtop=2k\n")
    assert spice.fingerprint(divider(outer)) != first


def test_a_missing_include_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.fingerprint(divider(tmp_path / "missing.spice"))


def test_a_second_bench_takes_the_stored_run(store):
    first, second = store / "first" / "block", store / "second" / "block"
    for folder in (first, second):
        folder.mkdir(parents=True)
        (folder.parent / "params.spice").write_text(".param rtop=3k\n")
    made = spice.run_reused(divider(first.parent / "params.spice"), first, "divider")
    assert mid(made) == pytest.approx(0.25, rel=1e-6)
    assert not (first / "made_in").exists()

    taken = spice.run_reused(divider(second.parent / "params.spice"), second, "divider")
    assert mid(taken) == pytest.approx(0.25, rel=1e-6)
    assert (second / "made_in").read_text().strip() == str(first.resolve())
    assert str(second.parent / "params.spice") in (second / "divider.sp").read_text()


def test_a_changed_include_runs_again(store):
    first, second = store / "first", store / "second"
    for folder, top in ((first, "3k"), (second, "1k")):
        folder.mkdir()
        (folder / "params.spice").write_text(f".param rtop={top}\n")
    spice.run_reused(divider(first / "params.spice"), first, "divider")
    log = spice.run_reused(divider(second / "params.spice"), second, "divider")
    assert mid(log) == pytest.approx(0.5, rel=1e-6)
    assert not (second / "made_in").exists()


def test_a_failed_run_is_not_stored(store):
    folder = store / "broken"
    folder.mkdir()
    (folder / "params.spice").write_text(".param rtop=1k\n")
    broken = divider(folder / "params.spice").replace(f"echo {spice.FINISHED}", "")
    with pytest.raises(spice.SimulationError):
        spice.run_reused(broken, folder, "divider")
    assert not any(path.is_dir() for path in spice.REUSE.iterdir())
