#!/usr/bin/env python3
"""Cold start of Gielo's real-number loop (Verilator) over the reference range, at one corner's VCO table.

    python3 model/rnm/run.py --table vco_table.json --params loop.json [--dir build/rnm/tt] [--step 0.1]

Builds model/rnm/rnm_loop.sv and rnm_tb.sv with the logic's RTL (rtl/*.sv, top gielo_logic) into --dir with
Verilator, then runs one cold start a reference: 150.0 to 156.2 MHz in 0.1 MHz steps and 156.25 MHz.  Figures (`name = number`):

    lock_time_us        worst reset release to lock flag with the last two fb - ref offsets within 50 ps
                        (a flag with vctrl outside the table's 0.30 to 1.40 V counts as no lock)
    lock_time_fref_mhz  the reference of that worst case
    lock_time_min_us    the best case
    cold_start_no_lock  count of references that never lock within --tmax (then no lock_time_us at all)
    lock_flag_early_count  references whose lock flag rose with the offset still beyond 50 ps
    rnm_wall_s          the build and all runs, wall time (LR-5)

Exit 0 with figures; 2 when some reference never locks (a design miss: no lock_time_us); 1 on any error.

params: JSON {icp_a, r_ohm, c1_f, c2_f} at the corner, and optionally "rnm": {name: value} overriding the
start-up and detector numbers below (defaults are tt figures; their sources are given beside each), and
"pump_charge": {"offset_s": [...], "charge_c": [...]} with "icp_dc_a", the transistor PFD and pump's charge per
reference cycle against the fb - ref offset (positive: fb late, charge into vctrl) as model/check/pump_charge.py
measures it, and the pump's DC current.  With the table the pump drives its DC current while UP or DN is high
and each cycle then delivers the table's charge; without it the pump drives icp_a (the small-signal slope).
"""
import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE.parent))
import pll  # noqa: E402

# Start-up, detector and PFD numbers of the loop (tt unless the params' "rnm" gives the corner's).
DEFAULTS = {
    # PFD reset pulse, 264 ps at tt (pfd bench; Gielo failures, pfd)
    "t_rst_s": 264e-12,
    # perr fires past about 0.4 ns of phase error (Gielo architecture, Blocks and ports, pfd)
    "perr_thr_s": 0.4e-9,
    # hold pulls vctrl to vmid through vmid's Thevenin resistance, at most 5 kOhm (architecture, bias)
    "r_hold_ohm": 5e3,
    # vbv (the varactor bias): 1.27 V at tt (LR-1's run, vbv1); 5.2 % low 1.5 us after enable with fast
    # (Gielo failures, bias: start-up at tt) -> tau 1.5 us / ln(1/0.052) = 0.51 us; without fast it relaxes
    # with 8 MOhm x 4.1 pF, 29 us measured (LR-1); vco_en knocks it 0.149 V low (LR-1's tt run)
    "vbv_final_v": 1.27, "vbv_tau_fast_s": 0.507e-6, "vbv_tau_slow_s": 29e-6, "vbv_knock_v": 0.149,
    # vdd_vco follows vref_ldo, 0.6 % low 1.5 us after enable at tt -> tau 0.29 us; 1.45 V; the VCO moves
    # -0.76 GHz/V with vdd_vco (LR-2: -71 mV gives about +54 MHz)
    "ldo_tau_s": 0.29e-6, "vdd_vco_v": 1.45, "kvdd_hz_per_v": -0.76e9,
    # pkdet settles in 200 ns (architecture, pkdet); pulses amp_ok for about 150 ns after en (failures, pkdet);
    # the tank starts within 20 ns (vco bench)
    "pk_settle_s": 200e-9, "pk_pulse_s": 150e-9, "vco_start_s": 20e-9,
    # the pump's output headroom: each side fades to zero within 0.2 V of its rail (an assumption: the pump
    # bench checks matching over 0.3 to 1.4 V only)
    "cp_vsat_v": 0.2,
    # the analog step: events inside it are exact; the fb wire to the logic lags by at most one step
    "dt_s": 20e-12,
}
NQ = 128              # most points of a pump-charge table (rnm_loop.sv)


def rnm_from_startup(vbv_err_pct, vref_ldo_err_pct, t_at=1.5e-6):
    """The start-up ramps of a corner from the blocks bench's start-up figures (startup_vbv0_err_pct and
    startup_vref_ldo_err_pct: how far below their settled values vbv0 and vref_ldo are t_at after enable):
    the exponentials' time constants, as params["rnm"] entries."""
    import math
    out = {}
    for key, err in (("vbv_tau_fast_s", vbv_err_pct), ("ldo_tau_s", vref_ldo_err_pct)):
        if not 0 < err < 100:
            raise ValueError(f"start-up error {err} % gives no time constant")
        out[key] = t_at / math.log(100.0 / err)
    return out


