import re
from pathlib import Path

import pytest

from vintre import blocks, offset_bench, spice

ROOT = Path(__file__).resolve().parent.parent
JUNCTIONS = ("asej", "adej", "psej", "pdej")
DEVICE = re.compile(r"(?im)^n\S*\s.*\b[np]mos_lvt\b.*$")


def devices(text):
    return DEVICE.findall(text.replace("\n+", " "))


def missing(line):
    values = dict(re.findall(r"(\w+)=(\S+)", line))
    return [name for name in JUNCTIONS if name not in values or float(values[name]) <= 0]


def netlisted_cells():
    folder = ROOT / "build" / "cells"
    found = sorted(folder.glob("*.spice"))
    schematics = sorted((ROOT / "cells").glob("*.sch"))
    assert len(found) == len(schematics), "build/cells lacks a netlist: run make netlist first"
    return found


def hand_spice():
    return sorted((ROOT / "benches").rglob("*.sp")) + sorted((ROOT / "lane").glob("*.spice"))


@pytest.mark.parametrize("path", netlisted_cells(), ids=lambda path: path.stem)
def test_every_netlisted_device_has_junctions(path):
    bare = [line.split()[0] for line in devices(path.read_text()) if missing(line)]
    assert not bare, f"{path.name}: no junction areas on {bare}"


@pytest.mark.parametrize("path", hand_spice(), ids=lambda path: str(path.relative_to(ROOT)))
def test_every_hand_written_device_has_junctions(path):
    bare = [line.split()[0] for line in devices(path.read_text()) if missing(line)]
    assert not bare, f"{path.name}: no junction areas on {bare}"


def test_generated_bench_devices_have_junctions():
    lines = blocks.bias_lines(["ib_pi"]) + offset_bench.clock_driver("clk", 1e-11)
    found = devices("\n".join(lines))
    assert len(found) == 11
    assert not [line for line in found if missing(line)]


def test_a_bare_device_is_caught():
    assert missing("N1 d g s b nmos_lvt l=20n nfin=4 nf=1") == list(JUNCTIONS)
    assert missing("N1 d g s b nmos_lvt l=20n nfin=4 nf=1 asej=1e-18 adej=1e-18 psej=1e-9") == ["pdej"]
    assert missing("N1 d g s b nmos_lvt nfin=4 asej=0 adej=1e-18 psej=1e-9 pdej=1e-9") == ["asej"]


def test_junction_estimate_per_fin_and_finger():
    # one 4-fin region is 108 nm by 34 nm; two fingers share the drain and have two sources
    assert spice.junctions(4) == "asej=3672e-18 adej=3672e-18 psej=284e-9 pdej=284e-9"
    assert spice.junctions(4, 2) == "asej=7344e-18 adej=3672e-18 psej=568e-9 pdej=284e-9"
    assert spice.junctions(1, 3) == "asej=1836e-18 adej=1836e-18 psej=244e-9 pdej=244e-9"


def test_symbols_give_the_python_estimate():
    checked = 0
    for path in netlisted_cells():
        for line in devices(path.read_text()):
            nfin, fingers = (int(re.search(rf"\b{name}=(\d+)", line)[1]) for name in ("nfin", "nf"))
            assert line.endswith(spice.junctions(nfin, fingers)), line
            checked += 1
    assert checked > 400
