#!/usr/bin/env python3
"""The corner's bench: every transistor and model figure of one corner from one process (signoff bench loop).

    python3 sim/corner.py --corner tt [--part blocks|loop|model-check|ripple|drift]
    (make blocks, make loop, make model-check, make ripple, make drift: one part at one corner;
    under signoff: the bench `loop`, every part, corner from $SIGNOFF_CORNER)

Each thing is simulated once and handed to every stage that reads it: the VCO bench's calibrations, band
readings and tuning curves feed the drift cases, the loop's presets and fit and the ripple's lock point; the
block decks' pump current and filter feed the model, the model check and the ripple's loop; the one pump-charge
table, at the loop fit's lock voltage, feeds the model and the model check.  Stages that do not wait on each
other run side by side.  Each stage prints when it ended, from the bench's start (stage_NAME_end_s), and
the CPU of its own ngspice runs (stage_NAME_cpu_s; the model check and the real-number loop run as child
processes and print their own), the bench its wall and CPU time (loop_wall_s, loop_cpu_s).  A design miss leaves the figures
that need it unmeasured and says so; a failed simulation in any stage fails the bench, once every stage has
ended.
"""
import argparse
import json
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model" / "check"))
import gielo_sim as g
import blocks
import drift
import loop
import pump_charge
import ripple
import vco_bench

FREF = 153.125e6            # the loop's and the ripple's reference, the middle of the range

PARTS = {
    "all": {"startup", "block_decks", "ripple_side", "top", "vco", "drift", "startup_vco", "calibration",
            "closed", "ripple", "pump", "model", "model_check"},
    "blocks": {"startup", "block_decks", "vco", "drift", "startup_vco", "calibration", "pump", "model"},
    "loop": {"block_decks", "top", "vco", "calibration", "closed", "pump", "model_check"},
    "model-check": {"block_decks", "vco", "calibration", "pump", "model_check"},
    "ripple": {"block_decks", "ripple_side", "vco", "calibration", "ripple"},
    "drift": {"vco", "drift"},
}


class Lines:
    """stdout for threads: each thread's text leaves in whole lines, so figures of stages side by side never
    interleave inside a line."""

    def __init__(self, out):
        self.out, self.lock, self.local = out, threading.Lock(), threading.local()

    def write(self, text):
        buf = getattr(self.local, "buf", "") + text
        head, sep, tail = buf.rpartition("\n")
        self.local.buf = tail
        if sep:
            with self.lock:
                self.out.write(head + "\n")
                self.out.flush()
        return len(text)

    def flush(self):
        pass


class Skipped(Exception):
    """A stage that waits on another that gave nothing."""


class Stages:
    """Stages in threads of their own; a stage's failure is kept and raised once all have ended."""

    def __init__(self, want):
        self.want, self.errors, self.futs, self.t0 = want, [], {}, time.time()
        self.ex = ThreadPoolExecutor(max_workers=16)

    def go(self, name, fn, *args):
        if name in self.want:
            self.futs[name] = self.ex.submit(self._run, name, fn, *args)

    def need(self, name):
        if name not in self.futs:
            raise g.BenchError(f"stage {name} is not part of this run")
        ok, value = self.futs[name].result()
        if not ok:
            raise Skipped(name)
        return value

    def _run(self, name, fn, *args):
        g.STAGE.set(name)
        try:
            return True, fn(*args)
        except g.DesignMiss as e:
            print(f"# {name}: not measured, a design miss: {e}")
        except Skipped as e:
            print(f"# {name}: not run, since stage {e} gave nothing")
        except Exception as e:          # a failed simulation or a crash: the bench fails at the end
            with g.CPU_LOCK:
                self.errors.append((name, e))
            print(f"# {name}: failed: {type(e).__name__}: {e}")
        finally:
            print(f"stage_{name}_end_s = {time.time() - self.t0:.4g}")
            print(f"stage_{name}_cpu_s = {g.stage_cpu(name):.4g}")
        return False, None

    def wait(self):
        for f in self.futs.values():
            f.result()
        self.ex.shutdown()
        if self.errors:
            name, e = self.errors[0]
            more = f" (and {len(self.errors) - 1} more stages)" if len(self.errors) > 1 else ""
            if isinstance(e, g.BenchError):
                raise g.BenchError(f"stage {name}: {e}{more}")
            raise g.BenchError(f"stage {name}: {type(e).__name__}: {e}{more}")


def say(name, val, fmt=".5g"):
    print(f"{name} = {val:{fmt}}")


def say_ripple(name, val, fmt=".5g"):
    # the ripple's own figures keep apart from the loop's of the same name (preset_band, lock_vctrl_v, ...)
    if not name.startswith(("ripple_", "supply_jitter")):
        name = "ripple_" + name
    say(name, val, fmt)


def readings(cal):
    """Each measured (band, tail)'s frequency at vmid [Hz], from the VCO bench's curves."""
    out = {}
    for key, rows in cal["curves"].items():
        v = np.array([r["vctrl"] for r in rows])
        f = np.array([r["freq_ghz"] for r in rows], dtype=float)
        out[key] = vco_bench.at_v(v, f, cal["vmid"]) * 1e9
    return out


