import sys
sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parent))
from schlib import Sheet

s = Sheet(columns=8)
for kind, net in [("in", "inp"), ("in", "inn"), ("out", "outp"), ("out", "outn"), ("in", "ib"), ("io", "vdd"), ("io", "vss")]:
    s.port(kind, net)

# bias reference only: the converter has no tail
s.n("NREF", "ib", "ib", "vss", 2, nf=2, note="4 fins: terminates the bias leg, 25 uA at about 6 uA a fin")

# coupling to self-biased inverters
for side in ("p", "n"):
    s.c(f"CAC{side}", {"p": "inp", "n": "inn"}[side], f"x{side}", "20f", note="20 fF: 400 MHz corner with the 40 k feedback, 50x the gate load")
    s.r(f"RFB{side}", f"x{side}", f"y{side}", "40k", note="40 kohm: holds the input at the inverter trip point")
    s.inv(f"i1{side}", f"x{side}", f"y{side}", 2, 2, note="2/2 fins: gain stage biased at its own trip point")
    s.inv(f"i2{side}", f"y{side}", f"z{side}", 3, 3, note="3/3 fins: same ratio, so the same trip point")
out = {"p": "outn", "n": "outp"}
for side in ("p", "n"):
    s.inv(f"i3{side}", f"z{side}", out[side], 4, 4, note="4/4 fins: drives clkbuf, about 1.5 fF")

# cross-coupled pair pulls the two paths into antiphase
s.inv("kpn", "zp", "zn", 1, 1, note="1/1 fins: weak, a quarter of the 3-fin driver")
s.inv("knp", "zn", "zp", 1, 1, note="1/1 fins: mirror of the other keeper")

s.save(sys.argv[1])
