#!/usr/bin/env python3
"""The logic's reset test in Icarus Verilog (tb/gielo_reset_tb.sv): `python3 sim/reset.py` runs it in build/reset/,
signoff as the command bench `reset` in $SIGNOFF_DIR."""
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sim"))
import gielo_sim as g

CASE = re.compile(r"^CASE (\S+) from (\S+) ns: instants (\d+) bits (\d+) unknown (\d+) reads (\d+) "
                  r"unknown_reads (\d+) mismatches (\d+)$")
SUMMARY = re.compile(r"^SUMMARY unknown_outputs (\d+)$")
INSTANTS = {"low_start": 20000, "unknown_start": 19900}
READS = 17




def main():
    t0 = time.time()
    cpu0 = sum(os.times()[:4])
    folder, rtl, tb = g.rtl_bench("reset", "gielo_reset_tb.sv")
    version = g.run_tool(["iverilog", "-V"], folder, folder / "reset_version.log", 60).splitlines()
    print(f"# {version[0] if version else 'iverilog printed no version'}", flush=True)
    image = folder / "gielo_reset_tb.vvp"
    image.unlink(missing_ok=True)
    g.run_tool(["iverilog", "-g2012", "-s", "gielo_reset_tb", "-o", str(image), str(tb)] + rtl,
        folder, folder / "reset_compile.log", 300)
    if not image.is_file():
        raise g.BenchError(f"iverilog wrote no {image}")
    out = g.run_tool(["vvp", "-n", str(image)], folder, folder / "reset_run.log", 600)

    cases, total = {}, None
    for line in out.splitlines():
        m = CASE.match(line.strip())
        if m:
            cases[m.group(1)] = [m.group(2)] + [int(x) for x in m.groups()[2:]]
        m = SUMMARY.match(line.strip())
        if m:
            total = int(m.group(1))
    if total is None:
        raise g.BenchError(f"the bench printed no summary line (log {folder / 'reset_run.log'})")
    if set(cases) != set(INSTANTS):
        raise g.BenchError(f"the bench reported cases {sorted(cases)}, {sorted(INSTANTS)} expected")
    for name, (start, instants, bits, unknown, reads, unknown_reads, mismatches) in cases.items():
        if instants != INSTANTS[name] or reads != READS:
            raise g.BenchError(f"case {name}: {instants} instants and {reads} reads, "
                               f"{INSTANTS[name]} and {READS} expected")
        if mismatches:
            raise g.BenchError(f"case {name}: {mismatches} register read-backs wrong "
                               f"(log {folder / 'reset_run.log'})")
        print(f"case {name}: {unknown} of {bits} bit samples from {start} ns and {unknown_reads} read bits "
              f"hold X or Z", flush=True)
    for line in out.splitlines():
        if line.startswith("  "):
            print(f"# {line.strip()}")
    if total != sum(c[3] + c[5] for c in cases.values()):
        raise g.BenchError("the summary does not add up to the cases")

    print(f"unknown_outputs = {total}")
    print(f"reset_wall_s = {time.time() - t0:.3g}")
    print(f"reset_cpu_s = {sum(os.times()[:4]) - cpu0:.3g}")


if __name__ == "__main__":
    g.main_guard(main)