def table_text(table, params, rnm):
    """The flat text the SystemVerilog loop reads (order fixed by rnm_loop.sv read_params)."""
    t = table
    pq = params.get("pump_charge") or {}
    xs, qs = list(pq.get("offset_s", [])), list(pq.get("charge_c", []))
    if len(xs) != len(qs) or len(xs) > NQ or any(b <= a for a, b in zip(xs, xs[1:])):
        raise SystemExit(f"error: pump_charge needs offset_s (ascending) and charge_c of equal length <= {NQ}")
    if xs and "icp_dc_a" not in params:
        raise SystemExit("error: a pump_charge table needs the pump's DC current, icp_dc_a")
    icp = params["icp_dc_a"] if xs else params["icp_a"]
    nums = [icp, params["r_ohm"], params["c1_f"], params["c2_f"], t.vmid,
            rnm["t_rst_s"], rnm["perr_thr_s"], rnm["r_hold_ohm"],
            rnm["vbv_final_v"], rnm["vbv_tau_fast_s"], rnm["vbv_tau_slow_s"], rnm["vbv_knock_v"],
            rnm["ldo_tau_s"], rnm["vdd_vco_v"], rnm["kvdd_hz_per_v"],
            rnm["pk_settle_s"], rnm["pk_pulse_s"], rnm["vco_start_s"], rnm["dt_s"],
            rnm["cp_vsat_v"], float(table.raw.get("vdd", 1.8))]
    lines = [" ".join(f"{x:.9e}" for x in nums), " ".join(f"{x:.6f}" for x in t.v),
             " ".join(str(x) for x in t.tail_per_band)]
    for b in range(t.nband):
        for k in range(4):
            try:                                # another code: shifted by the band's pull, else band 8's
                c = t.curve(b, k)
            except ValueError:                  # no pull known at all: the band at its own code
                c = t.f[b]
            lines.append(" ".join("-1" if x != x else f"{x:.6f}" for x in c))
    lines.append(str(len(xs)))
    lines += [f"{x:.6e} {q:.6e}" for x, q in zip(xs, qs)]
    return "\n".join(lines) + "\n"


def rtl_sources():
    rtl = sorted((ROOT / "rtl").glob("*.sv")) if (ROOT / "rtl").is_dir() else []
    if not rtl:
        raise SystemExit(f"error: no logic RTL in {ROOT / 'rtl'} (top gielo_logic)")
    return rtl, "rtl/ (" + ", ".join(p.name for p in rtl) + ")"


def build(folder):
    srcs, which = rtl_sources()
    exe = folder / "obj" / "Vrnm_tb"
    cmd = ["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-Wno-fatal", "-Wno-lint",
           "-Wno-style", "-O2", "-j", "2", "--top-module", "rnm_tb", "-Mdir", str(folder / "obj"),
           "-o", "Vrnm_tb", str(HERE / "rnm_loop.sv"), str(HERE / "rnm_tb.sv")] + [str(s) for s in srcs]
    log = folder / "build.log"
    with open(log, "w") as fh:
        r = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT)
    if r.returncode != 0 or not exe.is_file():
        sys.stderr.write(log.read_text()[-4000:])
        raise SystemExit(f"error: Verilator build failed (log {log})")
    return exe, which


def run_one(exe, folder, tabfile, fref, tmax, extra=(), trace=None):
    args = [str(exe), f"+table={tabfile}", f"+fref={fref:.6f}", f"+tmax={tmax:.6e}"] + list(extra)
    if trace:
        args.append(f"+trace={trace}")
    r = subprocess.run(args, cwd=folder, capture_output=True, text=True)
    out = r.stdout + r.stderr
    if r.returncode != 0 or "ERROR" in out:
        raise SystemExit(f"error: the loop run at fref {fref / 1e6:.2f} MHz failed:\n{out[-2000:]}")
    m = re.search(r"^RESULT (\w+) (.*)$", out, re.M)
    if not m:
        raise SystemExit(f"error: the loop run at fref {fref / 1e6:.2f} MHz printed no RESULT:\n{out[-2000:]}")
    kv = dict(x.split("=") for x in m.group(2).split())
    return m.group(1), {k: float(v) for k, v in kv.items()}


