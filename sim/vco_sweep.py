"""The VCO slice (sim/vco_slice.sp) at many operating points, a worker a run folder, one thread a run.

Used by the blocks bench (every band over the control range) and the loop bench (the preset band)."""
import os
from concurrent.futures import ThreadPoolExecutor

import gielo_sim as g

VCTRL = [round(0.30 + 0.05 * k, 2) for k in range(23)]          # 0.30 to 1.40 V in 50 mV steps
VCTRL_FIT = [round(0.30 + 0.10 * k, 2) for k in range(12)]      # 0.30 to 1.40 V in 100 mV steps


def workers(share=4):
    """Benches of several corners run side by side under signoff: take 1/share of the cores each
    (GIELO_WORKERS overrides, for a lone run while designing)."""
    if os.environ.get("GIELO_WORKERS"):
        return max(1, int(os.environ["GIELO_WORKERS"]))
    return max(1, (os.cpu_count() or 2) // share)


def bits(code, n):
    return {f"{k}": (code >> k) & 1 for k in range(n)}


def point(setup, band, tail, vctrl, tstop="10n"):
    b, t = bits(band, 4), bits(tail, 2)
    text = g.deck("vco_slice.sp", band3=b["3"], band2=b["2"], band1=b["1"], band0=b["0"],
                  tail1=t["1"], tail0=t["0"], vctrl=vctrl, tstop=tstop)
    folder = setup.provision(setup.dir / "vco" / f"b{band:02d}_t{tail}_v{vctrl:.3f}_{tstop}")
    f = g.run_ngspice(text, folder, "vco_slice", allow_failed_meas=("tran ta ", "tran tb "))
    for k in ("vpk", "iavg"):
        if k not in f:
            raise g.BenchError(f"{folder}/vco_slice.log gave no {k}")
    out = {"band": band, "tail": tail, "vctrl": vctrl, "swing_v": f["vpk"], "ivco_ma": f["iavg"] * 1e3,
           "freq_ghz": float("nan")}
    # a point that does not oscillate (no zero crossings, or under 50 mV of swing) is dead, not a failure
    if "ta" in f and "tb" in f and f["tb"] > f["ta"] and f["vpk"] >= 0.05:
        out["freq_ghz"] = 10 / (f["tb"] - f["ta"]) / 1e9
        if not 3.0 < out["freq_ghz"] < 8.0:
            raise g.BenchError(f"{folder}: {out['freq_ghz']:.3f} GHz is no tank frequency")
    return out


def sweep(setup, points, share=4, tstop="10n"):
    """points: list of (band, tail, vctrl); returns the results in the same order."""
    with ThreadPoolExecutor(max_workers=workers(share)) as ex:
        futs = [ex.submit(point, setup, b, t, v, tstop) for (b, t, v) in points]
        return [f.result() for f in futs]
