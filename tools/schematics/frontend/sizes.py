"""Sizes of the two CTLE stages, from the fitted code table."""
import json, sys

RON_FLOAT = 1570 * 4      # ohm x fins, floating switch at 0.15 V, tt
CFG = json.loads(sys.argv[1]) if len(sys.argv) > 1 else {}


def fmt(value):
    for unit, scale in (("k", 1e3), ("", 1)):
        if value >= scale:
            return f"{value / scale:.4g}{unit}"
    return f"{value:.4g}"


def fmtc(value):
    return f"{value * 1e15:.4g}f"


def stage(rbase, rlsb, rsw_fins, rsw_nfin, cbase, cu, csw_nf, tail_nf, why, band_ghz, rload):
    p = {"rload": str(rload), "why_rload": why["rload"],
         "pair_nf": 40, "why_pair": why["pair"],
         "tail_nf": tail_nf, "why_tail": why["tail"],
         "rbase": fmt(rbase), "why_rbase": why["rbase"]}
    if cbase:
        p["cbase"] = fmtc(cbase)
        p["why_cbase"] = why["cbase"]
    p["rseg_half"], p["rsw"], p["cseg"], p["csw"] = [], [], [], []
    for bit in range(4):
        segment = rlsb / 2 ** bit
        fins = rsw_fins * 2 ** bit
        ron = RON_FLOAT / fins
        half = (segment - ron) / 2
        p["rseg_half"].append([fmt(half), f"{fmt(half)}: half of the {fmt(segment)} segment less the switch"])
        nfin = rsw_nfin if fins >= rsw_nfin else fins
        p["rsw"].append([nfin, fins // nfin, f"{fins} fins: {ron:.0f} ohm on, {100 * ron / segment:.0f}% of the segment"])
        cap = 2 * cu * 2 ** bit
        p["cseg"].append([fmtc(cap), f"{fmtc(cap)} a side: {fmtc(cap / 2)} differential, weight {2 ** bit}"])
        sw = csw_nf * 2 ** bit
        reactance = 1 / (2 * 3.14159 * band_ghz * 1e9 * cap)
        p["csw"].append([4, sw, f"{4 * sw} fins: {1320 * 4 / (4 * sw):.0f} ohm on, the cap is {reactance:.0f} ohm at {band_ghz} GHz"])
    return p


c = {"lr": 204, "lrl": 2434, "lc0": 183e-15, "lcu": 91.8e-15, "ltail": 26,
     "hr": 1224, "hrl": 42.8e3, "hc0": 8e-15, "hcu": 3.6e-15, "htail": 25, "rload": 205}
c.update(CFG)
LOW = {"rload": "205 ohm: 0.6 mA, drop 0.148 V at ff_hot (R x1.15)",
       "pair": "160 fins: VGS 0.34 V at ss_cold, 0.14 V left on the tail at vcm 0.72 vdd",
       "tail": "104 fins: 0.6 mA from 25 uA at 0.19 V VDS",
       "rbase": "204 ohm: code 15 degeneration, gm R/2 about 1 (6 dB on the tail band)",
       "cbase": "183 fF: code 0 capacitance, zero near 9.6 GHz with 90 ohm"}
HIGH = {"rload": "205 ohm: 0.6 mA, drop 0.148 V at ff_hot (R x1.15)",
        "pair": "160 fins: gm 9.8 mS at 0.6 mA, high gm/ID for the boost",
        "tail": "100 fins: 0.6 mA from 25 uA at 0.26 V VDS",
        "rbase": "1.224k: code 15 degeneration, gm R/2 about 6 for the steep band",
        "cbase": "8 fF: code 0 capacitance, zero near 23 GHz with 857 ohm"}
sizes = {"ctle_low": stage(c["lr"], c["lrl"], 28, 4, c["lc0"], c["lcu"], 8, c["ltail"], LOW, 1, c["rload"]),
         "ctle_high": stage(c["hr"], c["hrl"], 2, 2, c["hc0"], c["hcu"], 2, c["htail"], HIGH, 8, c["rload"])}
json.dump(sizes, open("sizes.json", "w"), indent=1)
