import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402
from vintre import plots  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold")
EYE = datasheet.Row("eye_height", "lane", "eye_mv", ("ss_hot", "ss_cold"), "Eye height", "mV", minimum=60)
OFFSET = datasheet.Row("offset", "offset", "after_mv", CORNERS, "Offset after trim", "mV", maximum=8)
UNTRIMMED = datasheet.Row("offset_untrimmed", "offset", "before_mv", CORNERS, "Offset before trim", "mV",
                          stretch=True)


def allowed_missing():
    """The flow's plot may be absent only while the recorded run still lists the route row as open."""
    open_items = datasheet.pending(datasheet.RECORDS / "pending")
    if not (datasheet.IMAGES / "routed_logic.png").exists() and "vintre:spec:route" in open_items:
        return ("routed_logic.png",)
    return ()


@pytest.fixture
def records(tmp_path):
    copy = tmp_path / "records"
    shutil.copytree(datasheet.RECORDS, copy)
    return copy


def build(records):
    return datasheet.datasheet(records=records, allow_missing=allowed_missing())


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# committed datasheet

def test_committed_datasheet_equals_the_generator_output():
    assert datasheet.OUTPUT.read_text() == datasheet.datasheet(allow_missing=allowed_missing())


def test_datasheet_names_its_run_and_forbids_hand_edits():
    text = datasheet.OUTPUT.read_text()
    provenance = json.loads((datasheet.RECORDS / "provenance.json").read_text())
    head = "\n".join(text.splitlines()[:4])
    assert "`make datasheet`" in head and "Do not edit it by hand" in head
    assert f"clean-clone CI run of {provenance['commit'][:7]}" in head


def test_copied_records_give_the_same_datasheet(records):
    assert build(records) == datasheet.OUTPUT.read_text()


# margins

@pytest.mark.parametrize("row, value, margin", [
    (EYE, 484.25, 424.25),
    (EYE, 55.0, -5.0),
    (OFFSET, 2.47, 5.53),
    (OFFSET, 9.5, -1.5),
    (UNTRIMMED, 64.1, None),
])
def test_margin_is_positive_when_met(row, value, margin):
    assert row.margin(value) == (pytest.approx(margin) if margin is not None else None)


@pytest.mark.parametrize("values", [(2.0, 9.5, 3.0), (9.5, 2.0, 3.0)])
def test_worst_margin_of_a_max_row_takes_the_larger_figure(values):
    figures = dict(zip((("offset", corner) for corner in CORNERS), values))
    worst = {OFFSET.about: "9.5"}
    text = datasheet.results([OFFSET], CORNERS, figures, {}, worst)
    cells = [cell.strip() for cell in text.splitlines()[2].strip("|").split("|")]
    corner = CORNERS[values.index(9.5)]
    assert cells[-3:] == [f"-1.5 ({corner})", "missed", "schematic"]


@pytest.mark.parametrize("values", [(488.9, 484.3), (484.3, 488.9)])
def test_worst_margin_of_a_min_row_takes_the_smaller_figure(values):
    figures = dict(zip((("eye_height", corner) for corner in EYE.corners), values))
    text = datasheet.results([EYE], CORNERS, figures, {}, {EYE.about: "484.3"})
    cells = [cell.strip() for cell in text.splitlines()[2].strip("|").split("|")]
    corner = EYE.corners[values.index(484.3)]
    assert cells[3] == ""
    assert cells[-3:] == [f"+424.3 ({corner})", "met", "schematic"]


def test_row_without_figures_must_be_open():
    with pytest.raises(datasheet.DatasheetError, match="no figure at ss_cold"):
        datasheet.results([EYE], CORNERS, {("eye_height", "ss_hot"): 488.9}, {}, {EYE.about: "488.9"})
    text = datasheet.results([EYE], CORNERS, {}, {"vintre:spec:eye_height": "not built"}, {})
    assert text.splitlines()[2].split("|")[-4:-1] == ["  ", " open ", " schematic "]


def test_row_that_the_recorded_run_lacked_is_shown_as_such():
    text = datasheet.results([EYE], CORNERS, {}, {}, {})
    assert text.splitlines()[2].split("|")[-4:-1] == ["  ", " not in the recorded run ", " schematic "]
    # a row that sign-off's table of the run names still needs its figures
    with pytest.raises(datasheet.DatasheetError, match="no figure at ss_hot, ss_cold"):
        datasheet.results([EYE], CORNERS, {}, {}, {EYE.about: "488.9"})


