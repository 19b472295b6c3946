#!/usr/bin/env python3
"""Write a model header for each corner of the locked limits, and ngspice's start-up file, for runs outside signoff."""

import argparse
import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "vintre.limits.toml"

# Crossed corners, run outside sign-off: slow and cold, fast and hot at low supply, and the passives
# spread against the transistors. The resistors and capacitors spread independently of the devices,
# so a slow device with low R and C, or a fast one with high R and C, is a real die.
CROSSED = [
    {"name": "x_ss_cold_rc_low", "process": "ss", "vdd": 0.665, "temp": -20,
     "params": {"rspread": 0.85, "cspread": 0.85, "cwire": 0.15e-15}},
    {"name": "x_ss_hot_rc_low", "process": "ss", "vdd": 0.665, "temp": 100,
     "params": {"rspread": 0.85, "cspread": 0.85, "cwire": 0.15e-15}},
    {"name": "x_ff_hot_low_vdd", "process": "ff", "vdd": 0.665, "temp": 100,
     "params": {"rspread": 1.15, "cspread": 0.85, "cwire": 0.15e-15}},
    {"name": "x_ff_cold_rc_high", "process": "ff", "vdd": 0.735, "temp": -20,
     "params": {"rspread": 1.15, "cspread": 1.15, "cwire": 0.15e-15}},
]


def corners(crossed=True):
    """The locked corners, then the crossed ones unless crossed is False."""
    table = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    if crossed:
        table |= {entry["name"]: entry for entry in CROSSED}
    return table


def header(corner, wire_scale=1):
    """The corner's model, temperature, supply and parameters, with cwire times wire_scale."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    params = dict(corner.get("params", {}))
    if wire_scale != 1:
        params["cwire"] = params["cwire"] * wire_scale
    lines = [f".include {pdk}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def spiceinit():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                      f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi"]) + "\n"


def main(folder, wire_scale=1):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    scaled = f", cwire x{wire_scale:g}" if wire_scale != 1 else ""
    for name, corner in corners(crossed=False).items():
        (folder / f"{name}.spice").write_text(f"* corner {name}{scaled}, written by tools/corners.py\n"
                                              + header(corner, wire_scale))
    (folder / ".spiceinit").write_text(spiceinit())


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", type=Path, default=ROOT / "build" / "corners")
    parser.add_argument("--wire-scale", type=float, default=1, help="factor on every corner's cwire")
    args = parser.parse_args()
    main(args.folder, args.wire_scale)
