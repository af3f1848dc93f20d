#!/usr/bin/env python3
"""Prepare a run folder for a deck that co-simulates the Gielo logic through ngspice's d_cosim.

    python3 sim/cosim/build.py FOLDER [--band B] [--tail T]
    (from a bench: sys.path has sim/cosim; import build as cosim; cosim.prepare(folder, band, tail))

1. Runs `ngspice vlnggen` (Verilator) inside FOLDER on sim/cosim/gielo_cosim.v and rtl/*.sv, which writes
   FOLDER/gielo_cosim.so, the library that the deck's d_cosim model loads.  Built at run time in the run
   folder, never cached between benches; Verilator and the C++ compiler run with two jobs.
2. Writes FOLDER/settle_port.txt, the d_source stimulus of the logic's reset and register port (reg_clk
   included, 200 MHz for the first 400 ns): rst_n released at 5 ns, then the band, tail and hold overrides
   written (band B, tail T, hold 0 with its enable, which also turns the pump on), so that the pump runs as
   soon as the override reaches the ref/2 domain.

Any failure is an exception (gielo_sim.BenchError) with the log's name; nothing is left half-built under the
library's name.
"""
import argparse
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "sim"))
import gielo_sim as g

LIB = "gielo_cosim.so"
PORT = "settle_port.txt"

# d_source columns, in the deck's order: pre_en rst_n amp_ok reg_clk reg_we reg_addr[3:0] reg_wdata[7:0].  reg_clk runs
# at 200 MHz for the first 400 ns only, long enough for the writes to cross to ref/2 (each write holds its
# address and data over two rising edges), then stops, so that its edges do not cut the analog time step.
PORT_HEADER = "* time pre_en rst_n amp_ok reg_clk reg_we a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0\n"
PRE_EN_NS = 400        # the deck's pre-enable of the pump falls here, once the logic's cp_en is up
REG_HALF_NS = 2.5
REG_STOP_NS = 400


def port_text(band, tail):
    if not (0 <= band <= 15 and 0 <= tail <= 3):
        raise g.BenchError(f"band {band} or tail {tail} out of range")
    # (from ns, rst_n, we, addr, data); amp_ok stays 1 (lock never reads it)
    steps = [(0, 0, 0, 0x0, 0x00),
             (5, 1, 0, 0x0, 0x00),                 # reset release
             (30, 1, 1, 0x1, 0x80 | band),         # BAND_OVR: enable, band
             (40, 1, 1, 0x2, 0x80 | tail),         # TAIL_OVR: enable, tail
             (50, 1, 1, 0x3, 0x80),                # HOLD_OVR: enable, hold 0 (turns the pump on)
             (60, 1, 0, 0x0, 0x00)]
    times = sorted({s[0] for s in steps} | {k * REG_HALF_NS for k in range(int(REG_STOP_NS / REG_HALF_NS) + 1)})
    out = [PORT_HEADER]
    for t in times:
        st = [s for s in steps if s[0] <= t][-1]
        clk = int(round(t / REG_HALF_NS)) % 2 if t < REG_STOP_NS else 0
        # edges of reg_clk fall on multiples of 2.5 ns; the port's changes at 5 ns steps fall on its falling
        # edges (clk 0 at even multiples of 2.5 ns), half a cycle from the rising edge that samples them
        bits = [int(t < PRE_EN_NS), st[1], 1, clk, st[2]] + [(st[3] >> k) & 1 for k in (3, 2, 1, 0)] \
            + [(st[4] >> k) & 1 for k in range(7, -1, -1)]
        out.append(f"{t:g}n " + " ".join(f"{b}s" for b in bits) + "\n")
    return "".join(out)


def prepare(folder, band=8, tail=1):
    """Build the logic's library in folder and write the register-port stimulus; return the build's seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (folder / LIB, folder / "inputs.h"):
        stale.unlink(missing_ok=True)
    rtl = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise g.BenchError(f"no RTL in {ROOT / 'rtl'}")
    cmd = ["ngspice", "vlnggen", "--", "-j", "2", "-Wno-fatal", "--top-module", "gielo_cosim",
           str(HERE / "gielo_cosim.v")] + rtl
    log = folder / "vlnggen.log"
    t0 = time.time()
    try:
        p = subprocess.run(cmd, cwd=folder, capture_output=True, text=True, timeout=900)
    except subprocess.TimeoutExpired:
        raise g.BenchError(f"vlnggen ran past 900 s in {folder}")
    except FileNotFoundError:
        raise g.BenchError("ngspice is not on PATH (vlnggen)")
    log.write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    secs = time.time() - t0
    if p.returncode != 0 or not (folder / LIB).is_file():
        raise g.BenchError(f"vlnggen did not build {folder / LIB} (exit {p.returncode}, log {log})")
    (folder / PORT).write_text(port_text(band, tail))
    return secs


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder")
    ap.add_argument("--band", type=int, default=8)
    ap.add_argument("--tail", type=int, default=1)
    a = ap.parse_args()
    secs = prepare(a.folder, a.band, a.tail)
    print(f"cosim_build_s = {secs:.3g}")


if __name__ == "__main__":
    g.main_guard(main)
