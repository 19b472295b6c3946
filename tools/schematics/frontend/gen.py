"""Write the front-end schematics from one table of sizes."""
import sys
from pathlib import Path

CELLS = Path(__file__).resolve().parents[2] / "cells"
HEAD = "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


class Sheet:
    def __init__(self):
        self.lines, self.labels = [], 0

    def port(self, kind, net, x, y):
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{len(self.lines)} lab={net}}}")

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")

    def note(self, x, y, text):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 0 0.2 0.2 {{}}")

    def fet(self, kind, name, x, y, d, g, s, nfin, nf, why):
        body = "vss" if kind == "nfet" else "vdd"
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name={name} l=20n nfin={nfin} nf={nf}}}")
        self.label(x + 20, y - 30, d)
        self.label(x - 20, y, g)
        self.label(x + 20, y + 30, s)
        self.label(x + 20, y, body)
        self.note(x + 90, y - 10, why)

    def passive(self, kind, name, x, y, top, bottom, value, why):
        spread = "rspread" if kind == "res" else "cspread"
        self.lines.append(f'C {{{kind}.sym}} {x} {y} 0 0 {{name={name} value="\\{{{value}*{spread}\\}}" m=1}}')
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        self.note(x + 60, y - 10, why)

    def write(self, name):
        (CELLS / f"{name}.sch").write_text(HEAD + "\n".join(self.lines) + "\n")


def term():
    sheet = Sheet()
    for index, (kind, net) in enumerate([("ipin", "inp"), ("ipin", "inn"), ("opin", "vcm"),
                                         ("iopin", "vdd"), ("iopin", "vss")]):
        sheet.port(kind, net, -300, index * 60)
    sheet.passive("res", "R1", 0, 0, "inp", "vcm", "50", "50 ohm: half of the 100 ohm differential match")
    sheet.passive("res", "R2", 0, 200, "inn", "vcm", "50", "50 ohm: half of the 100 ohm differential match")
    sheet.passive("capa", "C1", 0, 400, "inp", "vss", "150f", "150 fF: pad and ESD of one side")
    sheet.passive("capa", "C2", 0, 600, "inn", "vss", "150f", "150 fF: pad and ESD of one side")
    sheet.passive("res", "R3", 600, 0, "vdd", "tap", "3.265k", "2 x 3.265k over 23.3k: vcm at 0.72 vdd, 30 uA")
    sheet.passive("res", "R5", 600, 600, "tap", "vcm", "3.265k", "3.265k: second half of the upper leg")
    sheet.note(600, 800, "The upper leg is split in two because the netlister rejects a cell with no internal net.")
    sheet.passive("res", "R4", 600, 200, "vcm", "vss", "16.8k", "16.8k: lower leg of the vcm divider")
    sheet.passive("capa", "C3", 600, 400, "vcm", "vss", "2p", "2 pF: holds vcm against the pads' common-mode current")
    sheet.write("term")


def couple():
    sheet = Sheet()
    for index, (kind, net) in enumerate([("ipin", "inp"), ("ipin", "inn"), ("opin", "outp"), ("opin", "outn"),
                                         ("iopin", "vdd"), ("iopin", "vss")]):
        sheet.port(kind, net, -300, index * 60)
    sheet.passive("capa", "C1", 0, 0, "inp", "outp", "1.3p", "1.3 pF: corner 0.61 MHz at tt, 0.84 MHz at ff_cold")
    sheet.passive("capa", "C2", 0, 200, "inn", "outn", "1.3p", "1.3 pF: corner 0.61 MHz at tt, 0.84 MHz at ff_cold")
    sheet.passive("res", "R1", 600, 0, "outp", "bias", "200k", "200k: sets the high-pass corner with 1.3 pF")
    sheet.passive("res", "R2", 600, 200, "outn", "bias", "200k", "200k: sets the high-pass corner with 1.3 pF")
    sheet.passive("res", "R3", 1200, 0, "vdd", "bias", "35k", "35k over 140k: bias at 0.75 vdd, 5 uA")
    sheet.passive("res", "R4", 1200, 200, "bias", "vss", "105k", "105k: lower leg, 26k source keeps settling short")
    sheet.write("couple")


