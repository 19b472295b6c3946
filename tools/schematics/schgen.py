"""Small writer for xschem schematics and symbols drawn from labels only."""


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0
        self.ports = 0
        self.names = set()

    def _unique(self, name):
        assert name not in self.names, name
        self.names.add(name)

    def port(self, kind, net, x, y):
        self.ports += 1
        self.lines.append(f"C {{{kind}pin.sym}} {x} {y} 0 0 {{name=p{self.ports} lab={net}}}")

    def label(self, net, x, y):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")

    def text(self, words, x, y):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0 0.15 0.15 {{}}")

    def fet(self, kind, name, d, g, s, x, y, nfin, nf, why):
        self._unique(name)
        body = "vss" if kind == "nfet" else "vdd"
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name={name} l=20n nfin={nfin} nf={nf}}}")
        self.text(why, x + 50, y + 35)
        self.label(d, x + 20, y - 30)
        self.label(g, x - 20, y)
        self.label(s, x + 20, y + 30)
        self.label(body, x + 20, y)

    def res(self, name, a, b, value, x, y, why):
        self._unique(name)
        self.lines.append(f'C {{res.sym}} {x} {y} 0 0 {{name={name} value="\\{{{value}*rspread\\}}" m=1}}')
        self.text(why, x + 30, y + 35)
        self.label(a, x, y - 30)
        self.label(b, x, y + 30)

    def cap(self, name, a, b, value, x, y, why):
        self._unique(name)
        self.lines.append(f'C {{capa.sym}} {x} {y} 0 0 {{name={name} value="\\{{{value}*cspread\\}}" m=1}}')
        self.text(why, x + 30, y + 35)
        self.label(a, x, y - 30)
        self.label(b, x, y + 30)

    def sub(self, symbol, name, pins, nets, x, y, why=None):
        """A sub-cell drawn by sub_symbol: pins on the left edge, 20 apart, starting 20 below the origin."""
        self._unique(name)
        self.lines.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name={name}}}")
        if why:
            self.text(why, x + 10, y - 30)
        for index, pin in enumerate(pins):
            self.label(nets[pin], x - 60, y + 20 * (index + 1))

    def write(self, path):
        open(path, "w").write("\n".join(self.lines) + "\n")


def sub_symbol(path, pins):
    """pins: list of (name, dir). Pins on the left edge, 20 apart."""
    height = 20 * (len(pins) + 1)
    lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"L 4 -40 0 80 0 {{}}", f"L 4 -40 {height} 80 {height} {{}}",
             f"L 4 -40 0 -40 {height} {{}}", f"L 4 80 0 80 {height} {{}}"]
    for index, (name, direction) in enumerate(pins):
        y = 20 * (index + 1)
        lines.append(f"B 5 -62.5 {y - 2.5} -57.5 {y + 2.5} {{name={name} dir={direction}}}")
        lines.append(f"L 4 -60 {y} -40 {y} {{}}")
        lines.append(f"T {{{name}}} -35 {y - 5} 0 0 0.1 0.1 {{}}")
    lines.append(f"T {{@symname}} -35 -15 0 0 0.15 0.15 {{}}")
    lines.append(f"T {{@name}} -35 {height + 5} 0 0 0.15 0.15 {{}}")
    open(path, "w").write("\n".join(lines) + "\n")