def setup(args_table, args_params, folder):
    table = pll.Table.load(args_table)
    with open(args_params) as fh:
        params = json.load(fh)
    for k in ("icp_a", "r_ohm", "c1_f", "c2_f"):
        if k not in params:
            raise SystemExit(f"error: {args_params} has no {k}")
    rnm = dict(DEFAULTS)
    unknown = set(params.get("rnm", {})) - set(DEFAULTS)
    if unknown:
        raise SystemExit(f"error: unknown rnm parameters {sorted(unknown)}")
    bias = table.raw.get("bias") or {}
    if "vbv1" in bias and "vbv_final_v" not in params.get("rnm", {}):
        rnm["vbv_final_v"] = float(bias["vbv1"])       # the corner's own, from the VCO bench's bias point
    rnm.update(params.get("rnm", {}))
    folder.mkdir(parents=True, exist_ok=True)
    tabfile = folder / "loop_table.txt"
    tabfile.write_text(table_text(table, params, rnm))
    return table, params, rnm, tabfile


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--table", required=True)
    ap.add_argument("--params", required=True)
    ap.add_argument("--dir", default=str(ROOT / "build" / "rnm"))
    ap.add_argument("--step", type=float, default=0.1, help="fref step, MHz")
    ap.add_argument("--fref", type=float, default=None, help="one reference only, MHz")
    ap.add_argument("--tmax", type=float, default=80.0, help="us of simulated time before a run counts as no lock")
    ap.add_argument("--trace", action="store_true", help="write trace_<fref>.txt per run")
    a = ap.parse_args()
    folder = Path(a.dir).resolve()
    table, params, rnm, tabfile = setup(a.table, a.params, folder)
    t0 = time.time()
    exe, which = build(folder)
    print(f"# real-number loop at corner {table.corner}, logic from {which}; build {time.time() - t0:.1f} s")
    frefs = [a.fref * 1e6] if a.fref else pll.fref_sweep(a.step * 1e6)
    res, nolock = [], []
    t1 = time.time()
    for fr in frefs:
        kind, kv = run_one(exe, folder, tabfile, fr, a.tmax * 1e-6,
                           trace=(folder / f"trace_{fr / 1e6:.2f}.txt") if a.trace else None)
        if kind == "lock" and not (table.v[0] - 1e-9 <= kv["vctrl"] <= table.v[-1] + 1e-9):
            # the table ends at the control range; past it the loop has no gain and only drifts slowly
            nolock.append(fr)
            print(f"# fref {fr / 1e6:.2f} MHz: NO LOCK: the flag rose with vctrl {kv['vctrl']:.3f} V, outside the "
                  f"control range {table.v[0]:.2f} to {table.v[-1]:.2f} V (band {int(kv['band'])} tail "
                  f"{int(kv['tail'])})")
        elif kind == "lock":
            res.append((kv["t_us"], fr, kv))
            print(f"# fref {fr / 1e6:.2f} MHz: lock {kv['t_us']:.3f} us (flag {kv['flag_us']:.3f} us, "
                  f"{kv['err_at_flag_ps']:.1f} ps then), band {int(kv['band'])} tail {int(kv['tail'])} "
                  f"vctrl {kv['vctrl']:.3f} V")
        else:
            nolock.append(fr)
            print(f"# fref {fr / 1e6:.2f} MHz: NO LOCK within {a.tmax:g} us (band {int(kv['band'])} tail "
                  f"{int(kv['tail'])} vctrl {kv['vctrl']:.3f} V, lock {int(kv['lock'])}, "
                  f"error {kv['err_ps']:.1f} ps, FAIL state {int(kv['fail'])})")
    print(f"# {len(frefs)} runs in {time.time() - t1:.1f} s")
    # where each run ended: pll.py --picks takes the loop rows at these bands and tail codes
    pts = {f"{fr / 1e6:.2f}": {"band": int(kv["band"]), "tail": int(kv["tail"]), "vctrl": kv["vctrl"],
                               "lock_us": kv["t_us"]} for _, fr, kv in res}
    pts.update({f"{fr / 1e6:.2f}": {"band": None, "tail": None} for fr in nolock})
    # (a reference without lock is listed with no band: pll.py --picks then takes the emulated search there)
    (folder / "rnm_points.json").write_text(json.dumps(pts, indent=1))
    print(f"rnm_wall_s = {time.time() - t0:.4g}")
    print(f"cold_start_no_lock = {len(nolock)}")
    early = [r for r in res if abs(r[2]["err_at_flag_ps"]) > 50]
    print(f"lock_flag_early_count = {len(early)}")
    if nolock:
        print("error: no lock at fref " + ", ".join(f"{f / 1e6:.2f}" for f in nolock)
              + " MHz; lock_time_us not measured", file=sys.stderr)
        sys.exit(2)
    worst = max(res)
    print(f"lock_time_us = {worst[0]:.4g}")
    print(f"lock_time_fref_mhz = {worst[1] / 1e6:.5g}")
    print(f"lock_time_min_us = {min(res)[0]:.4g}")


if __name__ == "__main__":
    main()
