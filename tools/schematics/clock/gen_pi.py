import sys
sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parent))
from schlib import Sheet

s = Sheet(columns=18)
for kind, net in [("in", "ip"), ("in", "in"), ("in", "qp"), ("in", "qn")] + \
        [("in", f"c{i}") for i in range(6)] + [("out", "outp"), ("out", "outn"), ("in", "ib"), ("io", "vdd"), ("io", "vss")]:
    s.port(kind, net)

# bias
s.n("NREF", "ib", "ib", "vss", 2, nf=2, note="4 fins: 25 uA reference at about 6 uA a fin")

# sign buffers: straight pair a, crossed pair b, tail picked by gating its mirror gate
for axis, (pin, nin) in {"i": ("ip", "in"), "q": ("qp", "qn")}.items():
    sel, selb = f"neg_{axis}", f"neg_{axis}b"
    s.n(f"N{axis}ap", f"{axis}sn", pin, f"t{axis}a", 3, nf=10, note="30 fins: 5 uA a fin at full switch, pair stays on at the 0.47 V bench common mode")
    s.n(f"N{axis}an", f"{axis}sp", nin, f"t{axis}a", 3, nf=10, note="30 fins: matches its partner")
    s.n(f"N{axis}bp", f"{axis}sp", pin, f"t{axis}b", 3, nf=10, note="crossed pair for the negated clock")
    s.n(f"N{axis}bn", f"{axis}sn", nin, f"t{axis}b", 3, nf=10, note="30 fins: matches its partner")
    s.n(f"N{axis}ta", f"t{axis}a", f"g{axis}a", "vss", 2, nf=12, note="24 fins: 150 uA, six times the reference")
    s.n(f"N{axis}tb", f"t{axis}b", f"g{axis}b", "vss", 2, nf=12, note="24 fins: 150 uA, six times the reference")
    s.n(f"N{axis}ga", f"g{axis}a", selb, "ib", 2, note="2 fins: static pass gate in the bias line")
    s.p(f"N{axis}gap", f"g{axis}a", sel, "ib", 2, note="2 fins: pmos half of the pass gate")
    s.n(f"N{axis}za", f"g{axis}a", sel, "vss", 1, note="1 fin: holds the idle tail off")
    s.n(f"N{axis}gb", f"g{axis}b", sel, "ib", 2, note="2 fins: static pass gate in the bias line")
    s.p(f"N{axis}gbp", f"g{axis}b", selb, "ib", 2, note="2 fins: pmos half of the pass gate")
    s.n(f"N{axis}zb", f"g{axis}b", selb, "vss", 1, note="1 fin: holds the idle tail off")
    s.r(f"R{axis}p", "vdd", f"{axis}sp", "800", note="800 ohm: 0.12 V drop at 150 uA")
    s.r(f"R{axis}n", "vdd", f"{axis}sn", "800", note="800 ohm: 0.12 V drop at 150 uA")
    s.c(f"C{axis}p", f"{axis}sp", "vss", "15f", note="15 fF: slows the edge to about 35 ps so that the units add linearly")
    s.c(f"C{axis}n", f"{axis}sn", "vss", "15f", note="15 fF: slows the edge to about 35 ps so that the units add linearly")

# units: one tail each, steered to the I or the Q pair
for j in range(16):
    note = (lambda text: text)
    s.n(f"NT{j}", f"tail{j}", "ib", "vss", 2, nf=3, note=note("6 fins: 37.5 uA a unit, 1.5 times the reference"))
    s.n(f"NSI{j}", f"si{j}", f"oni{j}", f"tail{j}", 2, nf=2, note=note("4 fins: under 20 mV drop when on"))
    s.n(f"NSQ{j}", f"sq{j}", f"onq{j}", f"tail{j}", 2, nf=2, note=note("4 fins: under 20 mV drop when on"))
    s.n(f"NPI{j}p", "outn", "isp", f"si{j}", 2, nf=2, note=note("4 fins: 9 uA a fin at full switch, near linear over the input swing"))
    s.n(f"NPI{j}n", "outp", "isn", f"si{j}", 2, nf=2, note="4 fins: matches its partner")
    s.n(f"NPQ{j}p", "outn", "qsp", f"sq{j}", 2, nf=2, note="4 fins: same as the I pair")
    s.n(f"NPQ{j}n", "outp", "qsn", f"sq{j}", 2, nf=2, note="4 fins: same as the I pair")
s.r("Rop", "vdd", "outp", "200", note="200 ohm: 0.12 V drop at the 0.6 mA of 16 units")
s.r("Ron", "vdd", "outn", "200", note="200 ohm: 0.12 V drop at the 0.6 mA of 16 units")
s.c("Cop", "outp", "vss", "25f", note="25 fF: output pole near 25 GHz smooths the steps between phases")
s.c("Con", "outn", "vss", "25f", note="25 fF: output pole near 25 GHz smooths the steps between phases")

# decoder
gate = "1 to 2 fins: static code, no speed needed"
for bit in (1, 3, 4, 5):
    s.inv(f"b{bit}", f"c{bit}", f"c{bit}b", note=gate)
s.nor2("h1", "c3", "c2", "h1b", note=gate)
s.inv("h1i", "h1b", "h1", note=gate)
s.nand2("h3", "c3", "c2", "h3b", note=gate)
s.inv("h3i", "h3b", "h3", note=gate)
s.nor2("l1", "c1", "c0", "l1b", note=gate)
s.inv("l1i", "l1b", "l1", note=gate)
s.nand2("l3", "c1", "c0", "l3b", note=gate)
s.inv("l3i", "l3b", "l3", note=gate)
low = {1: "l1", 2: "c1", 3: "l3"}
plain = {4: ("h1", "h1b"), 8: ("c3", "c3b"), 12: ("h3", "h3b")}
therm = {}
for m in range(1, 16):
    if m in plain:
        therm[m] = plain[m]
        continue
    a, b = divmod(m, 4)
    tb = f"tb{m}"
    if a == 0:
        s.nor2(f"t{m}", "h1", low[b], tb, note=gate)
    elif a == 1:
        s.aoi21(f"t{m}", "h1", low[b], "c3", tb, note=gate)
    elif a == 2:
        s.aoi21(f"t{m}", "c3", low[b], "h3", tb, note=gate)
    else:
        s.nand2(f"t{m}", "h3", low[b], tb, note=gate)
    s.inv(f"t{m}i", tb, f"t{m}", note=gate)
    therm[m] = (f"t{m}", tb)

# unit select: odd quadrants fill from the other end, so every code step moves one unit
for j in range(16):
    if j == 0:
        s.nor2("u0", "c4", therm[1][0], "oni0", note=gate)
    elif j == 15:
        s.nand2("u15", "c4", therm[1][1], "oni15", note=gate)
    else:
        s.aoi22(f"u{j}", "c4b", therm[j + 1][0], "c4", therm[16 - j][1], f"oni{j}", note=gate)
    s.inv(f"u{j}i", f"oni{j}", f"onq{j}", note=gate)

# signs: I is negated in quadrants 1 and 2, Q in quadrants 2 and 3
s.aoi22("xi", "c5", "c4", "c5b", "c4b", "neg_i", note=gate)
s.inv("xii", "neg_i", "neg_ib", note=gate)
s.inv("xq", "c5", "neg_qb", note=gate)
s.inv("xqi", "neg_qb", "neg_q", note=gate)

s.save(sys.argv[1])
