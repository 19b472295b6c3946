import sys
sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parent.parent))
from schgen import Sheet

P = dict(ref=(4, 2), sw=(4, 2), tail1=(4, 42), pair1=(4, 33), tail2=(4, 64), pair2=(4, 26), r1="285", r2="312")
P.update(eval(sys.argv[2]) if len(sys.argv) > 2 else {})
WHY = dict(
    inv_p="1 fin: static pd inverter", inv_n="1 fin: static pd inverter",
    sw="8 fins: passes 25 uA of ib with little drop, opens in power-down",
    ref="8 fins: 25 uA gives 3.1 uA a fin, the tails' density",
    pd="1 fin: holds both tails off in power-down",
    r1="272 ohm: 69 mV rest drop from the pair, 51 mV more from the DAC at code 0",
    pair1="132 fins: about 2 uA a fin for gm/I near 20, gain 1.46",
    tail1="168 fins: 0.51 mA from the 8-fin reference, 0.2 V VDS at ss",
    r2="312 ohm: 0.12 V rest drop, output common mode vdd-0.12 V",
    pair2="104 fins: gain about 1.9, keeps the DAC step at the slicer under 4 mV",
    tail2="256 fins: 0.8 mA from the 8-fin reference, 0.2 V VDS at ss")

s = Sheet()
for index, (kind, net) in enumerate([("i", "inp"), ("i", "inn"), ("o", "outp"), ("o", "outn"), ("io", "midp"),
                                     ("io", "midn"), ("i", "pd"), ("i", "ib"), ("io", "vdd"), ("io", "vss")]):
    s.port(kind, net, -600, index * 40)

# bias and power-down
s.fet("pfet", "N1", "pdb", "pd", "vdd", 0, -400, 1, 1, WHY["inv_p"])
s.fet("nfet", "N2", "pdb", "pd", "vss", 0, -200, 1, 1, WHY["inv_n"])
s.fet("nfet", "N3", "ib", "pdb", "bias", 400, -400, *P["sw"], WHY["sw"])
s.fet("nfet", "N4", "bias", "bias", "vss", 400, -200, *P["ref"], WHY["ref"])
s.fet("nfet", "N5", "bias", "pd", "vss", 800, -200, 1, 1, WHY["pd"])

# first stage
s.res("R1", "vdd", "midp", P["r1"], 0, 200, WHY["r1"])
s.res("R2", "vdd", "midn", P["r1"], 400, 200, WHY["r1"])
s.fet("nfet", "N6", "midn", "inp", "tail1", 0, 400, *P["pair1"], WHY["pair1"])
s.fet("nfet", "N7", "midp", "inn", "tail1", 400, 400, *P["pair1"], WHY["pair1"])
s.fet("nfet", "N8", "tail1", "bias", "vss", 200, 600, *P["tail1"], WHY["tail1"])

# second stage
s.res("R3", "vdd", "outp", P["r2"], 1000, 200, WHY["r2"])
s.res("R4", "vdd", "outn", P["r2"], 1400, 200, WHY["r2"])
s.fet("nfet", "N9", "outn", "midp", "tail2", 1000, 400, *P["pair2"], WHY["pair2"])
s.fet("nfet", "N10", "outp", "midn", "tail2", 1400, 400, *P["pair2"], WHY["pair2"])
s.fet("nfet", "N11", "tail2", "bias", "vss", 1200, 600, *P["tail2"], WHY["tail2"])
s.write(sys.argv[1])
