"""Write cells/offset_dac.sch: 15 thermometer segments of 4 units and 2 binary LSBs, decoded by pass-gate muxes."""
import sys
sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parent.parent))
from schgen import Sheet

CELLS = str(__import__("pathlib").Path(__file__).resolve().parents[2] / "cells")
P = dict(ref=(2, 1), refs=4, unit=(2, 1), sw=(4, 6), seg_switch=(4, 1), lsb_switch=(2, 1), split=(4, 5), cas=(4, 10), deg=0, rs=4000)
P.update(eval(sys.argv[1]) if len(sys.argv) > 1 else {})
NOTE = dict(
    inv="1 fin: static inverter, the code never toggles in use",
    mux="1 fin: pass gate of a static mux, so no stack node is ever left floating",
    pull="1 fin: fixed level of a static mux",
    sw="24 fins: with 8 fins ib sat at 0.55 V at ss_cold and the bias output fell to 22 uA",
    ref="2 fins: a quarter of ib, 3.1 uA a fin as in the units. Four instances average their offsets for the gain",
    pd="1 fin: holds every unit off in power-down",
    unit="2 fins: one unit, 6.2 uA at tt, gm/Id 13 to 17 per volt. Its own instance, so it draws its own offset",
    seg_switch="4 fins: steers four units at the LSB switches' density, unit VDS 0.15 V at ss_hot and ss_cold",
    lsb_switch="one fin a unit, as in the segments",
    split="20 fins: halves up to 0.4 mA of idle current, each at the sign cascode's density",
    cas="40 fins: carries up to 63 units, 0.4 mA, with the bus at 0.23 V at ss_cold",
    unit_rs="4 kohm: 25 mV under one unit cuts the current error from its threshold offset by about a third",
    ref_rs="4 kohm: the same degeneration as each unit, so the mirror ratio holds over the R spread",
)


class Draw:
    def __init__(self):
        self.s = Sheet()
        self.count = 0

    def fet(self, kind, name, d, g, s, x, y, size, note):
        self.count += 1
        self.s.fet(kind, name, d, g, s, x, y, *size, NOTE.get(note, note))


def inverter(w, name, out, inp, x, y):
    w.fet("pfet", f"{name}P", out, inp, "vdd", x, y, (1, 1), "inv")
    w.fet("nfet", f"{name}N", out, inp, "vss", x, y + 150, (1, 1), "inv")


def mux_or(w, name, out, sel, selb, data, x, y):
    """out = sel ? 1 : data"""
    w.fet("pfet", f"{name}U", out, selb, "vdd", x, y, (1, 1), "pull")
    w.fet("nfet", f"{name}N", out, selb, data, x + 150, y + 150, (1, 1), "mux")
    w.fet("pfet", f"{name}P", out, sel, data, x + 150, y, (1, 1), "mux")


def mux_and(w, name, out, sel, selb, data, x, y):
    """out = sel ? data : 0"""
    w.fet("nfet", f"{name}D", out, selb, "vss", x, y + 150, (1, 1), "pull")
    w.fet("nfet", f"{name}N", out, sel, data, x + 150, y + 150, (1, 1), "mux")
    w.fet("pfet", f"{name}P", out, selb, data, x + 150, y, (1, 1), "mux")


def source(w, tag, node, units, on, off, x, y, switch):
    for index in range(units):
        low = f"{node}_s{index + 1}" if P["rs"] else "vss"
        w.fet("nfet", f"N{tag}U{index + 1}", node, "bias", low, x + 150 * index, y + 300, P["unit"], "unit")
        if P["rs"]:
            w.s.res(f"R{tag}U{index + 1}", low, "vss", P["rs"], x + 150 * index + 20, y + 500, NOTE["unit_rs"])
    note = switch if switch != "lsb_switch" else f"{P[switch][0]} fin{'s' if P[switch][0] > 1 else ''}: " + NOTE[switch]
    w.fet("nfet", f"N{tag}X", "busx", on, node, x, y, P[switch], note)
    w.fet("nfet", f"N{tag}I", "busi", off, node, x + 150, y, P[switch], note)


