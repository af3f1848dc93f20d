#!/usr/bin/env python3
"""The PFD's deck at one corner (signoff bench pfd): its figures, the reset pulse and the perr cases, on a bench
of its own so that a slip in the PFD reruns minutes, not the corner's whole bench.

    python3 sim/pfd.py --corner tt
"""
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gielo_sim as g
import blocks


def main():
    setup = g.bench_setup("pfd", __doc__.splitlines()[0])
    t0, c0 = time.time(), os.times()
    blocks.pfd_cases(blocks.cell_figures("pfd", blocks.block_deck(setup, "pfd_tb.sp")))
    g.print_time("pfd", t0, c0)


if __name__ == "__main__":
    g.main_guard(main)
