"""Write xschem schematics from device lists (helper kept in the run folder)."""
import sys

HEAD = "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0
        self.port_y = 0

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")

    def port(self, kind, net):
        self.lines.append(f"C {{{kind}.sym}} -400 {self.port_y} 0 0 {{name=p{len(self.lines)} lab={net}}}")
        self.port_y += 40

    def fet(self, x, y, kind, name, d, g, s, nfin, nf, note):
        body = "vss" if kind == "nfet" else "vdd"
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name={name} l=20n nfin={nfin} nf={nf}}}")
        self.lines.append(f"T {{{note}}} {x + 50} {y + 40} 0 0 0.15 0.15 {{}}")
        self.label(x + 20, y - 30, d)
        self.label(x - 20, y, g)
        self.label(x + 20, y + 30, s)
        self.label(x + 20, y, body)

    def two(self, x, y, kind, name, a, b, value, note):
        spread = "rspread" if kind == "res" else "cspread"
        self.lines.append(f'C {{{kind}.sym}} {x} {y} 0 0 {{name={name} value="\\{{{value}*{spread}\\}}" m=1}}')
        self.lines.append(f"T {{{note}}} {x + 30} {y + 40} 0 0 0.15 0.15 {{}}")
        self.label(x, y - 30, a)
        self.label(x, y + 30, b)

    def text(self):
        return HEAD + "\n".join(self.lines) + "\n"


def build(ports, devices, path):
    sheet = Sheet()
    for kind, net in ports:
        sheet.port(kind, net)
    for index, device in enumerate(devices):
        x = (index % 4) * 400
        y = (index // 4) * 250
        if device[0] in ("nfet", "pfet"):
            sheet.fet(x, y, *device)
        else:
            sheet.two(x, y, *device)
    open(path, "w").write(sheet.text())
