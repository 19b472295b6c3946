import os
import sys
from gen import build

R = sys.argv[1] if len(sys.argv) > 1 else "12k"
PF, PO, NF, K = [int(v) for v in sys.argv[2:6]] if len(sys.argv) > 5 else (2, 8, 2, 4)
STACK_CORE = int(os.environ.get("STACK_CORE", "1"))
STACK_OUT = int(os.environ.get("STACK_OUT", "1"))
CAP = os.environ.get("CAP", "20f")
STACK_N = int(os.environ.get("STACK_N", "1"))
ports = [("opin", f"ib{k}") for k in range(8)] + [("iopin", "vdd"), ("iopin", "vss")]
devices = []
if STACK_N:
    devices += [
        ("nfet", "N1", "gate_n", "gate_n", "n1_mid", NF, 1, f"{NF} fins: reference diode, 6 uA at tt in moderate inversion"),
        ("nfet", "N1b", "n1_mid", "gate_n", "vss", NF, 1, f"{NF} fins: stacked under N1, longer channel against DIBL"),
        ("nfet", "N2", "gate_p", "gate_n", "n2_mid", NF, K, f"{K} x {NF} fins: K = {K} against N1 sets gm x R"),
        ("nfet", "N2b", "n2_mid", "gate_n", "source", NF, K, f"{K} x {NF} fins: stacked under N2, matches N1b"),
    ]
else:
    devices += [
        ("nfet", "N1", "gate_n", "gate_n", "vss", NF, 1, f"{NF} fins: reference diode"),
        ("nfet", "N2", "gate_p", "gate_n", "source", NF, K, f"{K} x {NF} fins: K = {K} against N1 sets gm x R"),
    ]
devices.append(("res", "R1", "source", "vss", R, f"{R.replace('k', ' kohm')}: 6 uA core at tt, same kind as the CML loads"))
if STACK_CORE:
    devices += [
        ("pfet", "N3", "mirror_n", "gate_p", "vdd", PF, 1, f"{PF} fins: mirror forcing equal branch currents"),
        ("pfet", "N3b", "gate_n", "gate_p", "mirror_n", PF, 1, f"{PF} fins: stacked on N3, branches match within 6% over corners"),
        ("pfet", "N4", "mirror_p", "gate_p", "vdd", PF, 1, f"{PF} fins: pmos diode, 3 uA a fin keeps 0.2 V for the outputs"),
        ("pfet", "N4b", "gate_p", "gate_p", "mirror_p", PF, 1, f"{PF} fins: stacked on N4, matches N3b"),
    ]
else:
    devices += [
        ("pfet", "N3", "gate_n", "gate_p", "vdd", PF, 1, f"{PF} fins: mirror forcing equal branch currents"),
        ("pfet", "N4", "gate_p", "gate_p", "vdd", PF, 1, f"{PF} fins: pmos diode, 3 uA a fin keeps 0.2 V for the outputs"),
    ]
devices += [
    ("nfet", "N5", "start", "gate_n", "start_mid", 1, 1, "1 fin: half of N1, start falls near a quarter of the core current"),
    ("nfet", "N5b", "start_mid", "gate_n", "vss", 1, 1, "1 fin: stacked like N1b"),
    ("res", "R2", "vdd", "start", "1Meg", "1 Mohm: start-up pull-up, 0.7 uA while the core runs"),
    ("nfet", "N6", "gate_p", "start", "gate_n", 1, 1, "1 fin: kicks the core out of its zero-current state"),
    ("capa", "C1", "vdd", "gate_p", CAP, f"{CAP[:-1]} fF: filters supply noise off the mirror gates"),
]
for k in range(8):
    if STACK_OUT:
        devices.append(("pfet", f"N{7 + 2 * k}", f"out{k}", "gate_p", "vdd", 2, PO // 2, f"{PO // 2} x 2 fins: 4 x the core, 25 uA at tt"))
        devices.append(("pfet", f"N{8 + 2 * k}", f"ib{k}", "gate_p", f"out{k}", 2, PO // 2, f"{PO // 2} x 2 fins: stacked, holds 24 to 28 uA over corners"))
    else:
        devices.append(("pfet", f"N{7 + k}", f"ib{k}", "gate_p", "vdd", 2, PO // 2, f"{PO // 2} x 2 fins: 25 uA at tt"))
build(ports, devices, str(__import__("pathlib").Path(__file__).resolve().parents[2] / "cells" / "bias.sch"))