def test_worst_disagreeing_with_signoffs_table_fails():
    figures = {("eye_height", "ss_hot"): 488.9, ("eye_height", "ss_cold"): 484.3}
    with pytest.raises(datasheet.DatasheetError, match="sign-off's table gives a worst of '488.9'"):
        datasheet.results([EYE], CORNERS, figures, {}, {EYE.about: "488.9"})


# broken records

@pytest.mark.parametrize("name, old, new, message", [
    ("values.csv", "eye_height,ss_cold,456.61,mV,schematic\n", "", "eye_height has no figure at ss_cold"),
    ("values.csv", "eye_height,ss_cold,456.61", "eye_height,ss_cold,45x.61", "line 14: '45x.61' is not a number"),
    ("values.csv", "eye_height,ss_cold,456.61,mV,schematic", "eye_height,ss_cold,456.61,mV",
     "line 14: 4 fields"),
    ("values.csv", "eye_height,ss_cold,456.61,mV", "eye_height,tt,456.61,mV", "not judged at 'tt'"),
    ("values.csv", "eye_height,ss_cold,456.61,mV", "eye_height,ss_cold,456.61,V", "unit 'V'"),
    ("values.csv", "row,where,value", "row,corner,value", "first line"),
    ("values.csv", "offset,tt,2.28784,", "offset,tt,2.28784\noffset,tt,2.28784,mV,schematic\noffset,tt,2.28784,",
     "line 30: 3 fields"),
    ("spec_table.md", "| 456.61 | mV | ss_cold |", "| 45.661 | mV | ss_cold |", "worst of '45.661'"),
    ("lane/tt.json", '"energy_ctle_pj"', '"energy_ctl_pj"', "no block is known for energy_ctl_pj"),
    ("lane/ss_hot.json", '"eye_mv": ', '"eye_mv": "', "not JSON"),
    ("offset/ff_cold.json", '"after_mv": 2.9637000000000033', '"after_mv": 2.0', "the figures say 2.0000 mV"),
    ("headroom/ss_cold.log", "tail_vds_min = ", "tail_vds_min: ", "no line tail_vds_min"),
    ("pending", "dac_range_sigma                  the offset", "dac_range_sigma\n", "dac_range_sigma has no reason"),
    ("provenance.json", '"commit": "7', '"commit": "', "not a provenance that make record wrote"),
    ("wires/table.md", "The whole rerun took", "The rerun took", "no line with the rerun's CPU time"),
    ("wires/table.md", "| prbs | ss_hot | at most 0 | 0 | 0 | 0 | 0 | met |", "| prbs | ss_hot | 0 | met |",
     "line 5: 4 columns"),
])
def test_garbled_or_missing_record_fails(records, name, old, new, message):
    edit(records / name, old, new)
    with pytest.raises(datasheet.DatasheetError, match=message.replace("(", r"\(").replace(")", r"\)")):
        build(records)


@pytest.mark.parametrize("name", ["values.csv", "lane/ff_hot.json", "offset/tt.json", "channels/long.json",
                                  "wires/provenance.json", "spec_table.md"])
def test_absent_record_fails(records, name):
    (records / name).unlink()
    with pytest.raises(datasheet.DatasheetError, match="can't read"):
        build(records)


def test_missing_image_fails(records, tmp_path):
    images = tmp_path / "img"
    shutil.copytree(datasheet.IMAGES, images)
    (images / "eye_ss_cold_long.png").unlink()
    with pytest.raises(datasheet.DatasheetError, match="missing images .*eye_ss_cold_long.png"):
        datasheet.datasheet(records=records, images=images, allow_missing=allowed_missing())


# register map

RST = """Registers
---------

Every register resets to 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
   * - 0
     - CTRL, with a field that
       runs on

Reset
-----
"""


def test_register_table_is_read_from_the_document():
    assert datasheet.list_table(RST, "Registers") == [["Address", "Name"], ["0", "CTRL, with a field that runs on"]]


def test_register_table_with_a_missing_cell_fails():
    with pytest.raises(datasheet.DatasheetError, match="not a table of equal rows"):
        datasheet.list_table(RST.replace("     - CTRL, with a field that\n       runs on\n", ""), "Registers")
    with pytest.raises(datasheet.DatasheetError, match="no section 'Ports'"):
        datasheet.list_table(RST, "Ports")


# provenance of a run

