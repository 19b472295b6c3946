import sys
from gen import build

root = str(__import__("pathlib").Path(__file__).resolve().parents[2] / "cells") + "/"

strongarm_ports = [("ipin", "inp"), ("ipin", "inn"), ("ipin", "clk"), ("opin", "outp"), ("opin", "outn"),
                   ("iopin", "vdd"), ("iopin", "vss")]
T, I, XN, XP, PO, PF = [int(v) for v in sys.argv[1:7]] if len(sys.argv) > 6 else (6, 6, 3, 3, 2, 1)
strongarm = [
    ("nfet", "N1", "tail", "clk", "vss", T, 1, f"{T} fins: tail, 2 mV resolved at q in 41 ps at ss_cold"),
    ("nfet", "N2", "fn", "inp", "tail", I, 1, f"{I} fins: input pair, kickback below 1 mV differential"),
    ("nfet", "N3", "fp", "inn", "tail", I, 1, f"{I} fins: input pair, matches N2"),
    ("nfet", "N4", "outn", "outp", "fn", XN, 1, f"{XN} fins: latch nmos, half the pair keeps regeneration fast"),
    ("nfet", "N5", "outp", "outn", "fp", XN, 1, f"{XN} fins: latch nmos, matches N4"),
    ("pfet", "N6", "outn", "outp", "vdd", XP, 1, f"{XP} fins: latch pmos, pulls the losing side back to vdd"),
    ("pfet", "N7", "outp", "outn", "vdd", XP, 1, f"{XP} fins: latch pmos, matches N6"),
    ("pfet", "N8", "outn", "clk", "vdd", PO, 1, f"{PO} fins: resets outn well inside the 62.5 ps low phase"),
    ("pfet", "N9", "outp", "clk", "vdd", PO, 1, f"{PO} fins: output reset, matches N8"),
    ("pfet", "N10", "fn", "clk", "vdd", PF, 1, f"{PF} fin: clears fn so no decision carries over"),
    ("pfet", "N11", "fp", "clk", "vdd", PF, 1, f"{PF} fin: clears fp, matches N10"),
]
build(strongarm_ports, strongarm, root + "strongarm.sch")

SN, SP = [int(v) for v in sys.argv[7:9]] if len(sys.argv) > 8 else (3, 3)
latch_ports = [("ipin", "setn"), ("ipin", "resetn"), ("opin", "q"), ("opin", "qb"), ("iopin", "vdd"), ("iopin", "vss")]
latch = [
    ("pfet", "N1", "q", "setn", "vdd", SP, 1, f"{SP} fins: drives q with 0.5 fF of dff input"),
    ("pfet", "N2", "q", "qb", "vdd", SP, 1, f"{SP} fins: holds q while setn is high"),
    ("nfet", "N3", "q", "qb", "sq", SN, 1, f"{SN} fins: series pair, equal to the pmos"),
    ("nfet", "N4", "sq", "setn", "vss", SN, 1, f"{SN} fins: series pair, setn at the bottom"),
    ("pfet", "N5", "qb", "resetn", "vdd", SP, 1, f"{SP} fins: mirror image of N1"),
    ("pfet", "N6", "qb", "q", "vdd", SP, 1, f"{SP} fins: mirror image of N2"),
    ("nfet", "N7", "qb", "q", "sqb", SN, 1, f"{SN} fins: mirror image of N3"),
    ("nfet", "N8", "sqb", "resetn", "vss", SN, 1, f"{SN} fins: mirror image of N4"),
]
build(latch_ports, latch, root + "sr_latch.sch")
