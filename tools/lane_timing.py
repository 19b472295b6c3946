#!/usr/bin/env python3
"""When each bank's byte changes after an edge of rx_clk1g, and the clock's high and low halves, from lane runs."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from corners import corners  # noqa: E402
from vintre.lane_bench import STARTUP  # noqa: E402
from vintre.measure import MeasureError, crossings  # noqa: E402

BANKS = {"even": (0, 2, 4, 6), "odd": (1, 3, 5, 7)}
CLOCK = "v(rx_clk1g)"
EDGES = ("rise", "fall")


def read_named_table(path):
    """Columns of an ngspice wrdata table with one header line of names, by name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"the table {path} can't be read: {error}") from None
    if len(lines) < 3:
        raise MeasureError(f"the table {path} holds fewer than two rows")
    names = lines[0].split()
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise MeasureError(f"the table {path} has no header of distinct names starting with time")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"line {number} of {path} has {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"line {number} of {path} holds a field that is not a number") from None
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(names)}


def changes(time, signal, level):
    return np.sort(np.concatenate([crossings(time, signal, level, True), crossings(time, signal, level, False)]))


def lane_timing(columns, vdd, start=STARTUP):
    """Byte change delays after each kind of rx_clk1g edge, for each bank, and the clock's halves, in ps.

    Only edges of rx_clk1g after start count, and a byte change counts from the last edge before it.
    A change later than the next edge would be counted from the wrong edge, so it is an error.
    """
    missing = [name for name in ["time", CLOCK] + [f"v(rx_data{bit})" for bits in BANKS.values() for bit in bits]
               if name not in columns]
    if missing:
        raise MeasureError("the table lacks " + ", ".join(missing))
    time, level = columns["time"], vdd / 2

    rises = crossings(time, columns[CLOCK], level, True)
    falls = crossings(time, columns[CLOCK], level, False)
    edges = np.concatenate([rises, falls])
    kinds = np.concatenate([np.zeros(len(rises), int), np.ones(len(falls), int)])
    order = np.argsort(edges)
    edges, kinds = edges[order], kinds[order]
    keep = edges > start
    edges, kinds = edges[keep], kinds[keep]
    if len(edges) < 4:
        raise MeasureError(f"rx_clk1g has {len(edges)} edges after {start * 1e9:g} ns, fewer than 4")
    if np.any(kinds[1:] == kinds[:-1]):
        raise MeasureError("rx_clk1g's rising and falling edges do not alternate")

    halves = np.diff(edges) * 1e12
    figures = {"high": halves[kinds[:-1] == 0], "low": halves[kinds[:-1] == 1]}

    for bank, bits in BANKS.items():
        delays = {edge: [] for edge in EDGES}
        for bit in bits:
            for moment in changes(time, columns[f"v(rx_data{bit})"], level):
                index = np.searchsorted(edges, moment) - 1
                if index < 0:
                    continue
                if index + 1 == len(edges) and moment - edges[index] > np.max(np.diff(edges)):
                    raise MeasureError(f"rx_data{bit} changes at {moment * 1e9:.4f} ns, after rx_clk1g stopped")
                delays[EDGES[kinds[index]]].append((moment - edges[index]) * 1e12)
        for edge in EDGES:
            if not delays[edge]:
                raise MeasureError(f"the {bank} bank's byte never changes after a {edge} of rx_clk1g")
            figures[f"{bank}_{edge}"] = np.array(delays[edge])
    for name in ("high", "low"):
        if not len(figures[name]):
            raise MeasureError(f"rx_clk1g has no whole {name} half after start-up")
    return figures


def spans(figures):
    return {name: (float(np.min(values)), float(np.max(values))) for name, values in figures.items()}


def merged(per_corner):
    """Earliest and latest of each figure over every corner."""
    names = set.intersection(*(set(span) for span in per_corner.values())) if per_corner else set()
    if not names:
        raise MeasureError("no corner was measured")
    return {name: (min(span[name][0] for span in per_corner.values()), max(span[name][1] for span in per_corner.values()))
            for name in sorted(names)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a lane run's spec folder, holding <corner>/lane/lane.dat")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"])
    args = parser.parse_args(argv)

    table = corners()
    per_corner = {}
    try:
        for corner in args.corners:
            if corner not in table:
                raise MeasureError(f"{corner} is not a corner of the limits")
            columns = read_named_table(args.run / corner / "lane" / "lane.dat")
            per_corner[corner] = spans(lane_timing(columns, table[corner]["vdd"]))
        overall = merged(per_corner)
    except MeasureError as error:
        print(f"lane timing failed: {error}")
        return 1

    names = list(overall)
    print("corner   " + "".join(f"{name:>16}" for name in names))
    for corner, span in list(per_corner.items()) + [("all", overall)]:
        print(f"{corner:<9}" + "".join(f"{span[name][0]:>8.1f}{span[name][1]:>8.1f}" for name in names))
    return 0


if __name__ == "__main__":
    sys.exit(main())
