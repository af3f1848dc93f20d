#!/usr/bin/env python3
"""The logic bench: Gielo's RTL (rtl/) under its self-checking Verilator bench (tb/gielo_tb.sv).

    python3 sim/logic.py                  (runs in build/logic/)
    (under signoff run / signoff sim: the command bench `logic`, in $SIGNOFF_DIR)

Builds the bench with Verilator (--binary --timing, two jobs) inside the run folder, runs every scenario of
tb/gielo_tb.sv and prints one line per scenario with its result, then the figures

    failures = N     scenarios that ran to completion and failed a check
    scenarios = N    scenarios that ran to completion
    wall_s = T       wall time of the bench, build included
    cpu_s = C        its CPU time and its children's (the build and the Verilator run)

A failed build, a crash or a run that does not reach its end is an error (exit 1), never a figure.  The
bench has no corners: it checks the logic's function, which does not depend on the analog corner.
"""
import os
import re
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sim"))
import gielo_sim as g

RESULT = re.compile(r"^RESULT (\S+) (PASS|FAIL)(?: (.*))?$")
DONE = re.compile(r"^DONE (\d+) (\d+)$")




def main():
    t0, c0 = time.time(), os.times()
    folder, rtl, tb = g.rtl_bench("logic", "gielo_tb.sv")
    obj = folder / "obj_logic"
    shutil.rmtree(obj, ignore_errors=True)      # built afresh every run: nothing is kept between benches
    g.run_tool(["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "--top-module", "gielo_tb",
         "--Mdir", str(obj), "-o", "gielo_tb", str(tb)] + rtl, folder, folder / "logic_build.log", 600)
    t_build = time.time() - t0
    out = g.run_tool([str(obj / "gielo_tb")], folder, folder / "logic_run.log", 600)
    results, done = [], None
    for line in out.splitlines():
        m = RESULT.match(line.strip())
        if m:
            results.append((m.group(1), m.group(2), m.group(3) or ""))
        m = DONE.match(line.strip())
        if m:
            done = (int(m.group(1)), int(m.group(2)))
    if done is None:
        raise g.BenchError(f"the bench did not reach its end (log {folder / 'logic_run.log'})")
    if done[0] != len(results):
        raise g.BenchError(f"the bench reports {done[0]} scenarios but printed {len(results)} results")
    for name, res, why in results:
        print(f"scenario {name}: {res.lower()}" + (f" ({why})" if why else ""), flush=True)
    fails = sum(1 for r in results if r[1] == "FAIL")
    print(f"failures = {fails}")
    print(f"scenarios = {len(results)}")
    print(f"build_s = {t_build:.3g}")
    print(f"wall_s = {time.time() - t0:.3g}")
    print(f"cpu_s = {sum(os.times()[:4]) - sum(c0[:4]):.3g}")


if __name__ == "__main__":
    g.main_guard(main)