def dac():
    w = Draw()
    s = w.s
    for index, (kind, name) in enumerate([("io", "outp"), ("io", "outn"), ("i", "sign")] +
                                         [("i", f"d{k}") for k in range(6)] +
                                         [("i", "pd"), ("i", "ib"), ("io", "vdd"), ("io", "vss")]):
        s.port(kind, name, -600, index * 40)
    s.text("Segmented code. d5..d2 switch 15 segments of 4 units as a thermometer and d1, d0 add 2 and 1 units. "
           "The worst step, at every segment edge, swaps 3 units for 4. With 10 mV on each unit at gm/Id 15 per volt "
           "its sigma is sqrt(7) x 15% = 0.40 LSB, and about 0.3 LSB with the 4 kohm source resistors.", -600, -400)
    s.text("Idle units go to busi and the splitter pair halves that current between both loads, so the load current "
           "does not depend on the code. The splitter's mismatch scales only the idle current. It tilts the gain "
           "between the signs by a few percent and adds no step error.", -600, -340)

    # bias and power-down
    inverter(w, "NPD", "pdb", "pd", 0, -800)
    w.fet("nfet", "NREFS", "ib", "pdb", "bias", 300, -800, P["sw"], "sw")
    for index in range(P["refs"]):
        low = f"ref_s{index + 1}" if P["rs"] else "vss"
        w.fet("nfet", f"NREF{index + 1}", "bias", "bias", low, 300 + 150 * index, -650, P["ref"], "ref")
        if P["rs"]:
            fins = P["ref"][0] * P["ref"][1] / P["unit"][0]
            w.s.res(f"RREF{index + 1}", low, "vss", f"{P['rs'] / fins:g}", 320 + 150 * index, -450, NOTE["ref_rs"])
    w.fet("nfet", "NOFF", "bias", "pd", "vss", 1000, -650, (1, 1), "pd")

    if P["deg"]:
        s.res("RDEG", "tail", "vss", P["deg"], 600, -400, "degeneration")

    # sign and idle splitter
    inverter(w, "NSG", "signb", "sign", 900, -800)
    w.fet("nfet", "NCASP", "outp", "sign", "busx", 1200, -800, P["cas"], "cas")
    w.fet("nfet", "NCASN", "outn", "signb", "busx", 1500, -800, P["cas"], "cas")
    w.fet("nfet", "NSPLP", "outp", "vdd", "busi", 1800, -800, P["split"], "split")
    w.fet("nfet", "NSPLN", "outn", "vdd", "busi", 2100, -800, P["split"], "split")

    # code inverters
    for column, bit in enumerate([0, 1, 3, 4, 5]):
        inverter(w, f"NB{bit}", f"d{bit}b", f"d{bit}", 2600 + 200 * column, -800)

    # thermometer of d3 d2
    mux_or(w, "NV1", "v1", "d3", "d3b", "d2", 0, -1400)
    mux_and(w, "NV3", "v3", "d3", "d3b", "d2", 500, -1400)

    # thermometer of d4 d3 d2
    low = {1: "v1", 2: "d3", 3: "v3"}
    for m in (1, 2, 3):
        mux_or(w, f"NW{m}", f"u{m}", "d4", "d4b", low[m], 1000 + 500 * (m - 1), -1400)
        mux_and(w, f"NW{m + 4}", f"u{m + 4}", "d4", "d4b", low[m], 2500 + 500 * (m - 1), -1400)

    # segment controls from d5 and the 3-bit thermometer
    upper = {m: f"u{m}" for m in range(1, 8)}
    upper[4] = "d4"
    for k in range(1, 16):
        x, y = 500 * (k - 1), -2000
        if k < 8:
            mux_or(w, f"NT{k}", f"on{k}", "d5", "d5b", upper[k], x, y)
        elif k > 8:
            mux_and(w, f"NT{k}", f"on{k}", "d5", "d5b", upper[k - 8], x, y)
        if k != 8:
            inverter(w, f"NF{k}", f"off{k}", f"on{k}", x, y - 400)

    # units and their switches
    for k in range(1, 16):
        on, off = ("d5", "d5b") if k == 8 else (f"on{k}", f"off{k}")
        source(w, f"S{k}", f"seg{k}", 4, on, off, 700 * (k - 1), 200, "seg_switch")
    source(w, "L1", "lsb1", 2, "d1", "d1b", 0, 900, "lsb_switch")
    P["lsb_switch"] = (1, 1)
    source(w, "L0", "lsb0", 1, "d0", "d0b", 700, 900, "lsb_switch")

    print("transistors", w.count)
    s.write(f"{CELLS}/offset_dac.sch")


dac()
