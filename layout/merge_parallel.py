#!/usr/bin/env python3
"""Merge parallel fingers of an extracted netlist into one instance each, for simulation.

    python3 layout/merge_parallel.py build/extracted/div2q.spice build/pex/div2q.spice

Magic writes every finger of a drawn transistor as an instance of its own: div2q's two 30-unit tails and its
three-finger pairs come out as 92 transistors where the schematic has 14, and the VCO slice that carries them
runs about 1.7 times longer.  Fingers with the same gate, bulk, model, length and width whose drain and source
join the same two nets are one device: they become one instance with mult=N m=N, as xschem writes a multiplied
device (m scales the device, mult scales the kit's mismatch as 1/sqrt(l w mult)).  Each junction's area and
perimeter is the mean over the fingers, taken with drain and source in one orientation, so that N times it is
the drawn total.  Resistors, capacitors and wiring capacitance pass through unchanged.
"""
import re
import sys
from pathlib import Path

FET = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
AREAS = ("ad", "as", "pd", "ps")


def fail(msg):
    print(f"error: {msg}", file=sys.stderr)
    sys.exit(1)


def params(text, where):
    out = {}
    for item in text.split():
        if "=" not in item:
            fail(f"{where}: cannot read parameter '{item}'")
        key, val = item.split("=", 1)
        out[key.lower()] = val
    for key in ("w", "l") + AREAS:
        if key not in out:
            fail(f"{where}: no {key}=")
    return out


def merge(lines):
    groups, order, body, n_in = {}, [], [], 0
    for number, line in enumerate(lines, 1):
        if not line.startswith("X") or "fet" not in line:
            body.append(line)
            continue
        m = FET.match(line)
        if not m:
            fail(f"line {number}: cannot read transistor '{line}'")
        name, drain, gate, source, bulk, model, rest = m.groups()
        p = params(rest, f"line {number}")
        if set(p) - set(AREAS) - {"w", "l"}:
            fail(f"line {number}: unexpected parameters {sorted(set(p) - set(AREAS) - {'w', 'l'})}")
        ends = tuple(sorted((drain, source)))
        key = (ends, gate, bulk, model, p["l"], p["w"])
        if drain != ends[0]:
            p = {SWAP.get(k, k): v for k, v in p.items()}
        if key not in groups:
            groups[key] = {"name": name, "fingers": []}
            order.append(key)
            body.append(key)
        groups[key]["fingers"].append(p)
        n_in += 1

    out = []
    for item in body:
        if not isinstance(item, tuple):
            out.append(item)
            continue
        (drain, source), gate, bulk, model, length, width = item
        fingers = groups[item]["fingers"]
        n = len(fingers)
        mean = {k: sum(float(f[k]) for f in fingers) / n for k in AREAS}
        text = (f"{groups[item]['name']} {drain} {gate} {source} {bulk} {model} "
                + " ".join(f"{k}={mean[k]:.6g}" for k in AREAS) + f" w={width} l={length}")
        if n > 1:
            text += f" mult={n} m={n}"
        out.append(text)
    return out, n_in, len(order)


def main():
    if len(sys.argv) != 3:
        fail("usage: merge_parallel.py EXTRACTED.spice OUT.spice")
    src, dst = Path(sys.argv[1]), Path(sys.argv[2])
    if not src.is_file():
        fail(f"{src} is missing: run make extracted")
    lines = src.read_text().splitlines()
    if not any(l.lower().startswith(".subckt") for l in lines):
        fail(f"{src} holds no .subckt")
    out, n_in, n_out = merge(lines)
    if n_in == 0:
        fail(f"{src} holds no transistor")
    out.insert(1, f"* parallel fingers merged by layout/merge_parallel.py: {n_in} transistors as {n_out} instances")
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(out) + "\n")
    print(f"{dst}: {n_in} transistors as {n_out} instances")


if __name__ == "__main__":
    main()
