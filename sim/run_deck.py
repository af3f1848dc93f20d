#!/usr/bin/env python3
"""Run one plain ngspice bench deck of a block at one corner, outside signoff, while designing.

    python3 sim/run_deck.py sim/vco_tb.sp --corner tt [--cells vco] [--dir build/dev/vco]

The deck holds no .include of models or cells: this script writes the corner's model header and the
netlists of the named cells (from `make netlist`) into the run folder as header.spice and cells.spice,
which the deck includes by those names.  One thread, the deck's own folder, exit 1 on any failure.
"""
import argparse
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gielo_sim as g


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", default=None)
    ap.add_argument("--cells", default=",".join(g.CELLS), help="comma-separated leaf cells to include")
    ap.add_argument("--dir", default=None)
    a = ap.parse_args()
    corner = g.corner_from_make(a.corner, a.temp)
    deck = Path(a.deck)
    if not deck.is_file():
        raise g.BenchError(f"no deck {deck}")
    folder = Path(a.dir or g.ROOT / "build" / "dev" / deck.stem / corner["name"])
    folder.mkdir(parents=True, exist_ok=True)
    g.write_header(corner, folder / "header.spice")
    g.write_netlist(folder / "cells.spice", [c for c in a.cells.split(",") if c])
    for s in g.SPICE_LEVELS:
        f = g.ROOT / "spice" / f"{s}.spice"
        if f.is_file():
            shutil.copy(f, folder / f"{s}.spice")
    figs = g.run_ngspice(deck.read_text(), folder, deck.stem)
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    print(f"run folder: {folder}")


if __name__ == "__main__":
    g.main_guard(main)
