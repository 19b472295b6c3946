import sys
sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parent))
from schlib import Sheet

s = Sheet(columns=8)
for kind, net in [("in", "in"), ("in", "inb"), ("in", "pd"), ("out", "clk0"), ("out", "clk180"),
                  ("out", "dclk0"), ("out", "dclk180"), ("io", "vdd"), ("io", "vss")]:
    s.port(kind, net)

# gated slicer clocks: enable latch is open while its clock is low, so pd never cuts a pulse
for name, clock, clockb in (("0", "in", "inb"), ("180", "inb", "in")):
    store, enable, hold = f"m{name}", f"en{name}", f"k{name}"
    s.n(f"Ntg{name}n", store, clockb, "pd", 1, note="1 fin: latch input, open while the clock is low")
    s.p(f"Ntg{name}p", store, clock, "pd", 1, note="1 fin: pmos half of the latch input")
    s.inv(f"li{name}", store, enable, 1, 1, note="1/1 fins: latch output, one gate from pd to keep the setup short")
    s.inv(f"lf{name}", enable, hold, 1, 1, note="1/1 fins: latch keeper")
    s.n(f"Nfb{name}n", store, clock, hold, 1, note="1 fin: latch feedback, closed while the clock is high")
    s.p(f"Nfb{name}p", store, clockb, hold, 1, note="1 fin: pmos half of the feedback")
    s.nand2(f"g{name}", clock, enable, f"gate{name}", 3, 2, note="3 series / 2 fins: equal rise and fall")
    s.inv(f"d{name}", f"gate{name}", f"clk{name}", 3, 3, note="3/3 fins: 15 ps edges into 1.5 fF, equal rise and fall")

# ungated clocks: same gate with its enable tied high keeps dclk in step with clk
for name, clock in (("0", "in"), ("180", "inb")):
    s.nand2(f"h{name}", clock, "vdd", f"free{name}", 3, 2, note="3 series / 2 fins: matches the gated path")
    s.inv(f"e{name}", f"free{name}", f"dclk{name}", 5, 5, note="5/5 fins: 15 ps edges into 4 fF")

s.save(sys.argv[1])