def stage(name, p):
    sheet = Sheet()
    ports = [("ipin", "inp"), ("ipin", "inn"), ("opin", "outp"), ("opin", "outn")]
    ports += [("ipin", f"eq{bit}") for bit in range(4)]
    ports += [("ipin", "pd"), ("ipin", "ib"), ("iopin", "vdd"), ("iopin", "vss")]
    for index, (kind, net) in enumerate(ports):
        sheet.port(kind, net, -400, index * 60)

    # loads, pair, tails, bias
    sheet.passive("res", "R1", 0, 0, "vdd", "outp", p["rload"], p["why_rload"])
    sheet.passive("res", "R2", 0, 200, "vdd", "outn", p["rload"], p["why_rload"])
    sheet.fet("nfet", "N1", 600, 0, "outn", "inp", "sp", 4, p["pair_nf"], p["why_pair"])
    sheet.fet("nfet", "N2", 600, 200, "outp", "inn", "sn", 4, p["pair_nf"], p["why_pair"])
    sheet.fet("nfet", "N3", 600, 400, "sp", "ib", "vss", 4, p["tail_nf"], p["why_tail"])
    sheet.fet("nfet", "N4", 600, 600, "sn", "ib", "vss", 4, p["tail_nf"], p["why_tail"])
    sheet.fet("nfet", "N5", 600, 800, "ib", "ib", "vss", 4, 1,
              "4 fins: 6 uA a fin at 25 uA, the tails mirror it")
    sheet.fet("nfet", "N6", 600, 1000, "ib", "pd", "vss", 4, 2,
              "8 fins: pd holds ib under 25 mV, so the tails are off")

    # degeneration, fixed part
    sheet.passive("res", "R3", 1400, 0, "sp", "sn", p["rbase"], p["why_rbase"])
    if p.get("cbase"):
        sheet.passive("capa", "C1", 1400, 200, "sp", "sn", p["cbase"], p["why_cbase"])

    # code inverters
    for bit in range(4):
        y = 1300 + bit * 200
        sheet.fet("pfet", f"N{10 + bit}", 0, y, f"eqb{bit}", f"eq{bit}", "vdd", 2, 1,
                  "2 fins: static gate drive of the R switches")
        sheet.fet("nfet", f"N{20 + bit}", 600, y, f"eqb{bit}", f"eq{bit}", "vss", 2, 1,
                  "2 fins: static gate drive of the R switches")

    # switched R, one segment a bit, the switch at the virtual ground
    for bit in range(4):
        y = 400 + bit * 400
        half = p["rseg_half"][bit]
        sheet.passive("res", f"R{10 + 2 * bit}", 1400, y, "sp", f"ra{bit}", half[0], half[1])
        sheet.passive("res", f"R{11 + 2 * bit}", 1400, y + 200, f"rb{bit}", "sn", half[0], half[1])
        sheet.fet("nfet", f"N{30 + bit}", 2000, y, f"ra{bit}", f"eqb{bit}", f"rb{bit}",
                  p["rsw"][bit][0], p["rsw"][bit][1], p["rsw"][bit][2])

    # switched C, grounded switches
    for bit in range(4):
        y = bit * 400
        cap = p["cseg"][bit]
        sheet.passive("capa", f"C{10 + 2 * bit}", 2800, y, "sp", f"cp{bit}", cap[0], cap[1])
        sheet.passive("capa", f"C{11 + 2 * bit}", 2800, y + 200, "sn", f"cn{bit}", cap[0], cap[1])
        sheet.fet("nfet", f"N{40 + 2 * bit}", 3400, y, f"cp{bit}", f"eq{bit}", "vss",
                  p["csw"][bit][0], p["csw"][bit][1], p["csw"][bit][2])
        sheet.fet("nfet", f"N{41 + 2 * bit}", 3400, y + 200, f"cn{bit}", f"eq{bit}", "vss",
                  p["csw"][bit][0], p["csw"][bit][1], p["csw"][bit][2])
    sheet.write(name)


if __name__ == "__main__":
    import json
    sizes = json.loads(Path(sys.argv[1]).read_text())
    term()
    couple()
    stage("ctle_low", sizes["ctle_low"])
    stage("ctle_high", sizes["ctle_high"])
