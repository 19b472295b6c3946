from pathlib import Path

import pytest

from vintre import headroom

CASES = Path(__file__).resolve().parent / "cases"
PORTS = ["inp", "inn", "outp", "outn", "ib1", "ib2", "code", "pd", "vdd", "vss"]


@pytest.fixture
def chain():
    found = headroom.subcircuits((CASES / "headroom_stages.spice").read_text())
    devices = headroom.flatten(found, "chain", "xchain", PORTS)
    return headroom.structure(devices, "vss", ["vdd"], ["code", "pd"])


def paths(devices):
    return sorted(device.path for device in devices)


def test_degenerated_mirror_gives_references_and_tails(chain):
    assert chain.references == {"ib1", "ib2"}
    assert paths(chain.tails) == ["xchain.x1.n3", "xchain.x2.n3"]


def test_steered_unit_is_a_dac_source_and_switches_are_not_sources(chain):
    assert paths(chain.dac_sources) == ["xchain.n12"]


def test_stages_their_loads_and_the_next_stage(chain):
    assert len(chain.stages) == 2
    first, second = sorted(range(2), key=lambda index: chain.stages[index][0][0].path)
    assert paths(chain.stages[first][1]) == ["xchain.x1.r1", "xchain.x1.r2"]
    assert paths(chain.stages[second][1]) == ["xchain.x2.r1", "xchain.x2.r2"]
    assert chain.next_stages[first] == [second]
    assert chain.next_stages[second] == []


def test_stacked_diode_is_no_reference(chain):
    assert "xchain.core" not in chain.bias_lines
    assert "xchain.n22" not in paths(chain.tails + chain.dac_sources)


def test_garbled_netlist_fails():
    with pytest.raises(headroom.NetlistError):
        headroom.subcircuits((CASES / "headroom_garbled.spice").read_text())
    with pytest.raises(headroom.NetlistError):
        headroom.subcircuits(".subckt cml a b\nR1 a b 1k\n")
    found = headroom.subcircuits((CASES / "headroom_stages.spice").read_text())
    with pytest.raises(headroom.NetlistError):
        headroom.flatten(found, "chain", "xchain", PORTS[:-1])
    with pytest.raises(headroom.NetlistError):
        headroom.flatten(headroom.subcircuits(".subckt top a b\nx1 a b missing\n.ends\n"), "top", "xtop", ["a", "b"])


def log(values):
    return "".join(f"node {sign} {net} = {value}\n" for net, both in values.items() for sign, value in enumerate(both))


def test_figures_from_the_operating_point(chain):
    nets = headroom.nets_to_probe(chain)
    values = {net: (0.4, 0.4) for net in nets}
    values |= {"vdd": (0.7, 0.7), "xchain.midp": (0.55, 0.62), "xchain.midn": (0.62, 0.55),
               "xchain.x2.tail": (0.30, 0.13), "xchain.x2.tail_s": (0.05, 0.05),
               "xchain.x1.tail": (0.20, 0.20), "xchain.x1.tail_s": (0.05, 0.05)}
    volts = headroom.voltages(log(values), nets)
    x2_tail = next(tail for tail in chain.tails if tail.path == "xchain.x2.n3")
    x1_load = next(load for load in chain.loads if load.path == "xchain.x1.r1")

    # drain less degenerated source, supply less load node, in the order of the signs
    assert headroom.vds(x2_tail, volts) == pytest.approx((0.25, 0.08))
    assert headroom.drop(x1_load, volts, ["vdd"]) == pytest.approx((0.15, 0.08))

    lines, low = headroom.report(chain, volts, ["vdd"], "ss_hot")
    assert low == ["xchain.x2.n3"]
    assert "tail_vds_min = 0.0800" in lines

    # the same low tail in the other sign
    values["xchain.x2.tail"] = (0.13, 0.30)
    _, low = headroom.report(chain, headroom.voltages(log(values), nets), ["vdd"], "ss_hot")
    assert low == ["xchain.x2.n3"]


def test_missing_or_unreadable_voltage_fails(chain):
    nets = headroom.nets_to_probe(chain)
    values = {net: (0.4, 0.4) for net in nets}
    with pytest.raises(headroom.NetlistError):
        headroom.voltages(log(values).replace(f"node 1 {nets[0]} = 0.4\n", ""), nets)
    with pytest.raises(headroom.NetlistError):
        headroom.voltages(log(values | {nets[1]: (0.4, "nan")}), nets)
    with pytest.raises(headroom.NetlistError):
        headroom.voltages(log(values | {nets[1]: (0.4, "")}), nets)


def test_tail_on_a_switched_bias_line():
    netlist = """.subckt buffer inp inn outp outn ib en vdd vss
R1 vdd outp {800*rspread} m=1
R2 vdd outn {800*rspread} m=1
N1 outn inp tail vss nmos_lvt l=20n nfin=2 nf=4
N2 outp inn tail vss nmos_lvt l=20n nfin=2 nf=4
N3 tail gate vss vss nmos_lvt l=20n nfin=2 nf=4
N4 gate en ib vss nmos_lvt l=20n nfin=1 nf=1
N5 ib ib vss vss nmos_lvt l=20n nfin=2 nf=1
.ends
"""
    devices = headroom.flatten(headroom.subcircuits(netlist), "buffer", "xbuffer",
                               ["inp", "inn", "outp", "outn", "ib", "en", "vdd", "vss"])
    found = headroom.structure(devices, "vss", ["vdd"], ["en"])
    assert found.bias_lines == {"ib", "xbuffer.gate"}
    assert paths(found.tails) == ["xbuffer.n3"]
    assert found.dac_sources == []


def test_follower_fed_mirror_is_a_reference_and_its_units_are_dac_sources():
    def mos(path, drain, gate, source, model="nmos_lvt"):
        return headroom.Device(path, "mos", (drain, gate, source, "vss" if model == "nmos_lvt" else "vdd"), model)

    devices = [
        mos("nr", "ref", "gate", "ref_s"), headroom.Device("rr", "r", ("ref_s", "vss")),
        mos("nf", "vss", "ref", "gate", "pmos_lvt"),
        mos("nu", "unit", "gate", "unit_s"), headroom.Device("ru", "r", ("unit_s", "vss")),
        mos("ns", "out", "code", "unit"), headroom.Device("rl", "r", ("vdd", "out")),
    ]
    found = headroom.structure(devices, "vss", ["vdd"], ["code"])
    assert "gate" in found.references
    assert paths(found.dac_sources) == ["nu"]
    assert paths(found.tails) == []

    without = [device for device in devices if device.path != "nf"]
    assert paths(headroom.structure(without, "vss", ["vdd"], ["code"]).dac_sources) == []