def clone(tmp_path, verdict="OPEN", pending="vintre:spec:route  not built\n"):
    run = tmp_path / "clone"
    (run / "build" / "signoff" / "vintre").mkdir(parents=True)
    (run / "signoff").mkdir()
    (run / "signoff" / "pending").write_text(pending)
    (run / ".gitignore").write_text("build/\n")
    (run / "build" / "signoff.log").write_text(f"lines\nSIGNOFF {verdict} vintre\n")
    (run / "build" / "signoff" / "vintre" / "report.json").write_text(json.dumps({"verdict": verdict}))
    git = ["git", "-C", str(run), "-c", "user.name=test", "-c", "user.email=test@test"]
    subprocess.run(["git", "init", "-q", str(run)], check=True)
    subprocess.run([*git, "add", "."], check=True)
    subprocess.run([*git, "commit", "-q", "-m", "first"], check=True)
    return run


def test_record_round_trip_drops_waveforms_and_keeps_the_figures(tmp_path):
    committed = datasheet.RECORDS
    run = clone(tmp_path, pending=(committed / "pending").read_text())
    spec = run / datasheet.SPEC
    for name in ("values.csv", "spec_table.md"):
        target = spec / ("table.md" if name == "spec_table.md" else name)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(committed / name, target)
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"):
        lane = json.loads((committed / "lane" / f"{corner}.json").read_text()) | {"eye_trace_mv": [1.0, 2.0]}
        (spec / "lane" / corner / "lane").mkdir(parents=True)
        (spec / "lane" / corner / "lane" / "lane.json").write_text(json.dumps(lane))
        offset = json.loads((committed / "offset" / f"{corner}.json").read_text())
        for seed in offset["seeds"]:
            seed["tried"] = [0, -32]
        (spec / "offset" / corner).mkdir(parents=True)
        (spec / "offset" / corner / "offset.json").write_text(json.dumps(offset))
    (run / "build" / "checks").mkdir()
    for corner in datasheet.HEADROOM_CORNERS:
        shutil.copy(committed / "headroom" / f"{corner}.log", run / "build" / "checks" / f"headroom_{corner}.log")
    (run / "build" / "channels").mkdir()
    for channel in datasheet.CHANNELS:
        shutil.copy(committed / "channels" / f"{channel}.json", run / "build" / "channels" / f"{channel}.json")
    (run / "build" / "wires").mkdir()
    shutil.copy(committed / "wires" / "table.md", run / "build" / "wires" / "table.md")

    records = tmp_path / "records"
    datasheet.record(run, records)
    written = sorted(path.relative_to(records).as_posix() for path in records.glob("**/*") if path.is_file())
    assert written == sorted(path.relative_to(committed).as_posix() for path in committed.glob("**/*")
                             if path.is_file())
    for name in written:
        if not name.endswith("provenance.json"):
            assert (records / name).read_text() == (committed / name).read_text(), name
    assert json.loads((records / "provenance.json").read_text())["commit"] == datasheet.clean_run(run)["commit"]


def test_clean_run_gives_its_commit_and_verdict(tmp_path):
    run = clone(tmp_path)
    found = datasheet.clean_run(run)
    commit = subprocess.run(["git", "-C", str(run), "rev-parse", "HEAD"], capture_output=True, text=True).stdout
    assert found["commit"] == commit.strip()
    assert found["verdict"] == "OPEN" and found["written_by"] == "make record"


def test_changed_tree_failed_run_and_plain_folder_are_refused(tmp_path):
    run = clone(tmp_path)
    (run / "extra.txt").write_text("local change\n")
    with pytest.raises(datasheet.DatasheetError, match="is not clean"):
        datasheet.clean_run(run)
    with pytest.raises(datasheet.DatasheetError, match="did not end in SIGNOFF PASS or OPEN"):
        datasheet.clean_run(clone(tmp_path / "failed", "FAIL"))
    with pytest.raises(datasheet.DatasheetError, match="not the root of a clone"):
        datasheet.clean_run(tmp_path / "failed" / "clone" / "build")


# offset plot

def test_offset_plot_needs_its_seeds(tmp_path):
    path = tmp_path / "offset.json"
    path.write_text(json.dumps({"corner": "tt", "seeds": []}))
    with pytest.raises(ValueError, match="no seeds"):
        plots.offset_plot(path, tmp_path / "offset.png")
    path.write_text(json.dumps({"corner": "tt", "seeds": [{"seed": 1, "before_mv": 7.2}]}))
    with pytest.raises(KeyError, match="after_mv"):
        plots.offset_plot(path, tmp_path / "offset.png")


def test_open_items_are_named_by_their_kind():
    assert datasheet.kind("vintre:spec:route") == " (row)"
    assert datasheet.kind("vintre:faults:core_too_small") == " (fault)"
    assert datasheet.kind("lane_speed") == ""
