#!/usr/bin/env python3
"""Write the demux cells' schematics (run folder helper, not project code)."""
import sys
from pathlib import Path

CELLS = Path(__file__).resolve().parents[2] / "cells"


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.ports = 0
        self.labels = 0
        self.devices = 0
        self.row = 0

    def port(self, kind, name):
        self.lines.append(f"C {{{kind}.sym}} -400 {40 * self.ports} 0 0 {{name=p{self.ports} lab={name}}}")
        self.ports += 1

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")

    def fet(self, kind, d, g, s, nfin, nf, why):
        x = 400 * (self.devices % 4)
        y = 250 * (self.devices // 4)
        self.devices += 1
        body = "vdd" if kind == "pfet" else "vss"
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=N{self.devices} l=20n nfin={nfin} nf={nf}}}")
        why = why.replace("1 fins", "1 fin")
        self.lines.append(f"T {{{why}}} {x + 50} {y + 40} 0 0 0.15 0.15 {{}}")
        self.label(x + 20, y - 30, d)
        self.label(x - 20, y, g)
        self.label(x + 20, y + 30, s)
        self.label(x + 20, y, body)

    def text(self):
        return "\n".join(self.lines) + "\n"


def tspc(sheet, d, clk, third, keep, sizes):
    """Positive-edge TSPC core: p-latch, precharged n stage, n-latch. third holds not d after the edge."""
    sheet.fet("pfet", "stack1", d, "vdd", sizes["p1"], 1, f"{sizes['p1']} fins: series pull-up of the input latch sets the setup time")
    sheet.fet("pfet", "first", clk, "stack1", sizes["p1"], 1, f"{sizes['p1']} fins: as its series partner")
    sheet.fet("nfet", "first", d, "vss", sizes["n3"], 1, f"{sizes['n3']} fin: single pull-down of the input latch, also sets the input load")
    sheet.fet("pfet", "second", clk, "vdd", sizes["p4"], 1, f"{sizes['p4']} fins: precharges the second node within the low half period")
    sheet.fet("nfet", "second", "first", "stack2", sizes["n5"], 1, f"{sizes['n5']} fins: discharges the second node fast, so the output glitch stays short")
    sheet.fet("nfet", "stack2", clk, "vss", sizes["n5"], 1, f"{sizes['n5']} fins: as its series partner")
    sheet.fet("pfet", third, "second", "vdd", sizes["p7"], 1, f"{sizes['p7']} fins: pulls the third node up for clock-to-Q")
    sheet.fet("nfet", third, clk, "stack3", sizes["n8"], 1, f"{sizes['n8']} fins: series pull-down, clock side")
    sheet.fet("nfet", "stack3", "second", "vss", sizes["n8"], 1, f"{sizes['n8']} fins: series pull-down, data side")
    sheet.fet("nfet", third, keep, "stack3", 1, 1, "1 fin: keeper for a low third node, gated through the data-side pull-down so it never fights")
    sheet.fet("pfet", "keep_stack", keep, "vdd", 1, 1, "1 fin: keeper for a high third node, with no DC path at the operating point")
    sheet.fet("pfet", third, clk, "keep_stack", 1, 1, "1 fin: shuts the high keeper while the clock is high, so it never fights the pull-down")


def inverter(sheet, a, y, nfin, why):
    sheet.fet("pfet", y, a, "vdd", nfin, 1, f"{nfin} fins: {why}")
    sheet.fet("nfet", y, a, "vss", nfin, 1, f"{nfin} fins: {why}")


SIZES = dict(p1=2, n3=1, p4=1, n5=3, p7=2, n8=2)


def dff():
    sheet = Sheet()
    for kind, name in [("ipin", "d"), ("ipin", "clk"), ("opin", "q"), ("iopin", "vdd"), ("iopin", "vss")]:
        sheet.port(kind, name)
    tspc(sheet, "d", "clk", "third", "q", SIZES)
    sheet.lines.append("T {TSPC with a keeper on the third node. One clock phase, so there is no local inverted clock to skew against 15 ps edges.} -400 -120 0 0 0.2 0.2 {}")
    inverter(sheet, "third", "q", 2, "drives two flip-flop inputs and the wire in a bank")
    return sheet.text()


def div2():
    sheet = Sheet()
    for kind, name in [("ipin", "clk"), ("opin", "q"), ("opin", "qb"), ("iopin", "vdd"), ("iopin", "vss")]:
        sheet.port(kind, name)
    tspc(sheet, "third", "clk", "third", "q", SIZES)
    sheet.lines.append("T {No reset. The third node is the only state, and either value toggles from the first clock edge.} -400 -120 0 0 0.2 0.2 {}")
    inverter(sheet, "third", "q", 3, "drives the next divider clock or two load buffers, about 12 fins")
    inverter(sheet, "q", "qb", 2, "complement for the falling-edge divider")
    return sheet.text()


def buffer():
    sheet = Sheet()
    for kind, name in [("ipin", "in"), ("opin", "out"), ("opin", "outb"), ("iopin", "vdd"), ("iopin", "vss")]:
        sheet.port(kind, name)
    inverter(sheet, "in", "outb", 2, "fanout 3 into the output stage")
    sheet.fet("pfet", "out", "outb", "vdd", 2, 3, "3 x 2 fins: four flip-flop clocks of 9 fins each, fanout 6")
    sheet.fet("nfet", "out", "outb", "vss", 2, 3, "3 x 2 fins: as the pmos, equal rise and fall")
    return sheet.text()


if __name__ == "__main__":
    (CELLS / "dff.sch").write_text(dff())
    (CELLS / "div2.sch").write_text(div2())
    (CELLS / "dmx_buf.sch").write_text(buffer())
