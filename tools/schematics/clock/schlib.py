"""Tiny writer for flat xschem schematics on the project's symbols (run-folder helper)."""


class Sheet:
    def __init__(self, columns=16, pitch_x=260, pitch_y=240):
        self.lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.ports = 0
        self.slot = 0
        self.labels = 0
        self.columns = columns
        self.pitch_x = pitch_x
        self.pitch_y = pitch_y
        self.names = set()

    def _name(self, name):
        assert name not in self.names, name
        self.names.add(name)

    def port(self, kind, net):
        sym = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}[kind]
        self.ports += 1
        self.lines.append(f"C {{{sym}}} -300 {self.ports * 40} 0 0 {{name=p{self.ports} lab={net}}}")

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")

    def text(self, x, y, note):
        assert "{" not in note and "}" not in note
        self.lines.append(f"T {{{note}}} {x} {y} 0 0 0.15 0.15 {{}}")

    def _place(self):
        x = 100 + (self.slot % self.columns) * self.pitch_x
        y = 100 + (self.slot // self.columns) * self.pitch_y
        self.slot += 1
        return x, y

    def fet(self, kind, name, d, g, s, nfin, nf=1, note=""):
        self._name(name)
        assert note, name
        x, y = self._place()
        sym = "nfet.sym" if kind == "n" else "pfet.sym"
        body = "vss" if kind == "n" else "vdd"
        self.lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} l=20n nfin={nfin} nf={nf}}}")
        self.label(x + 20, y - 30, d)
        self.label(x - 20, y, g)
        self.label(x + 20, y + 30, s)
        self.label(x + 20, y, body)
        if note:
            self.text(x + 40, y + 40, note)

    def n(self, *args, **kw):
        self.fet("n", *args, **kw)

    def p(self, *args, **kw):
        self.fet("p", *args, **kw)

    def passive(self, kind, name, a, b, value, note=""):
        self._name(name)
        x, y = self._place()
        if kind == "r":
            self.lines.append(f'C {{res.sym}} {x} {y} 0 0 {{name={name} value="\\{{{value}*rspread\\}}" m=1}}')
        else:
            self.lines.append(f'C {{capa.sym}} {x} {y} 0 0 {{name={name} value="\\{{{value}*cspread\\}}" m=1}}')
        self.label(x, y - 30, a)
        self.label(x, y + 30, b)
        if note:
            self.text(x + 30, y + 40, note)

    def r(self, *args, **kw):
        self.passive("r", *args, **kw)

    def c(self, *args, **kw):
        self.passive("c", *args, **kw)

    # static gates, named by prefix
    def inv(self, name, a, y, wn=1, wp=1, note=""):
        self.n(f"N{name}n", y, a, "vss", wn, note=note)
        self.p(f"N{name}p", y, a, "vdd", wp, note=note)

    def nand2(self, name, a, b, y, wn=2, wp=1, note=""):
        mid = f"{name}_x"
        self.n(f"N{name}na", y, a, mid, wn, note=note)
        self.n(f"N{name}nb", mid, b, "vss", wn, note=note)
        self.p(f"N{name}pa", y, a, "vdd", wp, note=note)
        self.p(f"N{name}pb", y, b, "vdd", wp, note=note)

    def nor2(self, name, a, b, y, wn=1, wp=2, note=""):
        mid = f"{name}_x"
        self.n(f"N{name}na", y, a, "vss", wn, note=note)
        self.n(f"N{name}nb", y, b, "vss", wn, note=note)
        self.p(f"N{name}pa", y, a, mid, wp, note=note)
        self.p(f"N{name}pb", mid, b, "vdd", wp, note=note)

    def aoi21(self, name, a1, a2, b, y, note=""):
        """y = not(a1 and a2 or b)"""
        mid, top = f"{name}_x", f"{name}_t"
        self.n(f"N{name}na1", y, a1, mid, 2, note=note)
        self.n(f"N{name}na2", mid, a2, "vss", 2, note=note)
        self.n(f"N{name}nb", y, b, "vss", 1, note=note)
        self.p(f"N{name}pa1", top, a1, "vdd", 2, note=note)
        self.p(f"N{name}pa2", top, a2, "vdd", 2, note=note)
        self.p(f"N{name}pb", y, b, top, 2, note=note)

    def aoi22(self, name, a1, a2, b1, b2, y, note=""):
        """y = not(a1 and a2 or b1 and b2)"""
        ma, mb, top = f"{name}_xa", f"{name}_xb", f"{name}_t"
        self.n(f"N{name}na1", y, a1, ma, 2, note=note)
        self.n(f"N{name}na2", ma, a2, "vss", 2, note=note)
        self.n(f"N{name}nb1", y, b1, mb, 2, note=note)
        self.n(f"N{name}nb2", mb, b2, "vss", 2, note=note)
        self.p(f"N{name}pa1", top, a1, "vdd", 2, note=note)
        self.p(f"N{name}pa2", top, a2, "vdd", 2, note=note)
        self.p(f"N{name}pb1", y, b1, top, 2, note=note)
        self.p(f"N{name}pb2", y, b2, top, 2, note=note)

    def save(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")
