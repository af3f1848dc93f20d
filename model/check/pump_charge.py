#!/usr/bin/env python3
"""The transistor PFD and pump's charge per reference cycle against the fb - ref offset, for the loop model
(finding LR-6: the transistor loop settles faster than its linear loop).

    python3 model/check/pump_charge.py --corner tt [--vctrl 0.53] [--bias] [--dir DIR] [--out pump_charge.json]

One short ngspice run a offset (one instance each: shared breakpoints made one deck of all offsets crawl):
the transistor PFD, the pump (10 uA into icp_ref and vmid at
0.36 vdd, as the pump bench has them) and the loop filter cell, vctrl and the filter's inner node started at
--vctrl; ref and fb pulse sources at fref, fb the offset later (positive: fb late, UP).  The charge is the pump's
output current through a 0 V meter integrated over cycles 4 to 9, divided by 5.  --bias feeds the pump from the
bias cell (icp_ref and vmid) as the loop and model/check/step.sp do: icp_ref = 0.2 vdd18 / Ricp moves with the
resistor corner by design (LR-6).  Prints, per offset,
pump_q_<offset>ps_fc and the effective current q / x; writes {"offset_s", "charge_c"} for params["pump_charge"]
of model/rnm/run.py and model/check/run.py.
"""
import argparse
import json
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "sim"))
import gielo_sim as g  # noqa: E402

OFFSETS_PS = [-500, -400, -300, -200, -150, -100, -60, -30, -10, 10, 30, 60, 100, 150, 200, 300, 400, 450, 500]


def tag(x):
    return ("p" if x > 0 else "m") + f"{abs(x):03d}"


def deck(vctrl, x, fref=153.125e6, bias=False):
    T = 1 / fref
    k = tag(x)
    ta, tb = 2e-9 + 4 * T - 1e-9, 2e-9 + 9 * T - 1e-9
    return "\n".join([
        f"* pump_charge: the transistor PFD and pump's charge per reference cycle, fb {x} ps after ref",
        "* (model/check/pump_charge.py writes this deck): pfd, cp (" +
        ("icp_ref and vmid from the bias cell" if bias else "10 uA into icp_ref, vmid ideal at 0.36 vdd") + "),",
        "* a 0 V meter, the lf cell; ref and fb pulses at fref.",
        ".include header.spice", ".include cells.spice", ".option method=trap",
        f".param fref={fref}", f".param vst={vctrl}",
        "vdd vdd18 0 {vdd}", "von on 0 {vdd}", "voff off 0 0",
        ("xbias on off vdd18 vref_ldo vref_pk ir vbv0 vbv1 vbv2 vmid vbn_cml 0 bias" if bias
         else "vmid vmid 0 {0.36*vdd}"),
        "vref ref 0 pulse(0 {vdd} 2n 30p 30p {0.5/fref-30p} {1/fref})",
        f"vfb fb 0 pulse(0 {{vdd}} {{2n+({x}p)}} 30p 30p {{0.5/fref-30p}} {{1/fref}})",
        "xpfd ref fb up upb dn dnb perr vdd18 0 pfd",
        "* the pump's reference: " + ("the bias cell" if bias else "ideal 10 uA"),
        *([] if bias else ["iref vdd18 ir 10u"]),
        "xcp up upb dn dnb on off vmid ir vo vdd18 0 cp",
        "vm vo vc 0",
        "xlf vc 0 0 lf",
        ".ic v(vc)={vst} v(xlf.nz)={vst} v(up)=0 v(dn)=0",
        f".tran 10p {tb + 1e-9:.4e} 0 20p", ".control", "run",
        f"meas tran pump_q_{k}ps integ i(vm) from={ta:.5e} to={tb:.5e}",
        ".endc", ".end"]) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--temp", default=None)
    ap.add_argument("--vctrl", type=float, default=None, help="V (default 0.36 vdd, vmid)")
    ap.add_argument("--bias", action="store_true", help="feed the pump from the bias cell, as the loop does")
    ap.add_argument("--dir", default=None)
    ap.add_argument("--out", default=None)
    a = ap.parse_args()
    corner = None if os.environ.get("SIGNOFF_DIR") else g.corner_from_make(a.corner or "tt", a.temp)
    folder = Path(a.dir) if a.dir else ROOT / "build" / "pump_charge" / (corner["name"] if corner else "signoff")
    setup = g.Setup(corner=corner, folder=None if corner is None else folder)
    vc = a.vctrl if a.vctrl is not None else 0.36 * setup.vdd
    run = setup.provision(setup.dir / "pump_charge")
    f = {}
    for x in OFFSETS_PS:
        f.update(g.run_ngspice(deck(vc, x, bias=a.bias), run, f"pump_charge_{tag(x)}", timeout=1800))
    xs, qs = [], []
    print(f"# pump charge per cycle at corner {setup.name}, vctrl {vc:.3f} V, "
          f"reference {'the bias cell' if a.bias else 'ideal 10 uA'}")
    for x in OFFSETS_PS:
        key = f"pump_q_{tag(x)}ps"
        if key not in f:
            raise g.BenchError(f"the pump-charge deck gave no {key}")
        q = f[key] / 5            # i(vm) flows from the pump into the filter: charge into vctrl
        xs.append(x * 1e-12)
        qs.append(q)
        print(f"pump_q_{tag(x)}ps_fc = {q * 1e15:.4g}")
        print(f"pump_ieff_{tag(x)}ps_ua = {q / (x * 1e-12) * 1e6:.4g}")
    out = Path(a.out) if a.out else setup.dir / "pump_charge.json"
    out.write_text(json.dumps({"offset_s": xs, "charge_c": qs, "corner": setup.name, "vctrl": vc,
                                "bias": a.bias}, indent=1))
    print(f"# written {out}")


if __name__ == "__main__":
    g.main_guard(main)