def pump_table(setup, lc, fref):
    """The bias-fed PFD and pump's charge per cycle against the fb - ref offset, at the loop fit's lock voltage
    on the preset band: the model's Icp and real-number pump, and the model check's table."""
    say("pump_charge_band", lc["P"]["band"], "d")
    say("pump_charge_vctrl_v", lc["vlock"], ".4g")
    pc = pump_charge.measure(setup, lc["vlock"], fref, setup.dir / "pump_charge", workers=2, say=print)
    path = setup.dir / "pump_charge.json"
    path.write_text(json.dumps(pc, indent=1))
    return pc, path


def pump_and_filter(blk):
    """The pump's bias-fed DC current at 0.65 V and the filter, from the block decks (the ripple's loop)."""
    need = ["cp_icp_up_bias_ua_0p65", "cp_icp_dn_bias_ua_0p65", "lf_r_ohm", "lf_c1_f", "lf_c2_f"]
    miss = [k for k in need if k not in blk]
    if miss:
        raise g.BenchError(f"the block decks gave no {miss}")
    icp = 0.5 * (abs(blk["cp_icp_up_bias_ua_0p65"]) + abs(blk["cp_icp_dn_bias_ua_0p65"])) * 1e-6
    return {"icp_a": icp, "icp_dc_a": icp, "r_ohm": blk["lf_r_ohm"], "c1_f": blk["lf_c1_f"], "c2_f": blk["lf_c2_f"]}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--temp", default=None)
    ap.add_argument("--part", default="all", choices=sorted(PARTS))
    ap.add_argument("--fref", type=float, default=FREF, help="the loop's reference (make loop FREF=...)")
    ap.add_argument("--settle", default="1.5u", help="length of the settling run")
    a = ap.parse_args()
    if not 150e6 <= a.fref <= 156.25e6:
        raise g.BenchError(f"fref {a.fref} Hz is outside 150 to 156.25 MHz")
    corner = None if os.environ.get("SIGNOFF_DIR") else g.corner_from_make(a.corner or "tt", a.temp)
    setup = g.Setup(corner=corner, folder=None if corner is None else
                    g.ROOT / "build" / a.part / corner["name"])
    sys.stdout = Lines(sys.stdout)
    g.carry_stage()
    print(f"# the corner's bench at {setup.name}, part {a.part}: loop at fref {a.fref / 1e6:.3f} MHz")
    tall, call = time.time(), os.times()
    st = Stages(PARTS[a.part])

    # what needs no oscillator
    st.go("startup", blocks.startup, setup)
    st.go("block_decks", blocks.block_decks, setup)

    def ripple_side():
        taps, vbn0 = ripple.bias_ripple(setup)
        return taps, vbn0, ripple.delay_path(setup, vbn0, taps["vbn_cml"], 1)
    st.go("ripple_side", ripple_side)
    if setup.name == "tt":
        st.go("top", lambda: print(loop.top_check(setup)))

    # the VCO bench, then all that reads it
    st.go("vco", lambda: vco_bench.run(setup)[1])
    st.go("drift", lambda: drift.run(setup, st.need("vco")))

    def startup_vco():
        for k, val in blocks.startup_vco(setup, int(st.need("vco")["tail"])).items():
            say(k, val)
    st.go("startup_vco", startup_vco)

    def calibration():
        cal = st.need("vco")
        return loop.calibration(setup, a.fref, say, readings(cal), cal["curves"], echo=False)
    st.go("calibration", calibration)
    def closed():
        # the block decks' biased pump, read only once the lock run has ended: the settling and lock runs need
        # nothing of them, and the pkdet deck on the bias cell is the slowest of the block decks
        def ref():
            blk = st.need("block_decks")
            return abs(blk["cp_icp_up_bias_ua_0p65"]), abs(blk["cp_icp_dn_bias_ua_0p65"])
        loop.closed(setup, st.need("calibration"), a.fref, a.settle, say, pump_ref=ref)
    st.go("closed", closed)

    def ripple_report():
        lc, cal = st.need("calibration"), st.need("vco")
        P = lc["P"] if a.fref == FREF else loop.presets(setup, FREF, readings(cal))
        band, tail = P["band"], P["tail"]
        fmid = P["seen"].get((band, tail), float("nan"))
        if fmid != fmid:
            raise g.DesignMiss(f"band {band} tail {tail} gives no settled frequency at vmid")
        lock = ripple.short_curve(setup, band, tail, fmid, cal["vmid"], cal["curves"].get((band, tail)))
        paths = st.need("ripple_side") + (pump_and_filter(st.need("block_decks")),)
        ripple.report(setup, P, lock, paths, say_ripple)
    st.go("ripple", ripple_report)

    st.go("pump", lambda: pump_table(setup, st.need("calibration"), a.fref))

    def model():
        pc, _ = st.need("pump")
        params = blocks.loop_params(st.need("block_decks"), pc)
        blocks.model(setup, setup.dir / "vco_table.json", params, st.need("startup"))
    st.go("model", model)

    def model_check():
        st.need("calibration")
        _, path = st.need("pump")
        blk = st.need("block_decks")
        filt = {"r_ohm": blk["lf_r_ohm"], "c1_f": blk["lf_c1_f"], "c2_f": blk["lf_c2_f"]}
        print(loop.model_check(setup, filt, pump_table=path))
    st.go("model_check", model_check)

    st.wait()
    say("loop_wall_s", time.time() - tall, ".4g")
    say("loop_cpu_s", sum(os.times()[:4]) - sum(call[:4]), ".4g")


if __name__ == "__main__":
    g.main_guard(main)
